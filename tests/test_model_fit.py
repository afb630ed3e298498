# ==============================================================================
# test_model_fit.py : arithmetic of the block fits
# ==============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop  # noqa: E402
from model.params import Pump, load_sets  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("up, down, offset", [(22e-6, 20e-6, 5e-12), (20e-6, 22e-6, -8e-12), (20e-6, 20e-6, 30e-12)])
def test_detector_shape_recovers_the_model_it_came_from(up, down, offset):
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    detector = dataclasses.replace(params.detector, gain=1.8, knee_s=40e-12, offset_s=offset, overlap_s=120e-12)
    pump = Pump(np.array([0.3, 0.9]), np.array([up, up]), np.array([down, down]), np.zeros(2), np.zeros(2))
    params = dataclasses.replace(params, detector=detector, pump=pump)

    def charge(error):
        return loop.pulse_charge(params, 0.6, *loop.detector_pulses(params, error))

    found = fit.detector_shape(charge(fit.GAIN_OFFSET), charge(-fit.GAIN_OFFSET), charge(0.0),
                               charge(fit.KNEE_OFFSET), 120e-12, up, down)
    assert found["gain"] == pytest.approx(1.8, rel=1e-9)
    assert found["offset_s"] == pytest.approx(offset, rel=1e-9)
    assert found["knee_s"] == pytest.approx(40e-12, rel=1e-9)


def test_detector_shape_sign_of_gain():
    # a detector wired the wrong way round gives less charge for a late tap 8
    found = fit.detector_shape(-20e-6 * 30e-12, 20e-6 * 30e-12, 0.0, None, 100e-12, 20e-6, 20e-6)
    assert found["gain"] == pytest.approx(-1.5)


# ------------------------------------------------------------------------------
# Detector re-arm time
# ------------------------------------------------------------------------------

PERIOD = 2e-9


