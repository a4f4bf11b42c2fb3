# ==================================================================================================
# tests/test_part.py -- shared records and the falling path
# ==================================================================================================
"""The trim and rising-sweep records that the runs of one sign-off share (tiq5.part.shared_trim,
shared_rising), and the falling path of the static transfer (tiq5.plant.falling_path)."""
import os
import types

from tiq5 import part, plant

DECK = "* tiq5 core bench\n* tt temp={t} vdd={v}\n.include {d}/cells.spice\n.lib models mos_tt\n.end\n"


def run_env(tmp_path, name, netlist_text="* cells\nX1 a b inv\n"):
    folder = tmp_path / "spec" / "trimmed" / name
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return types.SimpleNamespace(dir=str(folder), netlist=str(netlist))


def test_one_trim_for_runs_of_one_part(tmp_path):
    calls = []

    def trim_it():
        calls.append(1)
        return {"code": 15, "reads": [[16, 16]]}

    a, b = run_env(tmp_path, "tt_temp_27_vdd_1.2"), run_env(tmp_path, "tt_temp_-40_vdd_1.08")
    first = part.shared_trim(a, DECK.format(t=27, v=1.2, d=a.dir), trim_it)
    again = part.shared_trim(b, DECK.format(t=-40, v=1.08, d=b.dir), trim_it)
    assert calls == [1]
    assert again["code"] == first["code"] == 15
    assert again["run"] == a.dir


def test_netlist_comments_do_not_count(tmp_path):
    calls = []

    def trim_it():
        calls.append(1)
        return {"code": 15}

    a = run_env(tmp_path, "tt_temp_27_vdd_1.2", netlist_text="* The cells of bench steps\nX1 a b inv\n")
    b = run_env(tmp_path, "tt_temp_27_vdd_1.2b", netlist_text="* The cells of bench wake\nX1 a b inv\n")
    part.shared_trim(a, DECK.format(t=27, v=1.2, d=a.dir), trim_it)
    part.shared_trim(b, DECK.format(t=27, v=1.2, d=b.dir), trim_it)
    assert calls == [1]


def test_a_parameter_no_line_reads_does_not_count(tmp_path):
    calls = []

    def trim_it():
        calls.append(1)
        return {"code": 15}

    a, b, c = (run_env(tmp_path, n) for n in ("trimmed_1", "steps_group_2", "other_vref"))
    deck = DECK.replace(".end", "V1 r 0 {{vref}}\n.end").format(t=27, v=1.2, d=a.dir)
    part.shared_trim(a, deck, trim_it)
    part.shared_trim(b, deck.replace(a.dir, b.dir).replace(".end", ".param group=2.0\n.end"), trim_it)
    assert calls == [1]
    part.shared_trim(c, deck.replace(a.dir, c.dir).replace(".end", ".param vref=0.5\n.end"), trim_it)
    assert calls == [1, 1]


def test_another_part_is_trimmed_again(tmp_path):
    codes = iter([14, 17])

    def trim_it():
        return {"code": next(codes)}

    a, b = run_env(tmp_path, "tt_temp_27_vdd_1.2"), run_env(tmp_path, "ss_cold_temp_27_vdd_1.2")
    assert part.shared_trim(a, DECK.format(t=27, v=1.2, d=a.dir), trim_it)["code"] == 14
    other = DECK.format(t=27, v=1.2, d=b.dir).replace("mos_tt", "mos_ss")
    assert part.shared_trim(b, other, trim_it)["code"] == 17


def test_another_netlist_is_trimmed_again(tmp_path):
    codes = iter([14, 17])

    def trim_it():
        return {"code": next(codes)}

    a = run_env(tmp_path, "tt_temp_27_vdd_1.2")
    b = run_env(tmp_path, "tt_temp_85_vdd_1.2", netlist_text="* cells\nX1 a b inv2\n")
    assert part.shared_trim(a, DECK.format(t=27, v=1.2, d=a.dir), trim_it)["code"] == 14
    assert part.shared_trim(b, DECK.format(t=85, v=1.2, d=b.dir), trim_it)["code"] == 17


def test_a_failed_trim_leaves_no_record(tmp_path):
    a, b = run_env(tmp_path, "tt_temp_27_vdd_1.2"), run_env(tmp_path, "tt_temp_85_vdd_1.2")

    def fails():
        raise RuntimeError("the transient stopped")

    try:
        part.shared_trim(a, DECK.format(t=27, v=1.2, d=a.dir), fails)
    except RuntimeError:
        pass
    record = part.shared_trim(b, DECK.format(t=85, v=1.2, d=b.dir), lambda: {"code": 16})
    assert record == {"code": 16, "run": b.dir}


