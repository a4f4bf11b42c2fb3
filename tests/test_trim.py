# ==================================================================================================
# tests/test_trim.py -- tests of the trim procedure on a fake plant
# ==================================================================================================
"""Tests of the trim procedure on a fake plant. The four planted bugs of tests/faults/ (reversed
search direction, doubled step, absent read taken as a code, garbled read taken as a code) each
make one of these fail with the message the sign-off's fault entry expects."""
import pytest

from fake_plant import FakePlant
from tiq5 import trim as T


def expected_trim(plant):
    """The lowest TRIM at which T16 has reached 460 mV (code at 460 mV <= 15)."""
    for c in range(32):
        if plant.t16(c) > T.MID_MV:
            return c
    return 31


OFFSETS_MV = [x * 0.37 for x in range(-120, 121)]   # untrimmed T16 from -44 to +44 mV


@pytest.mark.parametrize("s", [0.50, 0.53, 0.56])
def test_search_lands_on_the_boundary(s):
    for off in OFFSETS_MV:
        plant = FakePlant(T.MID_MV + off, s=s)
        r = T.search(plant)
        assert r.in_reach, f"offset {off:+.2f} mV reported out of reach"
        assert r.code == expected_trim(plant), (
            f"trim code off the boundary: {r.code} for {expected_trim(plant)} "
            f"(untrimmed offset {off:+.2f} mV, s {s})")
        assert plant.trim == r.code, "the chosen code was not applied"
        residual = plant.t16() - T.MID_MV
        assert 0 <= residual <= s * 200 / 31 + 1e-9, f"residual {residual:.3f} mV"


def test_search_reads_few_codes():
    plant = FakePlant(T.MID_MV + 12.0)
    r = T.search(plant)
    assert len(r.reads) <= 6


@pytest.mark.parametrize("stale", ["previous", "zero", "full"])
def test_stale_first_word_is_dropped(stale):
    # the first word after each change carries the old code, 0 or 31 (a wake or a moving rail)
    for off in (-30.0, -3.0, 0.5, 17.0):
        plant = FakePlant(T.MID_MV + off, stale=stale)
        assert T.search(plant).code == expected_trim(plant), "stale first word taken as the code"


def test_two_equal_words_needed():
    w = FakePlant.word
    plant = FakePlant(T.MID_MV, words=[w(3), w(16), w(15), w(15), w(15), w(15)])
    assert T.read_code(plant) == 15
    plant = FakePlant(T.MID_MV, words=[w(3), w(16), w(15), w(16), w(15), w(16)])
    with pytest.raises(T.TrimError):
        T.read_code(plant)


def test_absent_read_stops_without_trim():
    w = FakePlant.word
    # enough good words follow that only the absent ones can stop the search
    plant = FakePlant(T.MID_MV, words=[w(16), None, None] + [w(16)] * 40)
    got = None
    try:
        T.search(plant)
    except T.TrimError as e:
        got = e
    assert got is not None, "absent read taken as a code"
    assert plant.trim == T.UNTRIMMED, "a trim was applied after an absent read"


def test_short_read_stops():
    w = FakePlant.word
    plant = FakePlant(T.MID_MV, words=[w(16), w(16)])
    with pytest.raises(T.TrimError):
        T.search(plant)


@pytest.mark.parametrize("bad", ["01x01", "0110", "011011", "01z10"])
def test_garbled_read_stops_without_trim(bad):
    w = FakePlant.word
    plant = FakePlant(T.MID_MV, words=[w(16)] + [bad] * 40)
    got = None
    try:
        T.search(plant)
    except T.TrimError as e:
        got = e
    assert got is not None, "garbled read taken as a code"
    assert plant.trim == T.UNTRIMMED, "a trim was applied after a garbled read"


def test_beyond_reach_reports_the_end_code():
    low = FakePlant(T.MID_MV + 80.0)      # T16 above 460 mV even at TRIM 0
    r = T.search(low)
    assert (r.code, r.in_reach, low.trim) == (0, False, 0)
    high = FakePlant(T.MID_MV - 80.0)     # below 460 mV even at TRIM 31
    r = T.search(high)
    assert (r.code, r.in_reach, high.trim) == (31, False, 31)


@pytest.mark.parametrize("approach", ["up", "down"])
def test_bisection_finds_t16(approach):
    plant = FakePlant(T.MID_MV + 2.34, hysteresis_mv=0.4)
    got = T.t16_sampled(plant, T.MID_MV - 25, T.MID_MV + 25, approach, steps=12)
    want = plant.t16() - (0.4 if approach == "down" else 0.0)
    assert abs(got - want) < 0.02


def test_trim_reports_offset_before_and_after():
    plant = FakePlant(T.MID_MV + 20.0, s=0.53)

    def measure(p):
        return T.t16_sampled(p, T.MID_MV - 50, T.MID_MV + 50, "up", steps=14)

    r = T.trim(plant, measure)
    assert abs(r.offset_before_lsb - 20.0 / T.LSB_MV) < 0.01
    assert 0 <= r.offset_after_lsb <= 0.53 * 200 / 31 / T.LSB_MV + 0.01
