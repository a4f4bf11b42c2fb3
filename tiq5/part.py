# ==================================================================================================
# tiq5/part.py -- one part in one ngspice session: the core deck loaded at 27 C and 1.2 V (the
# sign-off header's models and seed kept: the same part), and trimmed.
# ==================================================================================================
import os

from . import deck, plant, trim
from .ngspice import Session

TRIM_TEMP, TRIM_VDD = 27.0, 1.2


def say(name, value):
    print(f"{name} = {value}", flush=True)


def session(env, name, text_of):
    """A session with the deck text_of(header at 27 C, 1.2 V) loaded; the deck is kept in the
    run folder as NAME.cir and the session's log as NAME.log."""
    s = Session(os.path.join(env.dir, f"{name}.log"))
    s.init_kit()
    path = os.path.join(env.dir, f"{name}.cir")
    with open(path, "w") as f:
        f.write(text_of(deck.header_at(env.header_text, TRIM_TEMP, TRIM_VDD)))
    s.load(path)
    return s


def trimmed(env, name):
    """The core deck in a new session at 27 C and 1.2 V, trimmed by the trim procedure on the
    static plant (TRK held, the comparator states at 460 mV decoded by the RTL encoder); then
    the pick is confirmed on the sampled plant (design review DR13): the code at 460 mV must be
    15 or less at the chosen TRIM and 16 or more one step below. Where it is not, the sampled
    plant (conversions as the product makes them) repeats the search and its pick is applied.
    Prints trim_code, trim_static_code, trim_in_reach and trim_static (1: the static pick
    stood). Returns (core, result), the core still running at 27 C and 1.2 V."""
    s = session(env, name, lambda h: deck.core(h, env.netlist, trim=trim.UNTRIMMED))
    core = plant.Core(s, env.dir).start(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED, awake=True)
    result = trim.search(plant.StaticPlant(core))
    static_pick, static_reads, confirmed, checks = result.code, result.reads, True, []
    if result.in_reach:
        core.set_trim(result.code)
        at_pick = core.convert(trim.MID_MV)
        core.set_trim(result.code - 1)
        core.convert(trim.MID_MV)           # the rail moves in this frame
        below = core.convert(trim.MID_MV)
        confirmed = at_pick <= 15 and below >= 16
        checks = [(result.code, at_pick), (result.code - 1, below)]
        if not confirmed:
            core.set_trim(trim.UNTRIMMED)
            result = trim.search(plant.SampledPlant(core))
        core.set_trim(result.code)
    with open(os.path.join(env.dir, "trim_reads.csv"), "w") as f:
        f.write("plant,trim,code\n")
        f.writelines(f"static,{t},{c}\n" for t, c in static_reads)
        f.writelines(f"check,{t},{c}\n" for t, c in checks)
        f.writelines(f"sampled,{t},{c}\n" for t, c in result.reads if not confirmed)
    say("trim_code", result.code)
    say("trim_static_code", static_pick)
    say("trim_in_reach", int(result.in_reach))
    say("trim_static", int(confirmed))
    return core, result


def trimmed_rail(env, name):
    """The rail deck (deck.rail) in a new session at 27 C and 1.2 V, trimmed by the trim
    procedure on the rail's static plant. Prints trim_code and trim_in_reach. Returns
    (rail, result)."""
    s = session(env, name, lambda h: deck.rail(h, env.netlist, trim=trim.UNTRIMMED))
    rail = plant.Rail(s, env.dir)
    rail.set_point(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED)
    result = trim.search(plant.RailPlant(rail))
    with open(os.path.join(env.dir, "trim_reads.csv"), "w") as f:
        f.write("plant,trim,code\n")
        f.writelines(f"rail,{t},{c}\n" for t, c in result.reads)
    say("trim_code", result.code)
    say("trim_in_reach", int(result.in_reach))
    return rail, result


def rail_beside(env, session, name):
    """The rail deck loaded into a running session beside the core deck (it becomes the
    session's current circuit, at 27 C and 1.2 V until set_point)."""
    path = os.path.join(env.dir, f"{name}.cir")
    with open(path, "w") as f:
        f.write(deck.rail(deck.header_at(env.header_text, TRIM_TEMP, TRIM_VDD), env.netlist))
    session.load(path)
    return plant.Rail(session, env.dir)
