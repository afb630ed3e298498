# ==============================================================================
# test_line.py : line bench measurements and tap loads
# ==============================================================================
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import line  # noqa: E402
import point  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# ------------------------------------------------------------------------------
# Synthetic taps
# ------------------------------------------------------------------------------

def pulse_train(time, rises, falls, ramp=50e-12):
    """Trapezoid pulses between 0 and VDD, crossing VDD / 2 at the given times."""
    v = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        v = np.maximum(v, up - down)
    return VDD * v


def case_taps(name, swap=False):
    case = json.loads((CASES / name).read_text())
    period = case["period_ns"] * 1e-9
    rise = np.array(case["rise_ps"]) * 1e-12
    fall = np.array(case["fall_ps"]) * 1e-12
    if swap:
        rise, fall = fall, rise
    time = np.arange(0, 12e-9, 1e-12)
    starts = np.arange(0.3e-9, 12e-9, period)
    taps = []
    for k in range(9):
        taps.append(pulse_train(time, starts + rise[:k].sum(), starts + case["tap0_high_ns"] * 1e-9 + fall[:k].sum()))
    return time, taps, case


def test_window_figures_known_line():
    time, taps, case = case_taps("line_edges.json")
    result = line.window_figures(time, taps, VDD / 2, 4e-9, 8e-9, case["period_ns"] * 1e-9)
    assert result["delay"] == pytest.approx(1480e-12, abs=0.5e-12)
    assert np.array(result["stages"]) * 1e12 == pytest.approx(case["rise_ps"], abs=0.5)
    assert np.array(result["falls"]) * 1e12 == pytest.approx(case["fall_ps"], abs=0.5)
    # tap 8 high for 1.1 ns less 60 ps of stage skew, against T = 1.48 ns
    assert result["duty"] == pytest.approx(0.5 + (0.1e-9 - 60e-12) / 1480e-12, abs=1e-3)


def test_window_figures_swapped_edges_turn_the_duty_error():
    time, taps, case = case_taps("line_edges.json", swap=True)
    result = line.window_figures(time, taps, VDD / 2, 4e-9, 8e-9, case["period_ns"] * 1e-9)
    assert result["delay"] == pytest.approx(1420e-12, abs=0.5e-12)
    assert result["duty"] == pytest.approx(0.5 + (0.1e-9 + 60e-12) / 1420e-12, abs=1e-3)


def test_high_time_from_either_pulse():
    time, taps, case = case_taps("line_edges.json")
    period = case["period_ns"] * 1e-9
    high = case["tap0_high_ns"] * 1e-9
    # pulses rise at 0.3 + 2k ns, so 4.0 to 5.9 ns holds a whole high pulse
    # and 1.2 to 2.5 ns only a whole low pulse
    assert line.high_time(time, taps[0], VDD / 2, 4.0e-9, 5.9e-9, period) == pytest.approx(high, abs=0.5e-12)
    assert line.high_time(time, taps[0], VDD / 2, 1.2e-9, 2.5e-9, period) == pytest.approx(high, abs=0.5e-12)
    with pytest.raises(ValueError):
        line.high_time(time, taps[0], VDD / 2, 1.5e-9, 2.0e-9, period)


def test_truncated_case_does_not_load():
    with pytest.raises(json.JSONDecodeError):
        case_taps("line_edges_truncated.json")


def test_window_without_edges_fails():
    time, taps, case = case_taps("line_edges.json")
    taps[8] = np.zeros_like(time)
    with pytest.raises(ValueError):
        line.window_figures(time, taps, VDD / 2, 4e-9, 8e-9, 2e-9)
    time, taps, case = case_taps("line_edges.json")
    with pytest.raises(ValueError):
        line.window_figures(time, taps, VDD / 2, 4e-9, 4.1e-9, 2e-9)


def test_garbled_samples_fail():
    time, taps, case = case_taps("line_edges.json")
    taps[3] = taps[3].copy()
    taps[3][100] = np.nan
    with pytest.raises(ValueError):
        line.window_figures(time, taps, VDD / 2, 4e-9, 8e-9, 2e-9)


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

def test_band_overlap_least_pair_in_both_orders():
    # pair 0 overlaps 0.9 over 1.55, pair 1 overlaps 1.0 over 1.7
    assert line.band_overlap([2.0, 2.2, 2.4], [1.0, 1.1, 1.2]) == pytest.approx(100 * 0.9 / 1.55)
    assert line.band_overlap([2.0, 2.3, 2.4], [1.0, 1.1, 1.5]) == pytest.approx(100 * 0.8 / 1.9)


