# ==============================================================================
# test_spacing.py : spacing measurement, detector counts and trim rule
# ==============================================================================

import json
import math
import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import point  # noqa: E402
import spacing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FC = 1e-15
T = 1 / 600e6


def case(name):
    return json.loads((CASES / name).read_text())


def taps_of(data):
    return [np.array(edges) * PS for edges in data["taps_ps"]]


# ------------------------------------------------------------------------------
# Stage delays from tap edges
# ------------------------------------------------------------------------------


def test_stage_delays_known():
    data = case("spacing_edges_known.json")
    delays, counts = spacing.stage_delays(taps_of(data), data["period_ps"] * PS, 0.0, 9000 * PS)
    assert delays / PS == pytest.approx(data["delays_ps"], abs=0.002)
    assert list(counts) == [4] * 8
    assert delays.sum() == pytest.approx(T, abs=0.01 * PS)


def test_stage_delays_window_picks_launches():
    data = case("spacing_edges_known.json")
    # from 2000 ps, taps 0 to 4 have lost their first launch and taps 5 to 7 not
    _, counts = spacing.stage_delays(taps_of(data), T, 2000 * PS, 9000 * PS)
    assert list(counts) == [3, 3, 3, 3, 3, 4, 4, 4]


def test_stage_delays_missing_edge_fails():
    data = case("spacing_edges_missing.json")
    with pytest.raises(ValueError, match="more than half a period"):
        spacing.stage_delays(taps_of(data), T, 0.0, 6000 * PS)


def test_stage_delays_garbled_edges_fail():
    data = case("spacing_edges_garbled.json")
    with pytest.raises(ValueError, match="tap 3"):
        spacing.stage_delays(taps_of(data), T, 0.0, 6000 * PS)


def test_stage_delays_needs_nine_taps_and_a_window():
    data = case("spacing_edges_known.json")
    with pytest.raises(ValueError, match="9 are needed"):
        spacing.stage_delays(taps_of(data)[:8], T, 0.0, 6000 * PS)
    with pytest.raises(ValueError, match="no tap 0 edge"):
        spacing.stage_delays(taps_of(data), T, 7000 * PS, 8000 * PS)


def test_stage_delays_nan_fails():
    taps = taps_of(case("spacing_edges_known.json"))
    taps[4] = taps[4].copy()
    taps[4][1] = math.nan
    with pytest.raises(ValueError, match="tap 4"):
        spacing.stage_delays(taps, T, 0.0, 6000 * PS)


def test_stage_delays_falling_taps_as_rising_fails():
    # tap 8 half a period late, as if its falling edges had been passed
    taps = taps_of(case("spacing_edges_known.json"))
    taps[8] = taps[8] + T / 2
    with pytest.raises(ValueError, match="stage 8"):
        spacing.stage_delays(taps, T, 0.0, 6000 * PS)


# ------------------------------------------------------------------------------
# Worst spacing error
# ------------------------------------------------------------------------------


def test_spacing_error_worst_both_orders():
    nominal = T / 8
    spacings = np.full(8, nominal)
    spacings[2] += 4 * PS
    spacings[6] -= 7 * PS
    error, stage = spacing.spacing_error(spacings, T)
    assert error / PS == pytest.approx(7.0)
    assert stage == 6
    error, stage = spacing.spacing_error(spacings[::-1], T)
    assert error / PS == pytest.approx(7.0)
    assert stage == 1


def test_spacing_error_against_eighth_of_period():
    # spacings right for a period twice as long read as half a stage out
    error, _ = spacing.spacing_error(np.full(8, T / 4), T)
    assert error == pytest.approx(T / 8)


def test_spacing_error_garbled():
    with pytest.raises(ValueError):
        spacing.spacing_error(np.full(7, T / 8), T)
    with pytest.raises(ValueError):
        spacing.spacing_error([T / 8] * 7 + [math.nan], T)


