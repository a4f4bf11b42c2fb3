# ==================================================================================================
# tests/test_rail.py -- tests of the rail's measurements
# ==================================================================================================
"""The rail's measurements: crossings against a moving level, its static trim plant, the rail
against core figure, and the trimmed bench's offset bisection and corner lookup."""
import importlib.util
import os

import pytest

from tiq5 import plant, transfer
from tiq5 import trim as T

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench():
    spec = importlib.util.spec_from_file_location("trimmed_bench", os.path.join(ROOT, "benches", "trimmed.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --- crossings against VREG/2 ------------------------------------------------------------------

def rail_waves(thresholds_mv, gain=10.0):
    """VH 300-620 mV in 0.1 mV steps, VREG drifting 0.80 -> 0.84 V over the sweep, and each B_k
    crossing VREG/2 exactly at its threshold."""
    n = 3201
    vh = [(300.0 + 0.1 * i) / 1e3 for i in range(n)]
    vreg = [0.80 + 0.04 * i / (n - 1) for i in range(n)]
    waves = [[vreg[i] / 2 + gain * (vh[i] - t / 1e3) for i in range(n)] for t in thresholds_mv]
    return vh, vreg, waves


def test_crossings_follow_half_the_rail():
    th = [transfer.ideal_mv(k) + 0.03 * k for k in range(1, 32)]     # k = 10, 20, 30 on a point
    vh, vreg, waves = rail_waves(th)
    sw, crossings = plant.sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, 1.2, None,
                                levels=[v / 2 for v in vreg])
    for k in range(1, 32):
        assert len(crossings[k]) == 1
        assert abs(crossings[k][0] - th[k - 1]) < 1e-6
    t = transfer.transitions(sw)
    assert all(abs(t[k] - th[k - 1]) < 1e-6 for k in range(1, 32))
    assert transfer.missing_codes(sw) == []


def test_crossings_against_the_whole_rail_or_vdd_differ():
    # VREG in place of VREG/2 moves every crossing by about 41 mV; VDD/2 by about 19 mV
    th = [transfer.ideal_mv(k) for k in range(1, 32)]
    vh, vreg, waves = rail_waves(th)
    _, whole = plant.sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, 1.2, None, levels=vreg)
    _, vdd = plant.sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, 1.2, None)
    assert whole[16] and whole[16][0] - th[15] > 35
    assert vdd[16] and vdd[16][0] - th[15] > 15


def test_falling_wave_reads_as_a_falling_state():
    th = [transfer.ideal_mv(k) for k in range(1, 32)]
    vh, vreg, waves = rail_waves(th)
    waves[15] = [vreg[i] - w for i, w in enumerate(waves[15])]      # B16 inverted
    sw, _ = plant.sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, 1.2, None,
                        levels=[v / 2 for v in vreg])
    assert transfer.summary(sw)["dnl_abs_lsb"] > 0.5


def test_levels_of_another_length_fail():
    vh, vreg, waves = rail_waves([transfer.ideal_mv(k) for k in range(1, 32)])
    with pytest.raises(ValueError):
        plant.sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, 1.2, None, levels=vreg[:-1])


# --- rail against core ---------------------------------------------------------------------------

def ideal_t(offsets=None):
    offsets = offsets or {}
    return {k: transfer.ideal_mv(k) + offsets.get(k, 0.0) for k in range(1, 32)}


def test_gap_known_answer_in_lsb():
    a = ideal_t({5: 0.1, 20: -0.25})
    b = ideal_t({5: -0.05})
    assert transfer.largest_gap_lsb(a, b) == pytest.approx(0.25 / 6.25)
    assert transfer.largest_gap_lsb(b, a) == pytest.approx(0.25 / 6.25)