def test_band_overlap_gap_is_negative():
    assert line.band_overlap([1.5, 2.5], [1.0, 1.7]) == pytest.approx(100 * -0.2 / 1.6)
    # bands that vctrl no longer moves still give a figure, a gap here
    assert line.band_overlap([1.00, 1.05], [1.01, 1.06]) == pytest.approx(100 * -0.06 / 1.03)


@pytest.mark.parametrize("low, high", [([2.0], [1.0]), ([2.0, np.nan], [1.0, 1.1]), ([2.0, 2.1], [1.0]),
                                       ([2.0, 2.1], [1.0, 0.0])])
def test_band_overlap_refuses_bad_ends(low, high):
    with pytest.raises(ValueError):
        line.band_overlap(low, high)


def test_worst_duty_in_both_orders():
    assert line.worst_duty([0.49, 0.515]) == pytest.approx(51.5)
    assert line.worst_duty([0.515, 0.49]) == pytest.approx(51.5)
    assert line.worst_duty([0.52, 0.47]) == pytest.approx(47.0)
    for shares in ([], [0.5, np.nan], [0.5, 1.2]):
        with pytest.raises(ValueError):
            line.worst_duty(shares)


def test_largest_preset_step_in_percent():
    assert line.largest_step([1.0, 1.1, 1.32, 1.4]) == pytest.approx(20.0)
    assert line.largest_step([1.0, 1.25, 1.3]) == pytest.approx(25.0)
    for delays in ([1.0], [1.0, np.nan], [1.0, 0.0], [1.2, 1.1]):
        with pytest.raises(ValueError):
            line.largest_step(delays)


# ------------------------------------------------------------------------------
# Varactor prediction
# ------------------------------------------------------------------------------

def test_swing_average_of_known_curves():
    volts = np.linspace(0, VDD, 13)
    assert line.swing_average(volts, np.full(13, 2e-15), VDD) == pytest.approx(2e-15)
    assert line.swing_average(volts, 1e-15 * volts / VDD, VDD) == pytest.approx(0.5e-15)


@pytest.mark.parametrize("volts, caps", [
    (np.linspace(0, 1.0, 13), np.ones(13)),                  # stops short of vdd
    (np.linspace(0, VDD, 13)[::-1], np.ones(13)),            # falling sweep
    (np.linspace(0, VDD, 13), np.r_[np.ones(12), np.nan]),   # garbled point
    (np.linspace(0, VDD, 2), np.ones(2)),                    # too few points
])
def test_swing_average_refuses_bad_sweeps(volts, caps):
    with pytest.raises(ValueError):
        line.swing_average(volts, caps, VDD)


def test_prediction_error_both_ways():
    assert line.prediction_error(2e3, 0.5e-15, 1.0e-12) == pytest.approx(0.0)
    assert line.prediction_error(2e3, 0.55e-15, 1.0e-12) == pytest.approx(10.0)
    assert line.prediction_error(2e3, 0.45e-15, 1.0e-12) == pytest.approx(10.0)
    assert line.prediction_error(2e3, 1.0e-15, 1.0e-12) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        line.prediction_error(2e3, 0.5e-15, 0.0)


# ------------------------------------------------------------------------------
# Tap loads and windows
# ------------------------------------------------------------------------------

def test_tap_loads_follow_the_core():
    lines = line.tap_loads(path=CASES / "line_core_ok.sp")
    names = [entry.split()[0] for entry in lines if entry.startswith("X")]
    assert names == ["Xload_pfd", "Xload_samp", "Xload_space"]
    pfd = lines[0].split()
    assert pfd[1:4] == ["tap0", "tap2", "load_pd_enable"]
    assert pfd[-4:] == ["vbp", "vdd", "0", "phase_detector"]
    assert "Rload_pd_enable load_pd_enable logic 1k" in lines
    assert "Rload_hk_clk load_hk_clk 0 1k" in lines
    assert not any(entry.startswith("Rload_det ") or entry.startswith("Rload_sample") for entry in lines)
    assert lines[1].split()[1:6] == ["tap0", "tap2", "tap1", "load_sample2", "load_sample1"]


