# ==============================================================================
# test_model_plant.py : analog plant stepped on hk_clk
# ==============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.params import load_sets  # noqa: E402
from model.plant import Plant, position, wires_changed  # noqa: E402

CASES = ROOT / "tests" / "cases"
HK = 40e-9


@pytest.fixture
def linear():
    return load_sets(CASES / "model_linear_set.json")["nominal"]


def controls(**values):
    base = dict(bias_enable=1, preset=0, preset_code=0, pd_enable=0, cp_hold=0, det_enable=0, div_rst=0, det_select=0,
                band=0, trim=[8] * 8, cmd_even=1, cmd_odd=1, cmd_leg=0, cmd_enable=0, cmd_req=0,
                wrs_even=1, wrs_odd=1, wrs_leg=0, wrs_enable=0, wrs_req=0)
    base.update(values)
    return base


def run(plant, count, **values):
    for _ in range(count):
        outputs = plant.step(controls(**values))
    return outputs


def tap(word, number):
    return (word >> (number - 1)) & 1


# ------------------------------------------------------------------------------
# Tap sampler
# ------------------------------------------------------------------------------

def test_sample_pattern_at_one_period(linear):
    delay = loop.line_delay(linear, 0.6, 0)
    plant = Plant(linear, 1 / delay, vctrl_v=0.6)
    word = run(plant, 5)["sample"]
    assert [tap(word, number) for number in (1, 2, 3, 5, 6, 7)] == [0, 0, 0, 1, 1, 1]


def test_sample_pattern_at_two_periods(linear):
    delay = loop.line_delay(linear, 0.6, 0)
    plant = Plant(linear, 2 / delay, vctrl_v=0.6)
    word = run(plant, 5)["sample"]
    assert [tap(word, number) for number in (1, 3, 5, 7)] == [0, 1, 0, 1]


@pytest.mark.parametrize("share, level", [(0.98, 1), (1.02, 0)])
def test_tap_8_is_high_just_after_its_edge_and_low_before(linear, share, level):
    delay = loop.line_delay(linear, 0.6, 0)
    plant = Plant(linear, share / delay, vctrl_v=0.6)
    assert tap(run(plant, 5)["sample"], 8) == level


def test_taps_wait_for_the_bias(linear):
    # 20 tap 0 cycles an hk_clk cycle from 100 ns on, so the 32nd comes in the fifth
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    assert [plant.step(controls())["ref_div"] for _ in range(5)] == [0, 0, 0, 0, 1]


# ------------------------------------------------------------------------------
# Reference stop
# ------------------------------------------------------------------------------

def test_stopped_reference_freezes_ref_div_and_samples(linear):
    plant = Plant(linear, 450e6, vctrl_v=0.6)
    toggles = []
    for _ in range(20):
        toggles.append(plant.step(controls())["ref_div"])
    assert len(set(toggles[5:])) == 2
    plant.reference_running = False
    run(plant, 2)
    frozen = [plant.step(controls()) for _ in range(20)]
    assert len({(outputs["ref_div"], outputs["sample"]) for outputs in frozen}) == 1


def test_ref_div_toggles_every_32_cycles(linear):
    plant = Plant(linear, 400e6, vctrl_v=0.6)
    run(plant, 3)
    levels = [plant.step(controls())["ref_div"] for _ in range(80)]
    changes = sum(a != b for a, b in zip(levels, levels[1:]))
    # 80 hk_clk cycles of 16 tap 0 cycles each toggle ref_div 40 times
    assert changes == pytest.approx(40, abs=1)


def test_glitch_toggles_ref_div_once(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 3)
    plant.reference_running = False
    before = run(plant, 2)["ref_div"]
    plant.glitch_ref_div()
    assert run(plant, 3)["ref_div"] == 1 - before


def _locked(linear, vctrl=0.6):
    # armed a little long, as the detector needs more than one period at arming
    delay = loop.line_delay(linear, vctrl, 0)
    plant = Plant(linear, 1 / delay, vctrl_v=vctrl - 0.01)
    run(plant, 20, pd_enable=1)
    return plant