# ------------------------------------------------------------------------------
# Trim rule
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("entry", case("spacing_trim_pass.json")["cases"], ids=lambda entry: entry["name"])
def test_trim_pass(entry):
    codes, moved, saturated = spacing.trim_pass(entry["counts"], entry["codes"])
    assert saturated == entry["saturated"]
    assert codes == entry["expect"]
    assert moved == entry["moved"]


@pytest.mark.parametrize("entry", case("spacing_trim_garbled.json")["cases"], ids=lambda entry: entry["name"])
def test_trim_pass_refuses(entry):
    with pytest.raises(ValueError):
        spacing.trim_pass(entry["counts"], entry["codes"])


@pytest.mark.parametrize("entry", case("spacing_trim_converge.json")["cases"], ids=lambda entry: entry["name"])
def test_run_trim(entry):
    def read(codes):
        shift = sum(code - spacing.TRIM_START for code in codes) / 8
        return [int(round(512 + offset + entry["per_lsb"] * (code - spacing.TRIM_START - shift)))
                for offset, code in zip(entry["offsets"], codes)]

    codes, passes, failed, saturated, history = spacing.run_trim(read)
    assert (passes, failed) == (entry["passes"], entry["failed"])
    assert codes == entry["codes"]
    assert saturated == entry["saturated"]
    assert len(history) == passes
    if failed:
        assert spacing.worst_deviation(history[-1]) > spacing.worst_deviation(history[0])
    if not failed and not saturated and passes < spacing.PASSES:
        final = read(codes)
        mean = sum(final) // 8
        assert all(abs(count - mean) <= spacing.MARGIN for count in final)



def test_worst_deviation_either_side():
    # floored mean 500: stage 1 reads 6 slow, stage 8 reads 9 fast
    counts = [506, 500, 500, 500, 500, 502, 502, 491]
    assert spacing.worst_deviation(counts) == 9
    assert spacing.worst_deviation(counts[::-1]) == 9
    # floored mean 500: stage 1 reads 9 slow, stage 8 reads 5 fast
    assert spacing.worst_deviation([509, 500, 500, 500, 500, 498, 498, 495]) == 9


def test_run_trim_refuses_no_passes():
    with pytest.raises(ValueError):
        spacing.run_trim(lambda codes: [512] * 8, passes=0)
    with pytest.raises(ValueError):
        spacing.run_trim(lambda codes: [512] * 7, passes=1)

# ------------------------------------------------------------------------------
# Counts from charge
# ------------------------------------------------------------------------------


def test_derived_count_known():
    # 24 reference cycles of 2.9 fC against a 139.2 fC one is half the time
    count, ratio = spacing.derived_count(-2.9 * FC, 139.2 * FC, 24)
    assert ratio == pytest.approx(0.5)
    assert count == 512


def test_derived_count_clamps_to_the_count():
    assert spacing.derived_count(-20 * FC, 139.2 * FC, 24)[0] == spacing.COUNT_CYCLES
    assert spacing.derived_count(-0.01 * FC, 139.2 * FC, 24)[0] == 2


def test_derived_count_refuses_wrong_signs():
    with pytest.raises(ValueError, match="pull the integrator down"):
        spacing.derived_count(2.9 * FC, 139.2 * FC, 24)
    with pytest.raises(ValueError, match="positive"):
        spacing.derived_count(-2.9 * FC, -139.2 * FC, 24)
    with pytest.raises(ValueError, match="not finite"):
        spacing.derived_count(math.nan, 139.2 * FC, 24)


def test_detector_gain_known_and_swapped():
    # four times the feedback current into the XOR branch: 1024 x 4 / T counts a second
    gain = spacing.detector_gain(4e-6, 1e-6, T)
    assert gain * PS == pytest.approx(2.4576)
    assert spacing.detector_gain(1e-6, 4e-6, T) * PS == pytest.approx(0.1536)
    with pytest.raises(ValueError, match="feedback current"):
        spacing.detector_gain(4e-6, 0.0, T)
    with pytest.raises(ValueError, match="XOR current"):
        spacing.detector_gain(math.nan, 2e-6, T)


def test_pair_offsets_known():
    data = case("spacing_equal_readings.json")
    offsets = spacing.pair_offsets(data["readings"], data["gain_counts_per_ps"] / PS)
    assert offsets / PS == pytest.approx(data["offsets_ps"])