def test_tap_loads_skip_and_refusals():
    lines = line.tap_loads(skip=("Xspace",), path=CASES / "line_core_ok.sp")
    assert not any("spacing_detector" in entry for entry in lines)
    with pytest.raises(SystemExit):
        line.tap_loads(path=CASES / "line_core_unknown_input.sp")
    with pytest.raises(SystemExit):
        line.tap_loads(path=CASES / "line_core_no_subckt.sp")
    with pytest.raises(SystemExit):
        line.tap_loads(path=CASES / "missing_core.sp")


def test_equivalent_loads_copy_the_devices_on_line_nets():
    lines = line.equivalent_loads(CASES / "line_cells_ok.sp", path=CASES / "line_core_ok.sp")
    assert lines == [
        "Xeq_pfd_Ma eq_pfd_arm tap0 eq_pfd_mid 0 sg13_lv_nmos w=0.3u l=0.13u",
        "Xeq_pfd_Mb eq_pfd_mid eq_in_pd_enable 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        "Ceq_pfd_w_mid eq_pfd_mid 0 0.5f",
        "Xeq_pfd_Ms eq_pfd_load vbp vdd vdd sg13_lv_pmos w=18.6u l=0.18u ng=4",
        "Xeq_samp_Mp eq_samp_clkb tap0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
        "Xeq_samp_Mn eq_samp_clkb tap0 0 0 sg13_lv_nmos w=0.8u l=0.13u",
        "Xeq_samp_M2 eq_samp_s1 tap2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u",
        "Ceq_samp_w_t1 tap1 0 1.8f",
        "Xeq_space_Mt eq_space_tapb tap0 eq_space_tapm 0 sg13_lv_nmos w=4u l=0.13u ng=2",
        "Req_in_pd_enable eq_in_pd_enable logic 1k",
    ]


def test_equivalent_loads_on_chosen_nets():
    lines = line.equivalent_loads(CASES / "line_cells_ok.sp", path=CASES / "line_core_ok.sp", nets={"tap0"})
    assert [entry.split()[0] for entry in lines] == ["Xeq_pfd_Ma", "Xeq_pfd_Mb", "Ceq_pfd_w_mid", "Xeq_samp_Mp",
                                                     "Xeq_samp_Mn", "Xeq_space_Mt", "Req_in_pd_enable"]


def test_equivalent_loads_skip_and_refusals():
    lines = line.equivalent_loads(CASES / "line_cells_ok.sp", skip=("Xsamp", "Xspace"),
                                  path=CASES / "line_core_ok.sp")
    assert [entry.split()[0] for entry in lines] == ["Xeq_pfd_Ma", "Xeq_pfd_Mb", "Ceq_pfd_w_mid", "Xeq_pfd_Ms",
                                                     "Req_in_pd_enable"]
    for cells in ("line_cells_nested_on_tap.sp", "line_cells_short_ports.sp", "missing_cells.sp"):
        with pytest.raises(SystemExit):
            line.equivalent_loads(CASES / cells, path=CASES / "line_core_ok.sp")


def test_deck_loads_refuses_an_unknown_kind():
    point = SimpleNamespace(netlist=CASES / "line_cells_ok.sp")
    assert line.deck_loads(point, False) == []
    with pytest.raises(ValueError):
        line.deck_loads(point, "whole")


def test_plan_settles_after_each_kind_of_step():
    windows = line.plan([(0, 0.4), (1, 0.4), (1, 0.6)])
    assert [window["settle"] for window in windows] == [line.START, line.BAND_SETTLE, line.SETTLE]
    assert windows[1]["start"] == windows[0]["stop"]
    assert all(window["stop"] - window["start"] > window["settle"] + line.PERIOD for window in windows)


def test_slow_plan_stretches_every_window():
    points = [(0, 0.4), (1, 0.4), (1, 0.6)]
    normal, slow = line.plan(points), line.slow_plan(points)
    assert slow[0]["settle"] == pytest.approx(line.SLOW_FACTOR * line.START)
    for short, long in zip(normal, slow):
        assert long["stop"] - long["start"] > short["stop"] - short["start"]