def test_falling_path_windows():
    path, grid = plant.falling_path(620.0, 300.0, [400.04, 460.0], 1.0, 0.1, 0.2, 0.02)
    assert path[0] == 620.0 and path[-1] == 300.0
    assert all(x > y for x, y in zip(path, path[1:]))
    on_grid = [path[i] for i in grid]
    assert len(on_grid) == 2 + 42                   # the ends and two windows of 21 grid points
    assert round(on_grid[1], 6) == 461.0 and round(on_grid[-2], 6) == 399.0
    # the grid points are the plain sweep's, and every other point lies near a centre
    assert all(abs(x * 10 - round(x * 10)) < 1e-6 for x in on_grid)
    rest = [x for i, x in enumerate(path) if i not in set(grid)]
    assert rest and all(min(abs(x - 400.04), abs(x - 460.0)) <= 0.2 + 1e-6 for x in rest)
    assert all(abs(x * 50 - round(x * 50)) < 1e-6 for x in rest)


def test_falling_path_merges_close_windows():
    path, grid = plant.falling_path(620.0, 300.0, [400.0, 400.5], 1.0, 0.1, 0.2, 0.02)
    assert len(grid) == 2 + 26                      # the ends, 399.0 to 401.5
    assert all(x > y for x, y in zip(path, path[1:]))


def test_falling_path_steps_long_stretches():
    path, grid = plant.falling_path(620.0, 300.0, [400.04, 460.0], 1.0, 0.1, 0.2, 0.02, 10.0, 1.0)
    assert path[0] == 620.0 and path[-1] == 300.0
    assert all(x > y for x, y in zip(path, path[1:]))
    assert max(x - y for x, y in zip(path, path[1:])) <= 1.0 + 1e-6
    # the ends, two windows of 21 grid points, and 1 mV steps across 620-461, 459-401, 399-300
    assert len(grid) == 2 + 42 + 158 + 57 + 98


def test_falling_path_keeps_short_stretches_whole():
    path, _ = plant.falling_path(410.0, 400.0, [402.0, 408.0], 1.0, 0.1, 0.2, 0.02, 10.0, 1.0)
    gaps = [x - y for x, y in zip(path, path[1:])]
    assert round(max(gaps), 6) == 4.0               # 407.0 -> 403.0 in one step


def core_with(env, deck_text):
    """A stand-in for plant.Core: only the deck its session loaded."""
    path = os.path.join(env.dir, "core.cir")
    with open(path, "w") as f:
        f.write(deck_text)
    return types.SimpleNamespace(deck_file=path)


def point_env(tmp_path, name, temp, vdd):
    env = run_env(tmp_path, name)
    env.temp, env.vdd, env.mismatch = temp, vdd, False
    return env


def test_one_rising_sweep_for_benches_at_one_point(tmp_path, monkeypatch):
    swept = []

    class FakeDC:
        def __init__(self, core, vdd, temp, trim, both=True, up=None):
            swept.append((temp, vdd, trim))
            self.up = ([(300.0, 0), (460.1, 15), (460.1, 16)], {k: [360.0 + k] for k in range(1, 32)})

    monkeypatch.setattr(plant, "StaticDC", FakeDC)
    a = point_env(tmp_path, "trimmed_tt", 27.0, 1.2)
    b = point_env(tmp_path, "steps_tt", 27.0, 1.2)
    c = point_env(tmp_path, "trimmed_tt_cold", -40.0, 1.2)
    first = part.shared_rising(a, core_with(a, DECK.format(t=27, v=1.2, d=a.dir)), 16)
    again = part.shared_rising(b, core_with(b, DECK.format(t=27, v=1.2, d=b.dir)), 16)
    assert swept == [(27.0, 1.2, 16)]
    assert again == first and again[1][16] == [376.0] and again[0][1] == (460.1, 15)
    part.shared_rising(c, core_with(c, DECK.format(t=-40, v=1.2, d=c.dir)), 16)
    part.shared_rising(b, core_with(b, DECK.format(t=27, v=1.2, d=b.dir)), 15)
    assert swept == [(27.0, 1.2, 16), (-40.0, 1.2, 16), (27.0, 1.2, 15)]


def test_a_mismatch_sample_sweeps_its_own(tmp_path, monkeypatch):
    swept = []

    class FakeDC:
        def __init__(self, core, vdd, temp, trim, both=True, up=None):
            swept.append(trim)
            self.up = ([(300.0, 0)], {k: [] for k in range(1, 32)})

    monkeypatch.setattr(plant, "StaticDC", FakeDC)
    a = point_env(tmp_path, "sample_1", -40.0, 1.08)
    a.mismatch = True
    part.shared_rising(a, core_with(a, DECK.format(t=-40, v=1.08, d=a.dir)), 16)
    part.shared_rising(a, core_with(a, DECK.format(t=-40, v=1.08, d=a.dir)), 16)
    assert swept == [16, 16]
    assert not (tmp_path / "spec" / "shared").exists()
