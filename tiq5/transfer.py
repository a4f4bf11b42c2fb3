"""The static transfer of the converter: transitions, offset, DNL, missing codes.

Definitions (the specification, Definitions used by the checks): LSB = 6.25 mV; transition k
(k = 1..31, code k-1 -> k) ideally at 360 + 6.25 k mV; DNL of code k (1..30) =
(T(k+1) - T(k)) / LSB - 1; a missing code is a code 0..31 that no input of the window produces.

A sweep is a list of (input mV, code) in the order the input moved. For a rising sweep transition
k is the first input at which the code reaches k or more; for a falling sweep it is the input
just above the first point at which the code falls below k (the last input that still gave k or
more). A transition that never happens inside the window is None.
"""
LSB_MV = 6.25
CODES = 32


def ideal_mv(k):
    return 360.0 + LSB_MV * k


def transitions(sweep):
    rising = sweep[-1][0] > sweep[0][0]
    t = {}
    for k in range(1, CODES):
        t[k] = None
        if rising:
            for v, c in sweep:
                if c >= k:
                    t[k] = v
                    break
        else:
            prev = None
            for v, c in sweep:
                if c < k:
                    t[k] = prev
                    break
                prev = v
    return t


def missing_codes(sweep):
    seen = {c for _, c in sweep}
    return sorted(set(range(CODES)) - seen)


def dnl(t):
    """DNL of codes 1..30 as a dict; None where either transition is missing."""
    out = {}
    for k in range(1, CODES - 1):
        a, b = t[k], t[k + 1]
        out[k] = None if a is None or b is None else (b - a) / LSB_MV - 1.0
    return out


def summary(sweep):
    """The figures of one sweep. dnl_abs_lsb counts a missing transition as a DNL of -1 (a code
    of no width), so that a lost code cannot read as a small DNL."""
    t = transitions(sweep)
    d = dnl(t)
    widths = [(t[k + 1] - t[k]) for k in range(1, CODES - 1) if t[k] is not None and t[k + 1] is not None]
    absd = [abs(x) if x is not None else 1.0 for x in d.values()]
    miss = missing_codes(sweep)
    return {
        "transitions": t,
        "missing": miss,
        "missing_codes": len(miss),
        "dnl_abs_lsb": max(absd),
        "narrowest_mv": min(widths) if widths else 0.0,
        "widest_mv": max(widths) if widths else 0.0,
        "t1_mv": t[1],
        "t16_mv": t[16],
        "t31_mv": t[31],
    }


def inl_endpoint(t):
    """Endpoint-fit INL of transitions 1..31 (in LSB = 6.25 mV): each transition's distance from
    the straight line through T1 and T31."""
    step = (t[CODES - 1] - t[1]) / (CODES - 2)
    return {k: (t[k] - (t[1] + (k - 1) * step)) / LSB_MV for k in range(1, CODES)}


def largest_gap_lsb(a, b):
    """Largest |a[k] - b[k]| over transitions 1..31 of two transfers (dicts as transitions()
    gives), in LSB. A transition missing from either is an error, never a small gap."""
    gaps = []
    for k in range(1, CODES):
        x, y = a.get(k), b.get(k)
        if x is None or y is None:
            raise ValueError(f"transition {k} is missing from {'the first' if x is None else 'the second'} transfer")
        gaps.append(abs(x - y))
    return max(gaps) / LSB_MV