def test_unpaired_edge_gives_one_limited_pulse(linear):
    plant = _locked(linear)
    start = plant.vctrl
    plant.reference_running = False
    run(plant, 1, pd_enable=1)
    # 20 uA for the 300 ps unpaired pulse on 0.32 pF
    assert plant.vctrl - start == pytest.approx(-18.75e-3, rel=1e-6)
    run(plant, 10, pd_enable=1)
    assert plant.vctrl - start == pytest.approx(-18.75e-3, rel=1e-6)


def test_held_pump_takes_no_unpaired_charge(linear):
    plant = _locked(linear)
    start = plant.vctrl
    plant.reference_running = False
    run(plant, 5, pd_enable=1, cp_hold=1)
    assert plant.vctrl == pytest.approx(start, abs=1e-12)


# ------------------------------------------------------------------------------
# Detector arming
# ------------------------------------------------------------------------------
# The linear set's first-pair range is 0.55 to 1.55 periods at 500 MHz, so the
# down latch is released 100 ps after the tap 0 fall, and at a reference of
# period T the range is 0.5 T + 100 ps to 1.5 T + 100 ps.

def _armed(params, periods, cycles=1, vctrl=0.6):
    delay = loop.line_delay(params, vctrl, 0)
    plant = Plant(params, periods / delay, vctrl_v=vctrl)
    run(plant, 5)
    run(plant, cycles, pd_enable=1)
    return plant


def test_pairing_range_from_the_release_times(linear):
    assert loop.pairing_release(linear) == pytest.approx((100e-12, 100e-12))
    assert loop.pairing_range(linear, 250e6) == pytest.approx((2.1e-9, 6.1e-9))
    assert loop.pairing_range(linear, 250e6, duty=0.4) == pytest.approx((1.7e-9, 5.7e-9))
    detector = dataclasses.replace(linear.detector, pairing_low_t=0.6, pairing_high_t=1.4)
    assert loop.pairing_release(dataclasses.replace(linear, detector=detector)) == pytest.approx(
        (200e-12, -200e-12))


@pytest.mark.parametrize("periods, error_t", [(0.6, -0.4), (1.0, 0.0), (1.4, 0.4), (0.4, 0.4), (1.6, -0.4)])
def test_first_pair_after_arming(linear, periods, error_t):
    # inside the range tap0(n+1) meets tap8(n), an error of D - T; at 0.4 T it
    # meets tap8(n+1), +D, and at 1.6 T tap8(n-1), D - 2 T
    plant = _armed(linear, periods)
    period = 1 / plant.fref_hz
    assert len(plant.arms) == 1
    arm = plant.arms[0]
    assert arm["pair_error_s"] == pytest.approx(error_t * period, abs=1e-15)
    assert arm["start_delay_t"] == pytest.approx(periods, rel=1e-9)
    assert (arm["band"], arm["preset_code"]) == (0, 0)


@pytest.mark.parametrize("periods, vctrl", [(0.6, 0.9), (1.0, 0.6), (1.4, 0.5)])
def test_line_inside_the_range_settles_at_one_period(linear, periods, vctrl):
    plant = _armed(linear, periods, cycles=60, vctrl=vctrl)
    assert abs(plant.error_s) < 0.1e-12


def test_line_below_the_range_runs_to_its_short_end(linear):
    plant = _armed(linear, 0.4, cycles=20)
    assert plant.vctrl > 0.9
    assert plant.delay_s * plant.fref_hz < 0.4


def test_line_above_the_range_settles_at_two_periods(linear):
    plant = _armed(linear, 1.6, cycles=60)
    assert plant.delay_s * plant.fref_hz == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("fref, low_t, high_t, periods", [
    (250e6, 0.55, 1.55, 0.54), (250e6, 0.55, 1.55, 0.56), (250e6, 0.45, 1.45, 0.44), (250e6, 0.45, 1.45, 0.46),
    (500e6, 0.55, 1.55, 1.54), (500e6, 0.55, 1.55, 1.56), (500e6, 0.45, 1.45, 1.44), (500e6, 0.45, 1.45, 1.46),
])
def test_range_ends_decide_the_first_pair(linear, fref, low_t, high_t, periods):
    # at the frequency where the ends were measured each end holds to 0.01 T,
    # on either side of the input duty
    detector = dataclasses.replace(linear.detector, pairing_low_t=low_t, pairing_high_t=high_t,
                                   pairing_fref_hz=fref)
    params = dataclasses.replace(linear, detector=detector)
    period = 1 / fref
    # vctrl of the wanted delay on the linear line, 3 ns at 0.2 V falling 2 ns/V
    plant = Plant(params, fref, vctrl_v=0.2 + (3.0e-9 - periods * period) / 2e-9)
    run(plant, 5)
    run(plant, 1, pd_enable=1)
    if low_t <= periods <= high_t:
        expected = periods - 1
    elif periods < low_t:
        expected = periods
    else:
        expected = periods - 2
    assert plant.arms[0]["pair_error_s"] == pytest.approx(expected * period, abs=1e-15)


