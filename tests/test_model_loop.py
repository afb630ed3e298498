# ==============================================================================
# test_model_loop.py : loop model equations and parameter sets
# ==============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.params import Line, Pump, load_sets  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def linear():
    return load_sets(CASES / "model_linear_set.json")["nominal"]


# ------------------------------------------------------------------------------
# Per-cycle decay
# ------------------------------------------------------------------------------

def test_linear_case_has_the_factor_it_was_built_for(linear):
    # K = 2 ns/V in band 0, I = 20 uA, g = 2, C = 0.32 pF
    assert loop.line_gain(linear, 0.6, 0) == pytest.approx(2e-9, rel=1e-6)
    assert loop.loop_factor(linear, 0.6, 0) == pytest.approx(0.25, rel=1e-6)
    assert loop.loop_factor(linear, 0.6, 7) == pytest.approx(0.30, rel=1e-6)


@pytest.mark.parametrize("step", [5e-12, -5e-12])
def test_error_falls_by_one_minus_a_each_cycle(linear, step):
    errors = loop.phase_step(linear, 600e6, 0, 0.6, step, 12)
    assert errors[0] == pytest.approx(step, rel=1e-9)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(11, 0.75), rel=1e-6)


def test_step_starts_from_the_static_error(linear):
    # 5 ps of detector offset at a gain of 2 rests the loop 2.5 ps early
    detector = dataclasses.replace(linear.detector, offset_s=5e-12)
    params = dataclasses.replace(linear, detector=detector)
    assert loop.static_error(params, 0.6, 1 / 600e6) == pytest.approx(-2.5e-12, rel=1e-6)
    errors = loop.phase_step(params, 600e6, 0, 0.6, 10e-12, 40)
    assert errors[0] == pytest.approx(7.5e-12, rel=1e-6)
    assert errors[1] - errors[0] == pytest.approx(-0.25 * 10e-12, rel=1e-6)
    assert errors[-1] == pytest.approx(-2.5e-12, abs=1e-15)


def test_reference_step_reads_once_then_decays(linear):
    errors = loop.phase_step(linear, 600e6, 0, 0.6, 5e-12, 6, kind="reference")
    assert errors[0] == pytest.approx(-5e-12)
    # the one correction moves the delay by a * step, which then decays
    assert errors[1] == pytest.approx(0.25 * 5e-12, rel=1e-6)
    assert errors[2] == pytest.approx(0.75 * 0.25 * 5e-12, rel=1e-6)


def test_pump_mismatch_sets_the_rate_by_sign(linear):
    pump = dataclasses.replace(linear.pump, up_a=np.array([30e-6, 30e-6]))
    params = dataclasses.replace(linear, pump=pump)
    late = loop.phase_step(params, 600e6, 0, 0.6, 5e-12, 3)
    early = loop.phase_step(params, 600e6, 0, 0.6, -5e-12, 3)
    assert late[1] / late[0] == pytest.approx(1 - 0.375, rel=1e-6)
    assert early[1] / early[0] == pytest.approx(0.75, rel=1e-6)
    assert loop.loop_factor(params, 0.6, 0) == pytest.approx(0.375, rel=1e-6)


def test_time_to_fraction_of_a_known_decay():
    period = 1e-9
    errors = 10e-12 * 0.5 ** np.arange(10)
    # 10 % lies between cycle 3 (12.5 %) and cycle 4 (6.25 %): 0.4 of the way
    assert loop.time_to_fraction(errors, period, final=0.0) == pytest.approx(3.4e-9)
    assert loop.time_to_fraction(-errors, period, final=0.0) == pytest.approx(3.4e-9)


def test_time_to_fraction_from_a_final_value_off_zero():
    errors = -5e-12 + 10e-12 * 0.5 ** np.arange(40)
    assert loop.time_to_fraction(errors, 1e-9) == pytest.approx(3.4e-9, rel=1e-6)
    assert loop.time_to_fraction(-errors, 1e-9) == pytest.approx(3.4e-9, rel=1e-6)