def test_pair_offsets_leave_out_the_common_part():
    data = case("spacing_equal_readings.json")
    shifted = [reading + 37.0 for reading in data["readings"]]
    offsets = spacing.pair_offsets(shifted, data["gain_counts_per_ps"] / PS)
    assert offsets / PS == pytest.approx(data["offsets_ps"])
    reversed_offsets = spacing.pair_offsets(shifted[::-1], data["gain_counts_per_ps"] / PS)
    assert reversed_offsets / PS == pytest.approx(data["offsets_ps"][::-1])


def test_pair_offsets_refuse_garbled():
    data = case("spacing_equal_readings.json")
    with pytest.raises(ValueError, match="finite readings"):
        spacing.pair_offsets(data["readings"][:7], 2.5 / PS)
    with pytest.raises(ValueError, match="finite readings"):
        spacing.pair_offsets(data["readings"][:7] + [math.nan], 2.5 / PS)
    with pytest.raises(ValueError, match="gain must be positive"):
        spacing.pair_offsets(data["readings"], 0.0)


def swap_reader(states, swaps):
    """A sample whose passes return the given charges and swap states, one pass after another."""
    reader = object.__new__(spacing.Sample)
    passes = iter(zip(states, swaps))
    reader.toggle_swap = lambda: None

    def pair_charges():
        (charges, ixor, ifeedback), swap = next(passes)
        return charges, {"ixor": ixor, "ifeedback": ifeedback, "swap": swap}, "line"

    reader.pair_charges = pair_charges
    return reader


def test_swapped_charges_average_both_orders():
    data = case("spacing_swap_states.json")
    zero = ([q * FC for q in data["state0_fc"]], data["ixor_ua"][0] * 1e-6, data["ifeedback_ua"][0] * 1e-6)
    one = ([q * FC for q in data["state1_fc"]], data["ixor_ua"][1] * 1e-6, data["ifeedback_ua"][1] * 1e-6)
    for states, swaps in (((zero, one), (0, 1)), ((one, zero), (1, 0))):
        charges, currents, line = swap_reader(states, swaps).swapped_charges()
        assert np.array(charges) / FC == pytest.approx(data["average_fc"])
        assert currents["ixor"] == pytest.approx(data["average_ixor_ua"] * 1e-6)
        assert currents["ifeedback"] == pytest.approx(data["average_ifeedback_ua"] * 1e-6)
        assert line == "line"


def test_swapped_charges_refuse_an_unchanged_swap():
    data = case("spacing_swap_states.json")
    zero = ([q * FC for q in data["state0_fc"]], 40e-6, 1.1e-6)
    with pytest.raises(SystemExit, match="swap state as it was"):
        swap_reader((zero, zero), (1, 1)).swapped_charges()


def test_detector_draws_read_every_probe():
    class Spice:
        def __init__(self):
            self.asked = []

        def value(self, expression):
            self.asked.append(expression)
            return 0.001 * len(self.asked)

    spice = Spice()
    assert spacing.detector_draws(spice) == pytest.approx([0.001, 0.002, 0.003])
    assert spice.asked == [f"@n.xdet.{device}[delvto]" for device in spacing.DRAW_PROBES]


# ------------------------------------------------------------------------------
# Trim response and prediction
# ------------------------------------------------------------------------------


def test_trim_response_known():
    before = np.full(8, 200 * PS)
    after = before + np.array([1, -1, 2, -2, 0.5, -0.5, 1, -1]) * PS
    codes = [12, 4, 12, 4, 12, 4, 12, 4]
    response = spacing.trim_response(before, after, [8] * 8, codes)
    assert response / PS == pytest.approx([0.25, 0.25, 0.5, 0.5, 0.125, 0.125, 0.25, 0.25])