def test_gap_picks_the_worst_either_sign_and_order():
    a = ideal_t({3: 0.3})
    b = ideal_t({29: 0.2})
    assert transfer.largest_gap_lsb(a, b) == pytest.approx(0.3 / 6.25)
    assert transfer.largest_gap_lsb(b, a) == pytest.approx(0.3 / 6.25)
    c = ideal_t({3: -0.2, 29: 0.4})
    assert transfer.largest_gap_lsb(ideal_t(), c) == pytest.approx(0.4 / 6.25)
    assert transfer.largest_gap_lsb(c, ideal_t()) == pytest.approx(0.4 / 6.25)


@pytest.mark.parametrize("which", ["first", "second"])
def test_gap_with_a_missing_transition_fails(which):
    a, b = ideal_t(), ideal_t()
    (a if which == "first" else b)[17] = None
    with pytest.raises(ValueError, match="transition 17"):
        transfer.largest_gap_lsb(a, b)
    del (a if which == "first" else b)[17]
    with pytest.raises(ValueError):
        transfer.largest_gap_lsb(a, b)


# --- the rail's static trim plant ----------------------------------------------------------------

class FakeRail:
    """Thresholds that rise 0.53 x 6.45 mV a TRIM step; states at the input last set."""

    def __init__(self, t16_untrimmed):
        self.t16_untrimmed = t16_untrimmed
        self.trim, self.vin, self.workdir, self.ops = 16, None, None, 0

    def set_trim(self, code):
        self.trim = code

    def set_vin(self, mv):
        self.vin = mv

    def states(self):
        self.ops += 1
        shift = self.t16_untrimmed - T.MID_MV + 0.53 * 6.45 * (self.trim - 16)
        return [1 if self.vin > transfer.ideal_mv(k) + shift else 0 for k in range(1, 32)]


@pytest.mark.parametrize("offset", [-20.0, -3.3, 0.4, 11.0])
def test_rail_plant_trims_to_the_boundary(offset):
    rail = FakeRail(T.MID_MV + offset)
    result = T.search(plant.RailPlant(rail))
    step = 0.53 * 6.45
    t16 = lambda c: T.MID_MV + offset + step * (c - 16)     # noqa: E731
    assert t16(result.code) > T.MID_MV >= t16(result.code - 1)
    assert rail.ops == len(result.reads)        # one operating point a read


def test_rail_plant_refuses_an_approach():
    with pytest.raises(ValueError):
        plant.RailPlant(FakeRail(T.MID_MV)).set_input(460.0, approach="up")


# --- the bench's offset bisection and corner lookup ----------------------------------------------

class FakeSampled:
    def __init__(self, t16):
        self.t16, self.inputs, self.code = t16, [], None

    def set_input(self, mv, approach=None):
        assert approach is None
        self.inputs.append(mv)
        self.code = 16 if mv >= self.t16 else 15


@pytest.mark.parametrize("t16,most", [(460.13, 4), (460.77, 10), (458.2, 10), (470.0, 23), (451.0, 23)])
def test_bisection_finds_t16_and_widens_off_an_edge(t16, most):
    b = bench()
    p = FakeSampled(t16)
    got = b.t16_sampled(p, 460.0, b.AFTER)
    assert abs(got - t16) <= 0.0625
    assert len(p.inputs) <= most
    assert 300.0 < min(p.inputs)            # no conversion at an end of the range


def test_bisection_resolution_is_kept():
    b = bench()
    for half, steps in b.AFTER + b.BEFORE:
        assert 2 * half / 2 ** steps <= 0.0625
    lo, hi, steps = b.WHOLE
    assert (hi - lo) / 2 ** steps <= 0.0625


class Env:
    def __init__(self, corner):
        self.corner = corner


def test_own_point_from_the_corner_table():
    b = bench()
    assert b.own_point(Env("ss_cold")) == (-40.0, 1.08)
    assert b.own_point(Env("ff_hot")) == (85.0, 1.32)
    assert b.own_point(Env("tt")) == (27.0, 1.2)
    with pytest.raises(SystemExit):
        b.own_point(Env("nokit"))