def test_time_to_fraction_counts_a_late_excursion():
    errors = np.array([10, 5, 0.5, 3, 0.5, 0.2]) * 1e-12
    assert loop.time_to_fraction(errors, 1e-9, final=0.0) == pytest.approx((3 + 2 / 2.5) * 1e-9)


@pytest.mark.parametrize("errors", [[1e-12], [0.0, 0.0, 0.0], [1e-12, math.nan, 0.0], [1e-12, 0.5e-12, 0.4e-12]])
def test_time_to_fraction_refuses(errors):
    with pytest.raises(ValueError):
        loop.time_to_fraction(errors, 1e-9)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def _bandwidth_by_scan(factor):
    """-3 dB point of a / (z - 1 + a) by scanning the unit circle."""
    theta = np.linspace(0, math.pi, 2_000_001)
    gain = np.abs(factor / (np.exp(1j * theta) - (1 - factor)))
    return theta[np.argmax(gain < 1 / math.sqrt(2))] / (2 * math.pi)


@pytest.mark.parametrize("factor", [0.02, 0.16, 0.456, 0.7])
def test_bandwidth_of_a_known_factor(factor):
    assert loop.bandwidth_to_ref(factor) == pytest.approx(_bandwidth_by_scan(factor), abs=2e-6)


def test_bandwidth_figures():
    # 0.16 at 600 MHz: 16.7 MHz, against a/(2 pi) = 15.3 MHz for the continuous estimate
    assert loop.bandwidth_to_ref(0.16) * 600 == pytest.approx(16.69, abs=0.01)
    assert loop.bandwidth_to_ref(0.001) == pytest.approx(0.001 / (2 * math.pi), rel=1e-3)
    assert loop.bandwidth_to_ref(0.9) == 0.5
    assert loop.bandwidth_to_ref(2.5) == math.inf
    assert loop.bandwidth_to_ref(-0.1) == math.inf
    assert loop.bandwidth_to_ref(0.0) == 0.0


def test_worst_bandwidth_picks_the_larger_gain_in_either_order(linear):
    worst = loop.worst_bandwidth(linear)
    assert worst[1] == 7
    swapped = Line(linear.line.vctrl_v, (0, 7), np.array([[3.0e-9, 1.4e-9], [3.3e-9, 1.9e-9]]), 0.01)
    worst = loop.worst_bandwidth(dataclasses.replace(linear, line=swapped))
    assert worst[1] == 0
    assert worst[0] == pytest.approx(loop.bandwidth_to_ref(0.25), rel=1e-6)


def test_worst_bandwidth_keeps_to_the_window(linear):
    # band 0 holds 600 MHz at 0.867 V, above the 0.85 V window, so 600 MHz is not counted there
    assert loop.lock_vctrl(linear, 0, 1 / 600e6) == pytest.approx(0.8667, abs=1e-3)
    assert loop.worst_bandwidth(linear, frequencies=[600e6]) is None
    worst = loop.worst_bandwidth(linear, frequencies=[600e6, 500e6])
    assert worst[2] == 500e6


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_line_table_interpolates_along_vctrl_and_band():
    line = Line(np.array([0.3, 0.5, 0.9]), (0, 7), np.array([[3e-9, 2e-9, 1e-9], [4e-9, 2.6e-9, 1.2e-9]]), 0.01)
    params = dataclasses.replace(load_sets(CASES / "model_linear_set.json")["nominal"], line=line)
    assert loop.line_delay(params, 0.5, 0) == pytest.approx(2e-9)
    assert loop.line_delay(params, 0.5, 7) == pytest.approx(2.6e-9)
    assert loop.line_delay(params, 0.5, 3.5) == pytest.approx(2.3e-9)
    middle = loop.line_delay(params, 0.4, 0)
    assert 2e-9 < middle < 3e-9
    assert loop.line_delay(params, 0.7, 0) < loop.line_delay(params, 0.6, 0)
    # beyond the grid the end slope carries on, and stays above half the end value
    assert loop.line_delay(params, 0.2, 0) > 3e-9
    assert loop.line_delay(params, 1.2, 0) >= 0.5e-9


