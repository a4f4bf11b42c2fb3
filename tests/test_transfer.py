# ==================================================================================================
# tests/test_transfer.py -- tests of the transfer analysis
# ==================================================================================================
"""Transfer analysis: transitions, DNL, missing codes, with codes from the RTL encoder."""
import os

from tiq5 import encoder, transfer

CASES = os.path.join(os.path.dirname(__file__), "cases")


def states_for(thresholds, vins):
    return [[1 if v > t else 0 for t in thresholds] for v in vins]


def sweep(thresholds, lo=300.0, hi=620.0, step=0.1, falling=False):
    n = int(round((hi - lo) / step))
    vins = [lo + i * step for i in range(n + 1)]
    if falling:
        vins.reverse()
    codes = encoder.decode(states_for(thresholds, vins))
    return list(zip(vins, codes))


def ideal():
    return [transfer.ideal_mv(k) for k in range(1, 32)]


def load(name):
    with open(os.path.join(CASES, name)) as f:
        return [float(x) for x in f if x.strip() and not x.startswith("#")]


def test_encoder_levels():
    states = [[1 if k < n else 0 for k in range(31)] for n in range(32)]
    assert encoder.decode(states) == list(range(32))


def test_ideal_transfer():
    s = transfer.summary(sweep(ideal()))
    assert s["missing_codes"] == 0
    assert s["dnl_abs_lsb"] < 0.02
    assert abs(s["t16_mv"] - 460.0) < 0.11


def test_falling_sweep_finds_the_same_transitions():
    up = transfer.transitions(sweep(ideal()))
    down = transfer.transitions(sweep(ideal(), falling=True))
    assert all(abs(up[k] - down[k]) < 0.11 for k in range(1, 32))


def test_swapped_t16_t17_is_one_bubble():
    # T17 1 mV below T16: between them T16 = 0, T17 = 1. The encoder's majority correction takes
    # it as level 16, so the codes run 15, 16, 17 (a plain thermometer-to-Gray encoder would give
    # 14 there and never 16); code 16 is 1 mV wide.
    th = load("thresholds_swapped_t16_t17.txt")
    sw = sweep(th)
    assert [c for v, c in sw if 459.1 < v < 459.9] == [16] * 7
    s = transfer.summary(sw)
    assert s["missing"] == []
    assert abs(s["transitions"][16] - 459.0) < 0.11
    assert abs(s["transitions"][17] - 460.0) < 0.11


def test_double_bubble_loses_code_16_that_counting_would_find():
    # T18 1 mV below T16: between them T16 = T17 = 0, T18 = 1, which the encoder reads as 15;
    # above T16 it reads 17. Code 16 never comes, though a count of ones gives 16 there.
    th = load("thresholds_t18_below_t16.txt")
    s = transfer.summary(sweep(th))
    assert 16 in s["missing"]
    assert s["dnl_abs_lsb"] >= 1.0
    vins = [300 + 0.1 * i for i in range(3201)]
    counted = {sum(st) for st in states_for(th, vins)}
    assert counted == set(range(32))


def test_missing_transition_counts_as_full_dnl():
    th = ideal()
    th[30] = 700.0          # T31 beyond the window: code 31 missing
    s = transfer.summary(sweep(th))
    assert s["missing"] == [31]
    assert s["t31_mv"] is None
    assert s["dnl_abs_lsb"] == 1.0


def test_endpoint_inl():
    t = {k: transfer.ideal_mv(k) + 3.0 for k in range(1, 32)}      # offset alone: no INL
    assert max(abs(x) for x in transfer.inl_endpoint(t).values()) < 1e-9
    t[16] += transfer.LSB_MV                                         # T16 one LSB high
    inl = transfer.inl_endpoint(t)
    assert abs(inl[16] - 1.0) < 1e-9 and abs(inl[15]) < 1e-9
    t = {k: 1.1 * transfer.ideal_mv(k) for k in range(1, 32)}       # gain alone: no INL
    assert max(abs(x) for x in transfer.inl_endpoint(t).values()) < 1e-9


def test_aimed_inputs_sit_half_an_lsb_inside_each_code():
    th = ideal()
    th[2] = th[1] + 8.0                     # code 2 8 mV wide
    th[30] = th[29] + 4.0                   # code 30 only 4 mV wide
    t = transfer.transitions(sweep(th))
    aimed = transfer.aimed_inputs(t, [0, 2, 30, 31])
    s = sweep(th)
    for code, mv in aimed:
        assert transfer.code_at(s, mv) == code
    got = dict()
    for code, mv in aimed:
        got.setdefault(code, []).append(mv)
    assert abs(got[2][0] - (th[1] + 3.125)) < 0.15 and abs(got[2][1] - (th[2] - 3.125)) < 0.15
    assert len(got[30]) == 1 and abs(got[30][0] - (th[29] + 2.0)) < 0.15
    assert got[0][0] == min(360.0, t[1] - 6.25) and got[31][1] == max(560.0, t[31] + 6.25)


def test_aimed_inputs_refuse_a_missing_transition():
    th = ideal()
    t = transfer.transitions(sweep(th, hi=500.0))
    try:
        transfer.aimed_inputs(t, [31])
    except ValueError:
        return
    raise AssertionError("a missing T31 gave inputs")