def test_trim_response_refuses():
    before = np.full(8, 200 * PS)
    after = before + np.array([1, -1, 1, -1, 1, 1, 1, -1]) * PS
    # stage 6 went down one step and got slower: the response has the wrong sign
    with pytest.raises(ValueError, match="stage 6"):
        spacing.trim_response(before, after, [8] * 8, [12, 4, 12, 4, 12, 7, 12, 4])
    with pytest.raises(ValueError, match="every stage"):
        spacing.trim_response(before, after, [8] * 8, [12, 4, 12, 4, 12, 8, 12, 4])
    with pytest.raises(ValueError, match="8 delays"):
        spacing.trim_response(before[:7], after, [8] * 8, [12] * 8)


@pytest.mark.parametrize("entry", case("spacing_prediction.json")["cases"], ids=lambda entry: entry["name"])
def test_predicted_counts(entry):
    counts = spacing.predicted_counts(entry["counts"], entry["spacings_ps"], entry["response_ps"],
                                      entry["codes_read"], entry["codes"], entry["gain"])
    assert counts == entry["expect"]


def test_predicted_counts_refuses():
    entry = case("spacing_prediction.json")["cases"][0]
    with pytest.raises(ValueError, match="gain"):
        spacing.predicted_counts(entry["counts"], entry["spacings_ps"], entry["response_ps"],
                                 entry["codes_read"], entry["codes"], -2.5)
    with pytest.raises(ValueError, match="8 counts"):
        spacing.predicted_counts(entry["counts"][:7], entry["spacings_ps"], entry["response_ps"],
                                 entry["codes_read"], entry["codes"], 2.5)
    with pytest.raises(ValueError, match="whole number"):
        spacing.predicted_counts([500.5] + entry["counts"][1:], entry["spacings_ps"], entry["response_ps"],
                                 entry["codes_read"], entry["codes"], 2.5)


def test_scaled_to_period():
    spacings = np.array([190, 200, 210, 200, 200, 200, 200, 200]) * PS
    scaled = spacing.scaled_to_period(spacings, 1600 * PS)
    assert scaled.sum() == pytest.approx(1600 * PS)
    assert scaled / PS == pytest.approx(spacings / PS)
    # a line 10 % long keeps its shares
    assert spacing.scaled_to_period(spacings * 1.1, 1600 * PS) / PS == pytest.approx(spacings / PS)
    with pytest.raises(ValueError):
        spacing.scaled_to_period(np.append(spacings[:7], -PS), 1600 * PS)


def test_pair_window_known():
    data = case("spacing_xor_known.json")
    start, stop = spacing.pair_window(np.array(data["rising_ps"]) * PS, np.array(data["falling_ps"]) * PS,
                                      data["after_ps"] * PS, data["period_ps"] * PS)
    assert [start / PS, stop / PS] == pytest.approx(data["window_ps"], abs=1e-3)


def test_pair_window_refuses_a_glitch():
    data = case("spacing_xor_glitch.json")
    with pytest.raises(ValueError, match="3 rising"):
        spacing.pair_window(np.array(data["rising_ps"]) * PS, np.array(data["falling_ps"]) * PS,
                            data["after_ps"] * PS, data["period_ps"] * PS)


def test_pair_window_refuses_an_edge_at_its_end():
    data = case("spacing_xor_known.json")
    rising = np.array(data["rising_ps"]) * PS
    falling = np.array(data["falling_ps"]) * PS
    with pytest.raises(ValueError, match="no XOR pulse"):
        spacing.pair_window(rising, falling, 9000 * PS, T)
    # a period 20 % short puts the next pulse inside the window's end
    with pytest.raises(ValueError):
        spacing.pair_window(rising * 0.8, falling * 0.8, data["after_ps"] * PS * 0.8, T)


def test_window_charge_known():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([0.0, 2.0, 2.0, 0.0, 0.0]) * 1e-6
    # triangle up, flat, triangle down: 1 + 2 + 1 fC, and half of the first
    # interval's ramp at its end
    assert spacing.window_charge(time, current, 0.0, 4e-9) == pytest.approx(4 * FC)
    assert spacing.window_charge(time, current, 0.5e-9, 1e-9) == pytest.approx(0.375 * FC)
    with pytest.raises(ValueError, match="outside"):
        spacing.window_charge(time, current, 1e-9, 5e-9)