@pytest.mark.parametrize("up, vctrl, expected", [
    ([10e-6, 30e-6], 0.45, 15e-6),
    ([30e-6, 10e-6], 0.45, 25e-6),
    ([30e-6, 10e-6], 0.75, 15e-6),
])
def test_pump_table_interpolates_rising_and_falling(linear, up, vctrl, expected):
    pump = Pump(np.array([0.3, 0.9]), np.array(up), np.array([20e-6, 20e-6]), np.zeros(2), np.zeros(2))
    params = dataclasses.replace(linear, pump=pump)
    assert loop.pump_up(params, vctrl) == pytest.approx(expected)


def test_pump_loses_headroom_beyond_its_range(linear):
    assert loop.pump_up(linear, 1.05) == pytest.approx(10e-6)
    assert loop.pump_down(linear, 0.15) == pytest.approx(10e-6)
    assert loop.pump_up(linear, 0.1) == pytest.approx(20e-6)


def test_detector_gain_knee_offset_and_limit(linear):
    detector = dataclasses.replace(linear.detector, knee_s=20e-12, offset_s=2e-12, overlap_s=100e-12)
    params = dataclasses.replace(linear, detector=detector)
    assert loop.detector_net(params, 10e-12) == pytest.approx(22e-12)
    assert loop.detector_net(params, -10e-12) == pytest.approx(-18e-12)
    assert loop.detector_net(params, 50e-12) == pytest.approx(40e-12 + 30e-12 + 2e-12)
    up, down = loop.detector_pulses(params, 10e-12)
    assert (up, down) == pytest.approx((122e-12, 100e-12))
    up, down = loop.detector_pulses(params, -10e-12)
    assert (up, down) == pytest.approx((100e-12, 118e-12))
    up, down = loop.detector_pulses(params, 1e-9)
    assert up == pytest.approx(400e-12)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

GARBLED = {
    "missing_key": r"missing \['capacitor_f'\]",
    "nan": "capacitor_f must be finite",
    "old_vpreset": r"missing \['preset_v'\], unknown \['vpreset_v'\]",
    "pairing_missing": r"detector: missing \['pairing_fref_hz'\]",
    "pairing_order": "pairing_low_t 1.55 must lie below",
    "preset_above_window": "the preset levels, vhigh and vdd must rise",
    "preset_rising": "preset_v must fall strictly",
    "preset_short": "preset_v has 7 values",
    "rising_delay": "must fall as vctrl rises",
    "short_row": "hold_leak_a has 1 values",
    "text_number": "detector.gain must be a number",
    "truncated": "not JSON",
    "unknown_key": r"unknown \['capacitor_pf'\]",
    "window_order": "vlow, the preset levels, vhigh and vdd must rise",
}


def test_every_garbled_case_is_listed():
    names = {path.stem.removeprefix("model_garbled_") for path in CASES.glob("model_garbled_*.json")}
    assert names == set(GARBLED)


@pytest.mark.parametrize("name, reason", sorted(GARBLED.items()))
def test_garbled_parameter_file_fails_for_its_fault(name, reason):
    with pytest.raises(ValueError, match=reason):
        load_sets(CASES / f"model_garbled_{name}.json")


def test_missing_parameter_file_fails():
    with pytest.raises(ValueError):
        load_sets(CASES / "model_no_such_file.json")


def test_committed_sets_load_and_say_where_they_come_from():
    sets = load_sets()
    assert "nominal" in sets
    for params in sets.values():
        assert params.source["corner"] and params.source["run"] and params.source["netlist"]
