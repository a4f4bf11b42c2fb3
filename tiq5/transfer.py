# ==================================================================================================
# tiq5/transfer.py -- static transfer: transitions, offset, DNL, missing codes
# ==================================================================================================
"""The static transfer of the converter: transitions, offset, DNL, missing codes.

Definitions (the specification, Definitions used by the checks): LSB = 6.25 mV; transition k
(k = 1..31, code k-1 -> k) ideally at 360 + 6.25 k mV; DNL of code k (1..30) =
(T(k+1) - T(k)) / LSB - 1; a missing code is a code 0..31 that no input of the window produces.

A sweep is a list of (input mV, code) in the order the input moved. For a rising sweep transition
k is the first input at which the code reaches k or more; for a falling sweep it is the input
just above the first point at which the code falls below k (the last input that still gave k or
more). A transition that never happens inside the window is None.
"""
from . import serial

LSB_MV = 6.25
CODES = 32
SHARED_MV = 0.5             # a code this much over an LSB wide gets one aimed input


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


def transitions_inside(sweep):
    """transitions() of a sweep over part of the range: a transition at or below the code that
    the sweep starts in is outside it, and is None."""
    t = transitions(sweep)
    return {k: (v if k > sweep[0][1] else None) for k, v in t.items()}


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


def code_at(sweep, mv):
    """The code of a rising sweep at input mv: that of its last point at or below mv."""
    return serial.level(sweep, mv)


def aimed_inputs(t, codes, lo_mv=360.0, hi_mv=560.0):
    """Inputs aimed at the part's own transitions t (from a rising sweep): for each code, half an
    LSB inside it from each of its transitions. A code up to an LSB and SHARED_MV wide gets one
    input, its middle, which serves both transitions. Codes 0 and 31 have one transition; their
    other input is the range end (lo_mv, hi_mv), or a whole LSB inside the code where the range
    end lies closer to the transition than that. Returns [(code, mv)]; raises ValueError where a
    transition that is needed is missing."""
    half = LSB_MV / 2
    out = []
    for c in codes:
        need = [k for k in (c, c + 1) if 1 <= k < CODES]
        if any(t.get(k) is None for k in need):
            raise ValueError(f"code {c}: transition missing in the static sweep")
        if c == 0:
            out += [(c, min(lo_mv, t[1] - LSB_MV)), (c, t[1] - half)]
        elif c == CODES - 1:
            out += [(c, t[c] + half), (c, max(hi_mv, t[c] + LSB_MV))]
        elif t[c + 1] - t[c] <= LSB_MV + SHARED_MV:
            out.append((c, (t[c] + t[c + 1]) / 2))
        else:
            out += [(c, t[c] + half), (c, t[c + 1] - half)]
    return out