def test_drift_corrected():
    times = np.arange(8) * 2e-9
    true = np.array([-1.40, -1.46, -1.44, -1.46, -1.45, -1.38, -1.41, -1.45]) * FC
    rate = 0.004 * FC / 1e-9
    read = list(true + rate * times)
    corrected = spacing.drift_corrected(times, read, 16e-9, true[0] + rate * 16e-9)
    assert np.array(corrected) / FC == pytest.approx(true / FC, abs=1e-9)
    # no drift, nothing moves
    assert spacing.drift_corrected(times, list(true), 16e-9, true[0]) == pytest.approx(list(true))


def test_drift_corrected_refuses_bad_order():
    times = np.arange(8) * 2e-9
    charges = [-1.4 * FC] * 8
    with pytest.raises(ValueError, match="follow"):
        spacing.drift_corrected(times, charges, 10e-9, -1.4 * FC)
    with pytest.raises(ValueError, match="equal lists"):
        spacing.drift_corrected(times[:7], charges, 20e-9, -1.4 * FC)


# ------------------------------------------------------------------------------
# ngspice complaints
# ------------------------------------------------------------------------------


def test_failure_pattern():
    op = ("Warning: singular matrix:  check node xload_pfd.hold_up\n\nNote: Starting dynamic gmin stepping\n"
          "Warning: singular matrix:  check node xbias.cut_v\n\nNote: Dynamic gmin stepping completed\n")
    assert not spacing.failed(op)
    assert spacing.failed("Warning: singular matrix:  check node xdet.vint\n")
    assert spacing.failed(op.replace("completed", "failed"))
    assert spacing.failed(op + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spacing.failed("Error: no such vector v(xdet.xor)\n")
    assert not spacing.failed("No. of Data Rows : 1\n")


# ------------------------------------------------------------------------------
# Line loads of the sample deck
# ------------------------------------------------------------------------------

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
READERS = {"phase_detector", "tap_sampler", "ref_divider", "interpolator"}


@pytest.fixture
def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((CIRCUITS / f"{name}.sp").read_text() for name in point.LEAVES))
    return SimpleNamespace(netlist=netlist)


def placed_cells(lines):
    return [line.split()[-1] for line in lines if line[0] in "Xx" and "=" not in line.split()[-1]]


def test_equivalent_loads_leave_out_the_blocks(cells):
    lines = spacing.line_loads(cells, "equivalent", whole=())
    assert not placed_cells(lines)
    devices = [line for line in lines if line.startswith("Xeq_")]
    assert any(" tap8 " in f" {line} " for line in devices)
    assert any(" vbp " in f" {line} " for line in devices)
    assert not any(line.startswith("Xeq_space") for line in lines)


def test_whole_loads_place_every_reader_but_the_detector(cells):
    lines = spacing.line_loads(cells, "whole")
    placed = placed_cells(lines)
    assert set(placed) == READERS
    assert placed.count("interpolator") == 2
    assert "spacing_detector" not in placed
    # pump reads no tap, its vbp copy only
    assert any(line.startswith("Xeq_pump") for line in lines)


def test_default_loads_place_the_phase_detector_whole(cells):
    lines = spacing.line_loads(cells)
    assert placed_cells(lines) == ["phase_detector"]
    assert not any(line.startswith("Xeq_pfd") for line in lines)
    assert any(line.startswith("Xeq_icmd") for line in lines)


def test_line_loads_refuse(cells, tmp_path):
    with pytest.raises(ValueError, match="ideal"):
        spacing.line_loads(cells, "ideal")
    with pytest.raises(ValueError, match="Xspace"):
        spacing.line_loads(cells, "equivalent", whole=("Xspace",))
    with pytest.raises(ValueError, match="Xmissing"):
        spacing.line_loads(cells, "equivalent", whole=("Xpfd", "Xmissing"))
    with pytest.raises(SystemExit, match="no such cell netlist"):
        spacing.line_loads(SimpleNamespace(netlist=tmp_path / "missing.spice"), "equivalent")