def _pulses(rises, width, edge=20e-12, high=1.2):
    """Points of a train of trapezoid pulses rising at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, high), (rise + width, high), (rise + width + edge, 0.0)]
    points.append((20e-9, 0.0))
    return points


def _rearm_waves(reference, feedback, reset, reset_dn):
    time = np.arange(0, 10e-9, 1e-12)
    waves = {"time": time}
    for name, points in (("ref", reference), ("fb", feedback), ("reset", reset), ("reset_dn", reset_dn)):
        waves[name] = np.interp(time, *zip(*points))
    return waves


@pytest.mark.parametrize("up_end, down_end", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_rearm_time_takes_the_later_reset(up_end, down_end):
    # pairs at 1, 3 and 5 ns with tap 8 30 ps late; the resets start 100 ps after tap 8
    references = [1e-9, 3e-9, 5e-9]
    feedbacks = [rise + 30e-12 for rise in references]
    waves = _rearm_waves(_pulses(references, 1e-9), _pulses(feedbacks, 1e-9),
                         _pulses([rise + 100e-12 for rise in feedbacks], up_end - 100e-12),
                         _pulses([rise + 100e-12 for rise in feedbacks], down_end - 100e-12))
    found = fit.rearm_time(waves, 0.6, 0.5e-9, 6e-9, PERIOD)
    assert found == pytest.approx(500e-12, abs=2e-12)


def test_rearm_time_counts_from_the_later_input():
    # the reference is the later edge here, 40 ps after tap 8
    feedbacks = [1e-9, 3e-9]
    references = [rise + 40e-12 for rise in feedbacks]
    resets = [rise + 100e-12 for rise in references]
    waves = _rearm_waves(_pulses(references, 1e-9), _pulses(feedbacks, 1e-9),
                         _pulses(resets, 200e-12), _pulses(resets, 200e-12))
    assert fit.rearm_time(waves, 0.6, 0.5e-9, 4e-9, PERIOD) == pytest.approx(300e-12, abs=2e-12)


def test_rearm_time_without_a_reset_fails():
    references = [1e-9, 3e-9]
    waves = _rearm_waves(_pulses(references, 1e-9), _pulses(references, 1e-9),
                         _pulses([rise + 100e-12 for rise in references], 200e-12), [(0.0, 0.0), (20e-9, 0.0)])
    with pytest.raises(SystemExit):
        fit.rearm_time(waves, 0.6, 0.5e-9, 4e-9, PERIOD)


def test_rearm_time_without_pairs_fails():
    references = [1e-9, 3e-9]
    waves = _rearm_waves(_pulses(references, 1e-9), [(0.0, 0.0), (20e-9, 0.0)],
                         _pulses(references, 200e-12), _pulses(references, 200e-12))
    with pytest.raises(SystemExit):
        fit.rearm_time(waves, 0.6, 0.5e-9, 4e-9, PERIOD)
    with pytest.raises(SystemExit):
        fit.rearm_time(waves, 0.6, 8e-9, 9e-9, PERIOD)


def test_charge_of_a_known_pulse():
    time = np.array([0, 1.0, 1.0001, 1.1, 1.1001, 2.0]) * 1e-9
    current = np.array([0, 0, 20e-6, 20e-6, 0, 0])
    waves = {"time": time, "current": current}
    assert fit._charge(waves, 0.5e-9, 2e-9) == pytest.approx(2.001e-15, rel=1e-3)
    assert fit._charge(waves, 1.05e-9, 2e-9) == pytest.approx(1.0005e-15, rel=1e-3)


def test_widths_at_half_swing():
    time = np.array([0, 1.0, 1.1, 1.4, 1.5, 2.0, 2.1, 2.2, 2.3, 3.0]) * 1e-9
    level = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    widths = fit._widths({"time": time, "up": level}, "up", 0.6, 0.5e-9, 3e-9)
    assert widths == pytest.approx([0.4e-9, 0.2e-9])


# ------------------------------------------------------------------------------
# Settling, monitor and spacing readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [-1, 1])
def test_settling_of_an_exponential_from_either_side(sign):
    time = np.linspace(0, 2e-6, 20001)
    start, tau = 10e-9, 50e-9
    current = 20e-6 * (1 + sign * np.exp(-np.clip(time - start, 0, None) / tau))
    assert fit.settling(time, current, start) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settling_refuses_a_record_still_moving():
    time = np.linspace(0, 2e-6, 2001)
    current = 20e-6 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(SystemExit):
        fit.settling(time, current, 0.0)


@pytest.mark.parametrize("levels, before, expected", [
    ([1, 1, 1, 0, 0, 0, 0], 1, -11e-3),
    ([0, 0, 0, 0, 0, 1, 1], 0, -7e-3),
    ([0, 1, 1, 1, 1, 1, 1], 0, -15e-3),
    ([1, 1, 1, 1, 1, 0, 1, 0, 0], 1, -5e-3),
    ([0, 1, 0, 1], 0, -13e-3),
])
def test_trip_offset(levels, before, expected):
    assert fit.trip_offset(levels, before) == pytest.approx(expected)


@pytest.mark.parametrize("levels, before", [([1, 1, 1], 1), ([0, 0, 1], 1), ([0, 1, 0, 0, 0, 0, 0, 1, 1], 0),
                                            ([], 0)])
def test_trip_offset_refuses(levels, before):
    with pytest.raises(SystemExit):
        fit.trip_offset(levels, before)


def test_duty_reading_from_integrator_steps():
    # a = 0.08 V a cycle, b = 0.15 V: the sigma-delta settles at 8/15 ones
    assert fit.duty_reading([-0.08, -0.08], [0.07]) == pytest.approx(0.08 / 0.15)


@pytest.mark.parametrize("low, high", [([], [0.07]), ([-0.08], []), ([0.02], [0.07]), ([-0.08], [-0.01])])
def test_duty_reading_refuses(low, high):
    with pytest.raises(SystemExit):
        fit.duty_reading(low, high)


def test_trim_share_from_the_band_ratio():
    table = np.array([[2.0e-9, 1.0e-9], [2.42e-9, 1.21e-9]])
    assert fit.trim_share(table) == pytest.approx(0.21 / 42)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_figures_reads_each_name_once():
    log = "vpreset = 0.4505\nup_0 = 2.01e-05\nnoise line\n"
    assert fit.figures(log, ["vpreset", "up_0"]) == {"vpreset": 0.4505, "up_0": 2.01e-05}


@pytest.mark.parametrize("log", ["", "vpreset = \n", "vpreset = 1\nvpreset = 2\n", "vpreset = abc\n",
                                 "vpreset = nan\n"])
def test_figures_refuses(log):
    with pytest.raises(SystemExit):
        fit.figures(log, ["vpreset"])


# ------------------------------------------------------------------------------
# Blocks wired by port name
# ------------------------------------------------------------------------------

class Cells:
    def __init__(self, name):
        self.netlist = CASES / name


def test_ports_of_a_continued_header_without_parameters():
    ports = fit.cell_ports(Cells("model_cells_new_pump.sp"), "charge_pump")
    assert ports == ["up", "upb", "dn", "dnb", "vbp", "ibias_amp", "vctrl", "hold", "vdd", "vss"]


def test_new_pump_gets_a_line_bias_on_vctrl():
    lines = fit.mirror_and_pump(Cells("model_cells_new_pump.sp"))
    assert lines == ["Xmirr enable 0 0 0 ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
                     "Xpump up upb dn dnb vbp ibias_amp vctrl hold vdd 0 charge_pump",
                     "Xlbias vctrl vbn vbp enable vdd 0 line_bias"]


def test_new_pump_shares_the_deck_line_bias():
    lines = fit.mirror_and_pump(Cells("model_cells_new_pump.sp"), line_bias=True)
    assert not any(line.startswith("Xlbias") for line in lines)


def test_mirror_alone_loads_its_output_and_keeps_enable_shared():
    lines = fit.mirror_and_pump(Cells("model_cells_new_pump.sp"), pump=False, suffix="_l")
    assert lines == ["Xmirr_l enable 0 0 0 ibias_amp_l vpreset_l vlow_l vhigh_l vdd 0 bias_mirror",
                     "XMload_ibias_amp_l ibias_amp_l ibias_amp_l 0 0 sg13_lv_nmos w=2u l=1u"]


@pytest.mark.parametrize("code, pins", [(1, "0 0 vdd"), (6, "vdd vdd 0"), (None, "code2 code1 code0")])
def test_mirror_code_pins_on_rails_or_driven_nets(code, pins):
    lines = fit.mirror_and_pump(Cells("model_cells_new_pump.sp"), pump=False, suffix="_l", code=code)
    assert lines[0] == f"Xmirr_l enable {pins} ibias_amp_l vpreset_l vlow_l vhigh_l vdd 0 bias_mirror"


@pytest.mark.parametrize("name", ["model_cells_old_pump.sp", "model_cells_unfed_pump.sp",
                                  "model_cells_unknown_port.sp", "model_cells_two_pumps.sp",
                                  "model_cells_missing.sp", "model_cells_old_mirror.sp"])
def test_pump_wiring_refuses(name):
    with pytest.raises(SystemExit):
        fit.mirror_and_pump(Cells(name))


# ------------------------------------------------------------------------------
# Preset levels and line grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, conductance", [(0.452, 30e-6), (0.447, 50e-6)])
def test_preset_line_recovers_level_and_conductance(level, conductance):
    tap = 0.45
    currents = conductance * (tap + fit.PRESET_OFFSETS - level)
    found = fit.preset_line(fit.PRESET_OFFSETS, currents, tap)
    assert found == pytest.approx((level, conductance), rel=1e-9)


def test_preset_line_refuses_a_switch_that_pushes_away():
    with pytest.raises(SystemExit):
        fit.preset_line(fit.PRESET_OFFSETS, -30e-6 * fit.PRESET_OFFSETS, 0.45)


class Supply:
    vdd = 1.2


PRESETS = (0.80, 0.65, 0.56, 0.50, 0.46, 0.43, 0.40, 0.37)


@pytest.mark.parametrize("full, expected", [
    (False, [0.33, 0.37, 0.43, 0.5, 0.65, 0.87]),
    (True, [0.3, 0.33, 0.37, 0.43, 0.5, 0.65, 0.8, 0.87, 0.9]),
])
def test_line_grid_spans_the_preset_codes(full, expected):
    currents = {"vlow": 0.33, "vhigh": 0.87}
    assert fit.line_grid(Supply(), currents, PRESETS, full) == pytest.approx(expected)


def test_line_grid_merges_points_closer_than_10_mv():
    # code 7 5 mV above vlow gives way to it, and vhigh to vdd - 0.3 V
    currents = {"vlow": 0.365, "vhigh": 0.895}
    assert fit.line_grid(Supply(), currents, PRESETS, True) == pytest.approx(
        [0.3, 0.365, 0.43, 0.5, 0.65, 0.8, 0.895])


def _fake_order(calls):
    def run_order(point, order, name="sweep", **options):
        calls.append((name, list(order)))
        loads.append(options.get("loads"))
        return [{"delay": (band + 1) * 1e-9 / vctrl} for band, vctrl in order]
    loads = []
    run_order.loads = loads
    return run_order


def test_line_table_runs_the_low_points_in_a_sweep_of_their_own(monkeypatch):
    import line as line_bench

    calls = []
    monkeypatch.setattr(line_bench, "run_order", _fake_order(calls))
    vctrls = [0.3, 0.33, 0.415, 0.61, 0.87]
    table = fit.line_table(None, [0, 7], vctrls, split=0.35)
    assert calls == [("sweep", [(7, 0.87), (0, 0.87), (7, 0.61), (0, 0.61), (7, 0.415), (0, 0.415)]),
                     ("sweep_low", [(7, 0.33), (0, 0.33), (7, 0.3), (0, 0.3)])]
    expected = [[(band + 1) * 1e-9 / vctrl for vctrl in vctrls] for band in (0, 7)]
    assert table == pytest.approx(np.array(expected), rel=1e-12)


def test_line_table_steps_only_to_faster_bands_in_one_sweep(monkeypatch):
    import line as line_bench

    calls = []
    fake = _fake_order(calls)
    monkeypatch.setattr(line_bench, "run_order", fake)
    table = fit.line_table(None, [0, 3, 7], [0.4, 0.6])
    assert calls == [("sweep", [(7, 0.6), (3, 0.6), (0, 0.6), (7, 0.4), (3, 0.4), (0, 0.4)])]
    assert fake.loads == [line_bench.LOADS]
    assert table == pytest.approx(np.array([[1e-9 / 0.4, 1e-9 / 0.6], [4e-9 / 0.4, 4e-9 / 0.6],
                                            [8e-9 / 0.4, 8e-9 / 0.6]]), rel=1e-12)


def test_line_table_refuses_a_failed_sweep(monkeypatch):
    import line as line_bench

    def run_order(point, order, name="sweep", **options):
        raise ValueError("no rising edge pair inside 1.00 to 3.50 ns")

    monkeypatch.setattr(line_bench, "run_order", run_order)
    with pytest.raises(SystemExit):
        fit.line_table(None, [0, 7], [0.4, 0.6])


# ------------------------------------------------------------------------------
# Sets file notes
# ------------------------------------------------------------------------------

def test_extremes_name_the_delay_at_each_end_of_the_codes():
    # the slow set's code 7 is lower and its code 0 higher than the fast set's,
    # so it holds both the longest and the shortest delay
    linear = load_sets(CASES / "model_linear_set.json")["nominal"]
    slow = dataclasses.replace(linear, preset_v=(0.84, 0.70, 0.62, 0.55, 0.50, 0.45, 0.42, 0.36))
    fast = dataclasses.replace(linear, preset_v=(0.80, 0.70, 0.62, 0.55, 0.50, 0.45, 0.42, 0.39),
                               capacitor_f=linear.capacitor_f / 2)
    notes = fit.extremes({"nominal": slow, "slow": slow, "fast": fast})
    assert notes["slow"] == ("longest delay at preset code 7, shortest delay at preset code 0, lowest loop gain"
                             " of the corner sets")
    assert notes["fast"] == "highest loop gain of the corner sets"