@pytest.mark.parametrize("period, armed", [(2.4e-9, 200.4e-9), (2.2e-9, 201.3e-9)])
def test_enable_arms_at_the_tap_0_fall_after_a_high(linear, period, armed):
    # enable comes at 200 ns: inside the high from 199.2 ns at 2.4 ns, so that
    # high's fall arms; in the low after 199.1 ns at 2.2 ns, so the next one
    plant = Plant(linear, 1 / period, vctrl_v=0.6)
    run(plant, 5)
    run(plant, 1, pd_enable=1)
    assert plant.arms[0]["time_s"] == pytest.approx(armed, abs=1e-15)


def test_rearm_after_disable_pairs_again(linear):
    plant = _armed(linear, 1.0, cycles=10)
    run(plant, 2, pd_enable=0)
    run(plant, 2, pd_enable=1)
    assert len(plant.arms) == 2
    assert plant.arms[1]["pair_error_s"] == pytest.approx(plant.arms[1]["start_delay_t"] / plant.fref_hz
                                                          - 1 / plant.fref_hz, abs=1e-15)


@pytest.mark.parametrize("rearm, periods", [(0.1, 1.0), (0.5, 2.0)])
def test_rearm_time_decides_the_pairing_of_a_long_line(linear, rearm, periods):
    # with the range reaching 1.8 T the first pair at 1.7 T is right; once the
    # line plus the re-arm time exceeds two periods the next tap 0 edge is
    # missed, and the pairing after it holds for a re-arm under 0.7 T
    delay = loop.line_delay(linear, 0.6, 0)
    fref = 1.7 / delay
    detector = dataclasses.replace(linear.detector, rearm_s=rearm / fref, pairing_high_t=1.8,
                                   pairing_fref_hz=fref)
    plant = Plant(dataclasses.replace(linear, detector=detector), fref, vctrl_v=0.6)
    run(plant, 5)
    run(plant, 60, pd_enable=1)
    assert plant.arms[0]["pair_error_s"] == pytest.approx(0.7 / fref, abs=1e-15)
    assert plant.delay_s * fref == pytest.approx(periods, abs=1e-3)


def test_loop_settles_from_a_preset_error(linear):
    delay = loop.line_delay(linear, 0.6, 0)
    plant = Plant(linear, 1.1 / delay, vctrl_v=0.6)
    run(plant, 10, pd_enable=1)
    assert abs(plant.error_s) < 0.1e-12
    assert plant.vctrl > 0.6


# ------------------------------------------------------------------------------
# Preset, bias and monitor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 5, 7])
def test_preset_pulls_vctrl_toward_its_code(linear, code):
    level = linear.preset_v[code]
    plant = Plant(linear, 500e6, vctrl_v=0.9)
    plant.step(controls(preset=1, preset_code=code))
    assert plant.vctrl == pytest.approx(level + (0.9 - level) * math.exp(-HK / 10e-9), rel=1e-9)


def test_preset_follows_a_code_change(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.9)
    run(plant, 10, preset=1, preset_code=0)
    assert plant.vctrl == pytest.approx(0.80, abs=1e-6)
    run(plant, 10, preset=1, preset_code=3)
    assert plant.vctrl == pytest.approx(0.55, abs=1e-6)


def test_preset_without_bias_pulls_vctrl_to_ground(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.9)
    run(plant, 3, preset=1, bias_enable=0)
    assert plant.vctrl < 0.9 * math.exp(-11)