def test_equivalent_loads_copy_gate_capacitors_on_the_path():
    lines = line.equivalent_loads(CASES / "line_cells_gate_caps.sp", path=CASES / "line_core_gate_caps.sp")
    assert lines == [
        "Xeq_pfd_Ma eq_pfd_arm tap0 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        "Xeq_pfd_Mg 0 eq_pfd_arm 0 0 sg13_lv_nmos w=6u l=0.5u",
        "Xeq_pfd_Mh vdd eq_pfd_arm vdd vdd sg13_lv_pmos w=6u l=0.5u",
    ]


# ------------------------------------------------------------------------------
# Tap edges
# ------------------------------------------------------------------------------

def ramp_edge(time, start, rise_20_80):
    """A linear 0 to VDD edge whose 20 to 80 % time is rise_20_80."""
    full = rise_20_80 / 0.6
    return VDD * np.clip((time - start) / full, 0, 1)


def test_rise_time_of_a_linear_edge():
    time = np.arange(0, 2e-9, 1e-12)
    v = ramp_edge(time, 0.5e-9, 120e-12)
    assert line.rise_time(time, v, VDD, 0.2e-9) == pytest.approx(120e-12, abs=0.2e-12)


def test_rise_time_takes_the_first_edge_after_start():
    time = np.arange(0, 4e-9, 1e-12)
    v = ramp_edge(time, 0.5e-9, 100e-12) - ramp_edge(time, 1.5e-9, 100e-12) + ramp_edge(time, 2.5e-9, 140e-12)
    assert line.rise_time(time, v, VDD, 1.0e-9) == pytest.approx(140e-12, abs=0.2e-12)


def test_rise_time_without_a_whole_edge_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        line.rise_time(time, np.zeros_like(time), VDD, 0.0)
    cut = ramp_edge(time, 1.9e-9, 120e-12)
    with pytest.raises(ValueError):
        line.rise_time(time, cut, VDD, 1.0e-9)
    assert line.whole_rise(time, cut, VDD, 1.0e-9) is None


def test_edge_spread_in_both_orders():
    rises = [113e-12, 115e-12, 131e-12, 114e-12, 116e-12, 113e-12, 114e-12, 115e-12, 112e-12]
    assert line.edge_spread(rises) == pytest.approx(19e-12)
    assert line.edge_spread(rises[::-1]) == pytest.approx(19e-12)


@pytest.mark.parametrize("rises", [[115e-12] * 8, [115e-12] * 8 + [None], [115e-12] * 8 + [np.nan],
                                   [115e-12] * 8 + [0.0]])
def test_edge_spread_refuses_missing_or_garbled_edges(rises):
    with pytest.raises(ValueError):
        line.edge_spread(rises)


# ------------------------------------------------------------------------------
# Tap gate loads in the circuits
# ------------------------------------------------------------------------------

def gate_widths(tmp_path):
    """Gate width (um) on each tap in dll_core: the receiving blocks' devices,
    the stage inputs and the line's own gate capacitors."""
    circuits = Path(line.ROOT) / "circuits"
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((circuits / f"{name}.sp").read_text() for name in point.LEAVES))
    widths = {tap: 0.0 for tap in line.TAPS}

    def add(nodes, words):
        width = [word for word in words if word.startswith("w=")]
        if nodes[1] in widths and width:
            widths[nodes[1]] += float(width[0][2:-1])

    for entry in line.equivalent_loads(cells):
        parsed = line.element_nodes(entry)
        if parsed and parsed[1] in line.TRANSISTORS:
            add(parsed[0], entry.split())
    bodies = line.cell_bodies(circuits / "delay_line.sp")["delay_line"][1]
    stage = line.cell_bodies(circuits / "delay_stage.sp")["delay_stage"][1]
    stage_input = sum(float(word[2:-1]) for entry in stage for word in entry.split()
                      if word.startswith("w=") and entry.split()[2] == "in")
    for entry in bodies:
        nodes, model = line.element_nodes(entry) or (None, None)
        if model == "delay_stage":
            widths[nodes[0]] += stage_input
        elif model in line.TRANSISTORS:
            add(nodes, entry.split())
    return widths


def test_taps_one_to_seven_carry_equal_gate(tmp_path):
    widths = gate_widths(tmp_path)
    inner = [widths[f"tap{k}"] for k in range(1, 8)]
    assert max(inner) - min(inner) < 1e-9
    # a stage input, the sampler, the detector, two interpolators and the line's gate capacitors
    assert inner[0] == pytest.approx(18 + 1.3 + 8 + 2.4 + 6.0)
