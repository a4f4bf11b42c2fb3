"""One part in one ngspice session: its deck loaded at 27 C and 1.2 V, and trimmed."""
import os

from . import deck, plant, trim
from .ngspice import Session

TRIM_TEMP, TRIM_VDD = 27.0, 1.2


def say(name, value):
    print(f"{name} = {value}", flush=True)


def trimmed(env, name):
    """Loads the converter deck with the sign-off header at the trim's temperature and supply
    (the rest of the header kept: the same part) and runs the trim procedure through the logic.
    Returns the session and the trim result; prints trim_code and trim_in_reach."""
    s = Session(os.path.join(env.dir, f"{name}.log"))
    s.init_kit()
    text = deck.converter(deck.header_at(env.header_text, TRIM_TEMP, TRIM_VDD), env.netlist,
                          env.dir, mode=0, trim=trim.UNTRIMMED, pd=1)
    path = os.path.join(env.dir, f"{name}.cir")
    with open(path, "w") as f:
        f.write(text)
    s.load(path)
    result = trim.search(plant.LogicPlant(s, TRIM_VDD))
    say("trim_code", result.code)
    say("trim_in_reach", int(result.in_reach))
    return s, result
