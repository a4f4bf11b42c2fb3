# ==================================================================================================
# tiq5/part.py -- one part in one ngspice session, trimmed
# ==================================================================================================
# The core deck loaded at 27 C and 1.2 V (the sign-off header's models and seed kept: the same
# part), and trimmed.
import fcntl
import hashlib
import json
import os
import re
import sys

from . import deck, encoder, plant, trim
from .ngspice import Session

TRIM_TEMP, TRIM_VDD = 27.0, 1.2
# what the trim of a part depends on besides its deck and netlist: the procedure, the plants,
# the encoder and the kit's cells
TRIM_SOURCES = ([os.path.join(deck.ROOT, "tiq5", f) for f in
                 ("part.py", "plant.py", "trim.py", "deck.py", "encoder.py", "ngspice.py")]
                + [os.path.join(deck.ROOT, f) for f in encoder.SOURCES]
                + [os.path.join(deck.ROOT, "cells", "tiq5_core.spice"), deck.STDCELLS])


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
    stood). A part of a corner (no mismatch draw) is trimmed once in a sign-off run: the first
    run to reach it trims it and the others wait for and read its record (shared_trim).
    Returns (core, result): the core's deck loaded, its transient not kept (callers start it)."""
    s = session(env, name, lambda h: deck.core(h, env.netlist, trim=trim.UNTRIMMED))
    header = deck.header_at(env.header_text, TRIM_TEMP, TRIM_VDD)
    # a second circuit draws its own mismatch: DC paths for a corner's part alone
    core = plant.Core(s, env.dir, path_deck=None if env.mismatch else lambda path: deck.core(
        header, env.netlist, trim=trim.UNTRIMMED, input_path=path),
        deck_file=os.path.join(env.dir, f"{name}.cir"))
    if env.mismatch:
        record = _trim(core)
    else:
        with open(os.path.join(env.dir, f"{name}.cir")) as f:
            record = shared_trim(env, f.read(), lambda: _trim(core))
    result = trim.TrimResult(code=record["code"], in_reach=record["in_reach"],
                             reads=[tuple(r) for r in record["reads"]])
    with open(os.path.join(env.dir, "trim_reads.csv"), "w") as f:
        f.write("plant,trim,code\n")
        f.writelines(f"{plant_name},{t},{c}\n" for plant_name, t, c in record["csv"])
    say("trim_code", result.code)
    say("trim_static_code", record["static_code"])
    say("trim_in_reach", int(result.in_reach))
    say("trim_static", int(record["confirmed"]))
    return core, result


def _trim(core):
    """The search and its sampled check on a core whose deck is loaded; the record that
    trimmed() prints and shares."""
    core.start(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED, awake=True)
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
    rows = ([("static", t, c) for t, c in static_reads] + [("check", t, c) for t, c in checks]
            + ([("sampled", t, c) for t, c in result.reads] if not confirmed else []))
    return {"code": result.code, "in_reach": result.in_reach, "reads": result.reads,
            "static_code": static_pick, "confirmed": confirmed, "csv": rows}


def trim_key(env, deck_text):
    """What the trim of a corner's part depends on: the deck (run folder left out), the netlist
    and every source the trim reads. Left out: the comment lines of the deck and the netlist,
    which name the run's point and bench, and a .param that no other line reads (a row's `at`
    parameter of another bench, such as the steps bench's group), and blank lines."""
    with open(env.netlist) as f:
        netlist = [x for x in f.read().splitlines() if not x.startswith("*")]
    lines = [x for x in deck_text.replace(env.dir, "RUN").splitlines()
             if x.strip() and not x.startswith("*")]
    unread = set()
    for x in lines:
        m = re.match(r"\.param\s+(\w+)\s*=", x, re.I)
        if m and not any(re.search(rf"\b{m.group(1)}\b", y, re.I)
                         for y in lines + netlist if y is not x):
            unread.add(x)
    key = hashlib.sha256("\n".join(x for x in lines if x not in unread).encode())
    key.update("\n".join(netlist).encode())
    for path in TRIM_SOURCES:
        with open(path, "rb") as f:
            key.update(f.read())
    return key.hexdigest()[:20]


def shared_trim(env, deck_text, trim_it):
    """The record of the part's trim, made by trim_it() once in a sign-off run and kept beside
    the benches' run folders under trim_key. A run that finds the part's record locked waits
    for it."""
    return _shared(env, trim_key(env, deck_text), trim_it, "trim")


def shared_rising(env, core, code):
    """The rising half of the static transfer (plant.StaticDC: TRK held, 300 -> 620 mV in 0.1 mV
    steps) of a corner's part at the run's supply and temperature and TRIM code, as (sweep,
    crossings). Swept once in a sign-off run: the trimmed bench at a corner's own point, and the
    steps, wake and model benches there, read one record, kept under trim_key of the core's deck
    (core.deck_file) and the point. A mismatch sample sweeps its own."""
    def sweep_it():
        up = plant.StaticDC(core, env.vdd, env.temp, code, both=False).up
        return {"sweep": up[0], "crossings": {str(k): v for k, v in up[1].items()}}

    if env.mismatch:
        record = sweep_it()
    else:
        with open(core.deck_file) as f:
            key = f"{trim_key(env, f.read())}_rising_trim{code}_{env.temp:g}C_{env.vdd:g}V"
        record = _shared(env, key, sweep_it, "rising sweep")
    return ([tuple(x) for x in record["sweep"]],
            {int(k): v for k, v in record["crossings"].items()})


def _shared(env, key, make, what):
    folder = os.path.join(os.path.dirname(os.path.dirname(env.dir)), "shared")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, key)
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path + ".json"):
            with open(path + ".json") as f:
                record = json.load(f)
            sys.stderr.write(f"{what}: the record of {record['run']} ({path}.json)\n")
            return record
        record = dict(make(), run=env.dir)
        with open(path + ".tmp", "w") as f:
            json.dump(record, f)
        os.replace(path + ".tmp", path + ".json")
        return record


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