@pytest.mark.parametrize("code", [-1, 8])
def test_preset_code_outside_its_range_fails(linear, code):
    plant = Plant(linear, 500e6)
    with pytest.raises(ValueError):
        plant.step(controls(preset_code=code))


@pytest.mark.parametrize("vctrl, low, high", [(0.30, 1, 0), (0.60, 0, 0), (0.90, 0, 1)])
def test_monitor_flags_outside_the_window(linear, vctrl, low, high):
    plant = Plant(linear, 500e6, vctrl_v=vctrl)
    run(plant, 2)
    outputs = plant.step(controls())
    assert (outputs["vctrl_low"], outputs["vctrl_high"]) == (low, high)


def test_low_flag_reads_vctrl_at_the_step_start(linear):
    # the preset lifts vctrl from 0.30 V to 0.45 V within the first step
    plant = Plant(linear, 500e6, vctrl_v=0.30)
    assert plant.step(controls(preset=1, preset_code=5))["vctrl_low"] == 1
    assert plant.step(controls(preset=1, preset_code=5))["vctrl_low"] == 0


def test_high_flag_reads_vctrl_half_a_step_before_the_last(linear):
    # at the rising edge half way through a step the high comparator decides,
    # and the logic reads that decision one step later
    plant = Plant(linear, 500e6, vctrl_v=0.90)
    assert plant.step(controls())["vctrl_high"] == 0
    assert plant.step(controls(preset=1, preset_code=5))["vctrl_high"] == 1
    # vctrl was 0.45 + 0.45 exp(-2) = 0.51 V at the last rising edge
    assert plant.step(controls(preset=1, preset_code=5))["vctrl_high"] == 0


# ------------------------------------------------------------------------------
# Spacing detector
# ------------------------------------------------------------------------------

def _count(plant, select, cycles=1024):
    run(plant, 16, det_enable=1, det_select=select)
    return sum(plant.step(controls(det_enable=1, det_select=select))["det"] for _ in range(cycles))


def test_spacing_count_of_equal_stages(linear):
    plant = Plant(linear, 1 / loop.line_delay(linear, 0.6, 0), vctrl_v=0.6)
    run(plant, 3)
    assert _count(plant, 2) == pytest.approx(256, abs=1)


def test_spacing_count_follows_a_slow_stage(linear):
    period = loop.line_delay(linear, 0.6, 0)
    offsets = [0, 0, 10e-12, 0, 0, 0, 0, 0]
    plant = Plant(linear, 1 / period, vctrl_v=0.6, stage_offsets_s=offsets)
    run(plant, 3)
    wide = 1024 * 2 * (period / 8 + 10e-12) / period
    assert _count(plant, 2) == pytest.approx(wide, abs=1.5)
    assert _count(plant, 1) == pytest.approx(256, abs=1)


# ------------------------------------------------------------------------------
# Interpolators and code rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("even, odd, leg, expected", [
    (0b0001, 0b0010, 0x00, 16),
    (0b0100, 0b0100, 0xFF, 40),
    (0b0001, 0b0001, 0x00, 0),
    (0b1000, 0b0001, 0b11111110, 57),
    (0b0010, 0b0010, 0b00000011, 18),
    (0b0001, 0b0011, 0xFF, 8),
    (0b1001, 0b0001, 0x00, 0),
    (0b0001, 0b0010, 0b00000011, None),
    (0b0010, 0b0010, 0b00000110, None),
    (0b0011, 0b0010, 0b00000001, None),
    (0b1000, 0b0010, 0b00000001, None),
])
def test_position_of_a_code(even, odd, leg, expected):
    assert position(even, odd, leg) == expected


