# ==============================================================================
# test_noise_bench.py : deck building and edge readings of the noise bench
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = 1 / 600e6


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

@pytest.fixture
def cells():
    return noise.cell_texts([CASES / "noise_cells.sp"])


def test_flatten_renames_inner_nodes_and_maps_ports(cells):
    lines = noise.flatten(cells, "outer", "u1", ["a", "b", "vdd", "0"])
    assert "Xu1_first_Mp u1_mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "Xu1_second_Mn b u1_mid 0 0 sg13_lv_nmos w=0.15u l=0.13u" in lines
    assert "Cu1_first_w u1_mid 0 1f" in lines
    assert "Ru1_w b u1_far 10" in lines
    # a cell with parameters stays an instance
    assert "Xu1_load u1_mid vdd 0 sized units=3" in lines


def test_gate_and_path_nodes(cells):
    lines = noise.flatten(cells, "outer", "u1", ["a", "b", "vdd", "0"])
    assert noise.gate_nodes(lines) == {"a", "u1_mid"}
    assert noise.path_nodes(lines, "b", {"a", "u1_mid", "b"}) == ["b", "u1_mid", "a"]
    # a node that does not switch ends the path
    assert noise.path_nodes(lines, "b", {"b", "a"}) == ["b"]


def test_flatten_refuses_what_it_cannot_copy(cells):
    with pytest.raises(SystemExit):
        noise.flatten(cells, "odd", "u2", ["a", "b", "vdd", "0"])
    with pytest.raises(SystemExit):
        noise.flatten(cells, "outer", "u3", ["a", "b", "vdd"])
    with pytest.raises(SystemExit):
        noise.flatten(cells, "sized", "u4", ["a", "vdd", "0"])
    with pytest.raises(SystemExit):
        noise.flatten(cells, "missing", "u5", [])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise.cell_texts([tmp_path / "none.sp"])


# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------

def test_kick_carries_its_charge():
    line, = noise.kick_sources([noise.Kick("n1", 1e-9, 2e-16)])
    values = line[line.index("pwl(") + 4:-1].split()
    times, currents = np.array(values[0::2], float), np.array(values[1::2], float)
    assert np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)) == pytest.approx(2e-16, rel=1e-6)
    assert line.startswith("Ikick0 0 n1 ")


def test_kick_sources_put_each_node_in_time_order():
    lines = noise.kick_sources([noise.Kick("b", 3e-9, 1e-16), noise.Kick("a", 2e-9, 1e-16),
                                noise.Kick("b", 1e-9, -1e-16)])
    assert len(lines) == 2
    second = lines[1].split("pwl(")[1].split()
    assert float(second[2]) == pytest.approx(1e-9) and float(second[5]) < 0


def test_phase_offsets_crowd_round_the_edge():
    offsets = noise.phase_offsets(20, T)
    assert np.all(np.diff(offsets) > 0)
    assert offsets == pytest.approx(-offsets[::-1])
    assert -T / 2 < offsets[0] and offsets[-1] < T / 2
    assert offsets[10] - offsets[9] < 15e-12 < offsets[1] - offsets[0]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def ramp(rise_at, fall_at, slope=1.2 / 100e-12, vdd=1.2, step=1e-12, stop=4e-9):
    time = np.arange(0, stop, step)
    v = np.clip((time - rise_at) * slope, 0, vdd) - np.clip((time - fall_at) * slope, 0, vdd)
    return time, v


def test_by_cycle_keys_edges_by_cycle():
    assert noise.by_cycle([0.9 * T, 1.8 * T, 3.9 * T], T, T / 4) == {0: 0.9 * T, 1: 1.8 * T, 3: 3.9 * T}
    with pytest.raises(SystemExit):
        noise.by_cycle([0.5 * T, 0.6 * T], T, T / 4)


def test_edge_before_finds_the_last_crossing_and_its_slope():
    time, v = ramp(1.0e-9, 1.5e-9)
    edge, rising, slope = noise.edge_before(time, v, 0.6, 1.7e-9, T)
    assert edge == pytest.approx(1.55e-9, abs=1e-14) and not rising
    assert slope == pytest.approx(1.2e10, rel=1e-3)
    edge, rising, _ = noise.edge_before(time, v, 0.6, 1.2e-9, T)
    assert edge == pytest.approx(1.05e-9, abs=1e-14) and rising
    with pytest.raises(SystemExit):
        noise.edge_before(time, v, 0.6, 0.5e-9, T)


def test_slew_start_of_a_ramp():
    time, v = ramp(1.0e-9, 3.5e-9)
    assert noise.slew_start(time, v, 1.05e-9, True, 1.2, T) == pytest.approx(1.01e-9, abs=1.1e-12)


def test_figures_read_single_finite_values():
    assert noise.figures("gn_a = 1.5e-3\ncap_b = 2E-14\n", ["gn_a", "cap_b"]) == {"gn_a": 1.5e-3, "cap_b": 2e-14}
    for log in ("gn_a = 1\ngn_a = 2\n", "gn_a = nan\n", "gn_a = x\n", ""):
        with pytest.raises(SystemExit):
            noise.figures(log, ["gn_a"])


def test_tap_names():
    assert noise.tap_name(24) == "tap 4"
    assert noise.tap_name(60) == "between tap 8 and tap 9, 4 of 8 legs on tap 9"
