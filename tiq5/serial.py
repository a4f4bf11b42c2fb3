# ==================================================================================================
# tiq5/serial.py -- the logic's output ports read from ngspice's event nodes
# ==================================================================================================
"""CODE[4:0], DOUT and SYNC as the logic drove them in a co-simulation, from ngspice's `eprint`
listing of its digital nodes, and the two ramp figures judged on them."""
CODES = 32


def parse_eprint(text, names):
    """{name: [(time s, bit)]} from an eprint listing of names (in that order); bit is None for
    an unknown or high-impedance state. Raises ValueError where a node has no event at all."""
    events = {n: [] for n in names}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            t = float(fields[0])
        except ValueError:
            continue
        for name, state in zip(names, fields[1:]):
            bit = {"0": 0, "1": 1}.get(state[:1])
            if not events[name] or events[name][-1][1] != bit:
                events[name].append((t, bit))
    empty = [n for n in names if not events[n]]
    if empty:
        raise ValueError(f"no events for {', '.join(empty)} in the eprint listing")
    return events


def level(events, t):
    """The node's bit at time t: that of its last event at or before t."""
    bit = None
    for when, value in events:
        if when > t:
            break
        bit = value
    return bit


def bits_at(events, names, t):
    """The number on names (MSB first) at time t, or None if a bit is unknown."""
    value = 0
    for name in names:
        bit = level(events[name], t)
        if bit is None:
            return None
        value = value * 2 + bit
    return value


def words(events, clk_s, frame_s):
    """[(capture edge s, CODE, word)] for every SYNC pulse: the word is DOUT in the five cycles
    from SYNC's rise (LSB first), CODE is read in the middle of SYNC's cycle, and the capture
    edge is one cycle before SYNC's rise. A frame with no SYNC pulse between two that have one
    is a missing word (CODE and word None)."""
    rises = [t for (t, b), (_, a) in zip(events["sync"][1:], events["sync"]) if b == 1 and a != 1]
    out = []
    for t in rises:
        if out:
            gap = round((t - clk_s - out[-1][0]) / frame_s)
            out += [(out[-1][0] + k * frame_s, None, None) for k in range(1, gap)]
        word = 0
        for b in range(5):
            bit = level(events["dout"], t + (b + 0.5) * clk_s)
            if bit is None:
                word = None
                break
            word |= bit << b
        code = bits_at(events, ["c4", "c3", "c2", "c1", "c0"], t + 0.5 * clk_s)
        out.append((t - clk_s, code, word))
    return out


def codes_in_order(codes):
    """1 if the codes never fall and every code 0..31 comes, else 0."""
    if not codes or None in codes:
        return 0
    rising = all(b >= a for a, b in zip(codes, codes[1:]))
    return int(rising and set(codes) == set(range(CODES)))


def serial_matches(codes, serial):
    """1 if there is a word for every conversion and each equals its CODE, else 0."""
    if not codes or len(codes) != len(serial) or None in codes:
        return 0
    return int(all(w == c for c, w in zip(codes, serial)))