@pytest.mark.parametrize("old, new, wires", [
    ((0b0001, 0b0001, 0xFF), (0b0001, 0b0010, 0xFF), 2),
    ((0b0001, 0b0001, 0xFF), (0b0010, 0b0010, 0xFF), 4),
    ((0b0001, 0b0001, 0xFF), (0b0001, 0b0011, 0xFF), 1),
    ((0b0001, 0b0011, 0xFF), (0b0001, 0b0010, 0xFF), 1),
    ((0b0001, 0b0010, 0x00), (0b0001, 0b0010, 0x01), 1),
    ((0b0001, 0b0010, 0x00), (0b0001, 0b0100, 0x01), 3),
    ((0b0001, 0b0010, 0x00), (0b0001, 0b0010, 0x0F), 4),
    ((0b0000, 0b0001, 0x00), (0b1000, 0b0001, 0x00), 1),
    ((0b0011, 0b0001, 0x00), (0b0100, 0b0001, 0x00), 3),
    ((0b1000, 0b0001, 0x00), (0b1000, 0b0001, 0x00), 0),
])
def test_wires_changed(old, new, wires):
    assert wires_changed(old, new) == wires
    assert wires_changed(new, old) == wires


@pytest.mark.parametrize("old, new", [((1, 1), (1, 1, 0)), ((1, 1, 0), (1, 1, 0, 0))])
def test_wires_changed_needs_three_fields(old, new):
    with pytest.raises(ValueError):
        wires_changed(old, new)


def test_idle_mux_reselect_is_quiet(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4, cmd_even=0b0001, cmd_odd=0b0001, cmd_leg=0xFF)
    run(plant, 1, cmd_even=0b0001, cmd_odd=0b0011, cmd_leg=0xFF, cmd_req=1)
    assert plant.cmd_position == 8
    run(plant, 1, cmd_even=0b0001, cmd_odd=0b0010, cmd_leg=0xFF, cmd_req=0)
    assert plant.events == []
    assert plant.cmd_position == 8
    run(plant, 1, cmd_even=0b0001, cmd_odd=0b0100, cmd_leg=0xFF, cmd_req=1)
    assert [event[1] for event in plant.events] == ["code_jump", "stacked_steps"]


def test_ack_follows_req_only_while_taps_run(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4)
    assert run(plant, 1, cmd_leg=0b1, cmd_odd=0b1, cmd_even=0b1, cmd_req=1)["cmd_ack"] == 1
    plant.reference_running = False
    run(plant, 1, cmd_leg=0b1, cmd_req=1)
    outputs = run(plant, 3, cmd_leg=0b11, cmd_req=0)
    assert outputs["cmd_ack"] == 1
    assert plant.cmd_position is not None
    plant.reference_running = True
    assert run(plant, 1, cmd_leg=0b11, cmd_req=0)["cmd_ack"] == 0


def test_stacked_steps_across_a_stop(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4)
    plant.reference_running = False
    run(plant, 2)
    run(plant, 1, cmd_leg=0b1, cmd_req=1)
    run(plant, 1, cmd_leg=0b11, cmd_req=0)
    assert not [event for event in plant.events if event[1] == "stacked_steps"]
    plant.reference_running = True
    run(plant, 1, cmd_leg=0b11, cmd_req=0)
    assert [event[1] for event in plant.events] == ["stacked_steps"]


def test_code_jump_and_band_jump(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4, cmd_enable=1)
    assert plant.cmd_open
    run(plant, 1, cmd_enable=1, cmd_leg=0b11)
    run(plant, 1, cmd_enable=1, cmd_leg=0b11, band=0b11)
    names = [event[1] for event in plant.events]
    assert "code_jump" in names and "band_jump_open" in names


def test_single_band_step_with_closed_gates_is_quiet(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4)
    run(plant, 1, band=0b1, preset=1)
    run(plant, 1, band=0b11, preset=1)
    run(plant, 1, band=0b11, trim=[9, 8, 8, 8, 8, 8, 8, 8])
    assert plant.events == []


def test_trim_jumps(linear):
    plant = Plant(linear, 500e6, vctrl_v=0.6)
    run(plant, 4, pd_enable=1)
    run(plant, 1, pd_enable=1, trim=[10, 8, 8, 8, 8, 8, 8, 8])
    run(plant, 1, pd_enable=1, trim=[9, 9, 8, 8, 8, 8, 8, 8])
    assert [event[1] for event in plant.events] == ["trim_jump", "trim_jump"]


def test_missing_control_fails(linear):
    plant = Plant(linear, 500e6)
    values = controls()
    del values["cp_hold"]
    with pytest.raises(ValueError):
        plant.step(values)
