# ==============================================================================
# test_loop.py : loop bench helpers
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
import point  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.6667e-9
VDD = 1.2
RECORDED_ARM = 15e-9      # the recorded runs armed the detector 15 ns after power-up


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------

def test_figure_reads_one_value():
    log = "delay               =  1.65011e-09 targ=  3.2e-09 trig=  1.5e-09\npreset = 0.4\n"
    assert point.figure(log, "delay") == pytest.approx(1.65011e-09)
    assert point.figure(log, "preset") == pytest.approx(0.4)


@pytest.mark.parametrize("log", ["", "delay = \n", "delay = 1e-9\ndelay = 2e-9\n", "Error: measure delay failed\n"])
def test_figure_refuses_missing_or_repeated(log):
    with pytest.raises(SystemExit):
        point.figure(log, "delay")


def test_band_code_is_thermometer():
    assert [point.band_code(band) for band in (0, 1, 3, 7)] == [0, 0b1, 0b111, 0b1111111]


def test_levels_msb_first_and_rails():
    lines = point.levels("trim1_", 4, 0b1000)
    assert lines[0] == "Rtrim1_3 trim1_3 logic 1k"
    assert lines[1:] == [f"Rtrim1_{bit} trim1_{bit} 0 1k" for bit in (2, 1, 0)]


def test_interpolator_codes_select_one_tap_each():
    for code in (loop.CMD_CODE, loop.WRS_CODE):
        assert bin(code["even"]).count("1") == 1
        assert bin(code["odd"]).count("1") == 1


@pytest.mark.parametrize("line", ["doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence"])
def test_pause_is_not_a_failure_but_a_failed_step_is(line):
    pause = f"1 : condition met: stop  when time > 2e-08\n{line}\n\nrun simulation interrupted\n"
    assert not point.FAILURE.search(loop.PAUSE.sub("", pause))
    assert point.FAILURE.search(loop.PAUSE.sub("", pause + "Error: Timestep too small\n"))
    assert point.FAILURE.search(loop.PAUSE.sub("", "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted\n"))


def test_reference_period_step_keeps_the_source_continuous():
    # After the alter the falling edge of the current cycle stays put and the
    # next one comes one new period later.
    class Corner:
        vdd = VDD
    period, step, cycle = PERIOD, 0.04 * PERIOD, 37
    delay = period / 2
    old = loop.reference(Corner, delay, period)
    new = loop.reference(Corner, delay + (cycle + 0.5) * step, period - step)

    def fall(parameters, k):
        return parameters[2] + k * parameters[6] + parameters[3] + parameters[5]

    assert fall(new, cycle) == pytest.approx(fall(old, cycle), abs=1e-15)
    assert fall(new, cycle + 1) - fall(new, cycle) == pytest.approx(period - step, rel=1e-9)
    assert new[2] + cycle * new[6] < delay + cycle * period + period / 4  # still high at the alter


# ------------------------------------------------------------------------------
# Lock judgement
# ------------------------------------------------------------------------------

def settling(final, start_error, cycles=120, factor=0.84):
    times = 20e-9 + PERIOD * np.arange(cycles)
    errors = final + (start_error - final) * factor ** np.arange(cycles)
    return times, errors


def quiet(first):
    return False, False


def test_settled_inside_limit_and_window_is_lock():
    times, errors = settling(-8e-12, 300e-12)
    lock, static, reason = loop.judge_lock(times, errors, quiet, 15e-9)
    # the error is within 5 ps of -8 ps once 308 ps * 0.84^n < 5 ps
    first = math.ceil(math.log(5 / 308) / math.log(0.84))
    assert reason is None
    assert lock == pytest.approx(times[first] - 15e-9)
    assert static == pytest.approx(8e-12, abs=1e-15)


@pytest.mark.parametrize("final", [40e-12, -40e-12, 31e-12])
def test_settled_outside_the_static_limit_is_no_lock(final):
    times, errors = settling(final, 300e-12)
    lock, static, reason = loop.judge_lock(times, errors, quiet, 15e-9)
    assert lock is None
    assert static == pytest.approx(abs(final), abs=1e-15)
    assert "limit" in reason


def test_twice_the_limit_inside_passes_and_outside_fails():
    times, errors = settling(15e-12, 300e-12)
    assert loop.judge_lock(times, errors, quiet, 15e-9)[0] is not None
    times, errors = settling(60e-12, 300e-12)
    assert loop.judge_lock(times, errors, quiet, 15e-9)[0] is None


@pytest.mark.parametrize("flags, side", [((True, False), "vctrl_low"), ((False, True), "vctrl_high")])
def test_flag_asserted_after_settling_is_no_lock(flags, side):
    times, errors = settling(-2e-12, 300e-12)
    lock, _, reason = loop.judge_lock(times, errors, lambda first: flags, 15e-9)
    assert lock is None
    assert side in reason


def test_flags_are_read_from_the_settled_stretch_only():
    time = np.linspace(0, 300e-9, 3001)
    low = np.where(time < 40e-9, VDD, 0.0)      # asserted during start-up only
    high = np.zeros_like(time)
    assert loop.window_flags(time, low, high, VDD / 2, 60e-9, 300e-9) == (False, False)
    assert loop.window_flags(time, low, high, VDD / 2, 30e-9, 300e-9) == (True, False)
    assert loop.window_flags(time, high, low, VDD / 2, 30e-9, 300e-9) == (False, True)
    with pytest.raises(ValueError):
        loop.window_flags(time, low, high, VDD / 2, 301e-9, 310e-9)


def test_never_settling_is_no_lock():
    times = 20e-9 + PERIOD * np.arange(120)
    errors = 30e-12 * np.sin(np.arange(120))
    lock, _, reason = loop.judge_lock(times, errors, quiet, 15e-9)
    assert lock is None
    assert "no lock" in reason


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_errors_fail(bad):
    times, errors = settling(-8e-12, 300e-12)
    errors[60] = bad
    with pytest.raises(ValueError):
        loop.judge_lock(times, errors, quiet, 15e-9)


def test_too_few_errors_fail():
    times, errors = settling(-8e-12, 300e-12, cycles=loop.FINAL_CYCLES - 10)
    with pytest.raises(ValueError):
        loop.judge_lock(times, errors, quiet, 15e-9)


def recorded(name):
    """Error series and monitor flags of a recorded loop run."""
    errors = np.loadtxt(CASES / f"{name}_errors.txt")
    flags = np.loadtxt(CASES / f"{name}_flags.txt")
    return errors[:, 0], errors[:, 1], flags


def judge_recorded(name, start, **limits):
    times, errors, flags = recorded(name)
    end = flags[-1, 0]
    return loop.judge_lock(times, errors, lambda first: loop.window_flags(
        flags[:, 0], flags[:, 1], flags[:, 2], VDD / 2, first, end), start, **limits)


def test_recorded_railed_run_is_no_lock():
    # vctrl sits at 1.1 V with tap 8 about 160 ps late; the record holds 43
    # settled cycles, so the settled stretch is judged over 30
    lock, static, reason = judge_recorded("loop_railed", RECORDED_ARM, count=30)
    assert lock is None
    assert static == pytest.approx(158e-12, abs=3e-12)
    assert "limit" in reason
    # with the error inside the limit the monitor still refuses it
    lock, _, reason = judge_recorded("loop_railed", RECORDED_ARM, count=30, limit=200e-12)
    assert lock is None
    assert "vctrl_high" in reason
    # as the bench runs it, with 50 settled cycles needed, it has not settled
    assert judge_recorded("loop_railed", RECORDED_ARM)[0] is None


def test_recorded_ringing_on_two_periods_is_no_lock():
    lock, static, reason = judge_recorded("loop_double", RECORDED_ARM)
    assert lock is None
    assert "never settles" in reason


def test_recorded_locked_run_is_lock():
    lock, static, reason = judge_recorded("loop_locked", RECORDED_ARM)
    assert reason is None
    assert 10e-9 < lock < 200e-9
    assert static < 30e-12


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [0.84, 0.9, 0.7])
def test_time_to_tenth_of_a_geometric_response(factor):
    response = 60e-12 * factor ** np.arange(60)
    # the magnitude falls below 10 % between cycle n and n + 1 with
    # factor^n > 0.1 >= factor^(n + 1), linear in between
    n = math.floor(math.log(0.1) / math.log(factor))
    share = (factor ** n - 0.1) / (factor ** n - factor ** (n + 1))
    assert loop.time_to_tenth(response, PERIOD) == pytest.approx((n + share) * PERIOD, rel=1e-9)
    assert loop.time_to_tenth(-response, PERIOD) == pytest.approx((n + share) * PERIOD, rel=1e-9)


def test_time_to_tenth_halves_with_twice_the_decay_rate():
    slow = loop.time_to_tenth(np.exp(-0.1 * np.arange(100)), PERIOD)
    fast = loop.time_to_tenth(np.exp(-0.2 * np.arange(100)), PERIOD)
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_time_to_tenth_refuses_an_unfinished_or_empty_response():
    with pytest.raises(ValueError):
        loop.time_to_tenth(60e-12 * 0.99 ** np.arange(30), PERIOD)
    with pytest.raises(ValueError):
        loop.time_to_tenth([0.0, 0.0, 0.0], PERIOD)
    with pytest.raises(ValueError):
        loop.time_to_tenth([1.0, np.nan, 0.0], PERIOD)


def test_step_response_is_taken_after_the_step_about_the_held_error():
    times = 20e-9 + PERIOD * np.arange(100)
    errors = np.full(100, -5e-12)
    errors[60:] = -5e-12 + 60e-12 * 0.8 ** np.arange(40)
    response = loop.step_response(times, errors, times[59] + PERIOD / 2, -5e-12)
    assert response.size == 40
    assert response[0] == pytest.approx(60e-12, rel=1e-9)
    assert response[10] == pytest.approx(60e-12 * 0.8 ** 10, rel=1e-9)
    with pytest.raises(ValueError):
        loop.step_response(times, errors, times[99], -5e-12)


def test_step_settles_only_after_five_cycles_under_a_tenth():
    response = 60e-12 * 0.8 ** np.arange(20)
    # 0.8^n < 0.1 from n = 11, so cycles 11 to 15 are the first five under a tenth
    assert not loop.step_settled(response[:15])
    assert loop.step_settled(response[:16])
    assert loop.step_settled(-response[:16])
    ringing = response.copy()
    ringing[15] = 10e-12
    assert not loop.step_settled(ringing[:16])


# ------------------------------------------------------------------------------
# Start-up check
# ------------------------------------------------------------------------------

def test_drift_of_a_settling_bias():
    time = np.linspace(0, 20e-9, 2001)
    # 0.5 V settling with a 3 ns time constant: over 13 to 15 ns it moves
    # 0.5 * (exp(-13/3) - exp(-15/3)) = 3.19 mV
    values = 0.5 * (1 - np.exp(-time / 3e-9))
    expected = 0.5 * (np.exp(-13 / 3) - np.exp(-15 / 3))
    assert loop.drift(time, values, 15e-9) == pytest.approx(expected, rel=1e-3)
    assert loop.drift(time, -values, 15e-9) == pytest.approx(expected, rel=1e-3)


def test_bias_fault_for_a_mirror_settling_stuck_or_settled():
    time = np.linspace(0, 20e-9, 2001)
    # PMOS gate falling from vdd to 0.6 V with a 3 ns time constant: over 11 to
    # 13 ns it moves 0.6 * (exp(-11/3) - exp(-13/3)) = 7.5 mV, over 17 to 19 ns 1.0 mV
    gate = 0.6 + 0.6 * np.exp(-time / 3e-9)
    assert "still moves 7.5 mV" in loop.bias_fault(time, gate, VDD, 13e-9)
    assert loop.bias_fault(time, gate, VDD, 19e-9) is None
    assert "not started" in loop.bias_fault(time, np.full_like(time, VDD - 0.01), VDD, 19e-9)
    assert loop.bias_fault(time, np.full_like(time, VDD - 0.35), VDD, 19e-9) is None
    with pytest.raises(ValueError):
        loop.bias_fault(time, gate, VDD, 1e-9)


def test_drift_refuses_a_short_or_garbled_record():
    time = np.linspace(0, 20e-9, 2001)
    values = np.full_like(time, 0.4)
    assert loop.drift(time, values, 15e-9) == 0.0
    with pytest.raises(ValueError):
        loop.drift(time, values, 1e-9)
    values[1450] = np.nan
    with pytest.raises(ValueError):
        loop.drift(time, values, 15e-9)


# ------------------------------------------------------------------------------
# Arm deck
# ------------------------------------------------------------------------------

class Bench:
    vdd = VDD
    period = PERIOD

    @staticmethod
    def includes():
        return "* includes"


def source_times(deck, name):
    """Time and level pairs of a PWL source in a deck."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[::2], values[1::2]))


def test_deck_arms_as_the_sequencer_does():
    deck = loop.loop_deck(Bench, 0, 5, 0.4312, 100e-9)
    preset, enable, hold = (source_times(deck, name) for name in ("Vpre", "Vpd", "Vcph"))
    helper = source_times(deck, "Vholdc")
    # preset falls on the edge on which pd_enable rises and cp_hold falls
    assert preset[0][1] == VDD and preset[-1][1] == 0.0
    assert enable[1][0] == pytest.approx(preset[1][0], rel=1e-9)
    assert hold[1][0] == enable[1][0] and hold[0][1] == VDD and enable[0][1] == 0.0
    # the start-up hold opens before preset falls
    assert helper[0][1] == VDD and helper[-1][0] < preset[1][0]
    # the preset released on an hk_clk rising edge
    hk = next(line for line in deck.splitlines() if line.startswith("Vhk"))
    assert float(hk.split("(")[1].split()[2]) == pytest.approx(loop.RELEASE)
    assert preset[1][0] == pytest.approx(loop.RELEASE + loop.LOGIC_DELAY)
    # code 5 on the pins, MSB first, vctrl and the plate at the code's level
    assert "Rpreset_code2 preset_code2 logic 1k" in deck
    assert "Rpreset_code1 preset_code1 0 1k" in deck
    assert "Rpreset_code0 preset_code0 logic 1k" in deck
    assert "v(xdut.vctrl)=0.431200" in deck and f"v({loop.CAP_PLATE})=0.431200" in deck
    assert "Vhold  holdsrc 0     0.431200" in deck


@pytest.mark.parametrize("arm, fails", [
    ({"band": 0, "preset_code": 3, "start_delay_t": 0.9, "locked": True}, False),
    ({"band": None, "preset_code": None, "start_delay_t": None, "locked": False}, False),
    ({"band": 0, "preset_code": 3, "locked": True}, True),
    ({"band": 0, "preset_code": 8, "start_delay_t": 0.9, "locked": True}, True),
    ({"band": -1, "preset_code": 3, "start_delay_t": 0.9, "locked": True}, True),
], ids=["armed", "never_armed", "key_missing", "code_out_of_range", "band_out_of_range"])
def test_arm_point_refuses_an_unreadable_arm(monkeypatch, arm, fails):
    class Fit:
        @staticmethod
        def fit(point, run, full):
            return type("Set", (), {"preset_v": (0.8, 0.65, 0.56, 0.5, 0.46, 0.43, 0.4, 0.37)})()

        @staticmethod
        def summary(params):
            return ""

    class Rtl:
        @staticmethod
        def arm_point(params, fref, folder):
            return arm

    monkeypatch.setattr(loop, "model_modules", lambda: (Fit, Rtl))
    bench = type("Point", (), {"cpu": 0.0, "corner": "typ", "fref": 600.0, "folder": Path("/nonexistent"),
                               "cache_note": lambda self: "no runs from the run cache"})()
    if fails:
        with pytest.raises(SystemExit):
            loop.arm_point(bench)
    else:
        assert loop.arm_point(bench)[1] == arm


# ------------------------------------------------------------------------------
# First pair after arming
# ------------------------------------------------------------------------------

STEP = 4e-12
EDGE_TIME = 40e-12


def square(time, rises, width):
    """0 to VDD pulses starting at rises, each `width` long, with linear edges."""
    values = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE_TIME, 0, 1)
        down = np.clip((time - rise - width) / EDGE_TIME, 0, 1)
        values = np.maximum(values, VDD * (up - down))
    return values


def start_record(delay_t, ref_index, launch_index, latency=(60e-12, 60e-12), cycles=10, enable=3.3,
                 overlap=100e-12, drop=2e-3):
    """Waveforms of a line of delay_t periods (tap 0 rises at k T) and a
    detector whose first up pulse starts latency[0] after tap 0 edge
    ref_index and first down pulse latency[1] after the tap 8 edge that tap 0
    edge launch_index launched. Both end `overlap` after the later start.
    vctrl falls by `drop` while the down pulse alone is on, rises while the up
    pulse alone is on."""
    time = np.arange(0, cycles * PERIOD, STEP)
    delay = delay_t * PERIOD
    record = {"time": time}
    for tap in (0, 2, 4, 6, 8):
        rises = np.arange(-4, cycles) * PERIOD + tap * delay / 8
        record[f"tap{tap}"] = square(time, rises, PERIOD / 2)
    up_start = ref_index * PERIOD + latency[0]
    down_start = launch_index * PERIOD + delay + latency[1]
    end = max(up_start, down_start) + overlap
    for name, start in (("up", up_start), ("dn", down_start)):
        record[name] = square(time, [start], end - start)
        record[name + "b"] = VDD - record[name]
    alone = np.clip((time - down_start) / (end - down_start), 0, 1) if down_start < up_start else \
        -np.clip((time - up_start) / (end - up_start), 0, 1)
    record["vctrl"] = 0.6 - drop * alone
    record["enable"] = np.where(time < enable * PERIOD, 0.0, VDD)
    return record


@pytest.mark.parametrize("delay_t", [0.84, 0.93, 1.21])
def test_first_pair_of_a_right_start(delay_t):
    # enable at 3.3 T; tap0(3) high then, its falling edge releases both
    # latches, the first pair is tap0(4) against the tap 8 edge tap0(3) launched
    pair = loop.first_pair(start_record(delay_t, 4, 3), VDD / 2, PERIOD)
    assert pair["delay_t"] == pytest.approx(delay_t, abs=2e-3)
    assert pair["offset"] == 0
    assert pair["ref"] == pytest.approx(4 * PERIOD + EDGE_TIME / 2, abs=2 * STEP)
    assert pair["launch"] == pytest.approx(3 * PERIOD + EDGE_TIME / 2, abs=2 * STEP)
    assert pair["latency"] == pytest.approx(60e-12 / PERIOD, abs=3 * STEP / PERIOD)
    # a short line pumps down and a long one up, by the drop
    if delay_t < 1:
        assert pair["down_s"] > pair["up_s"] and pair["vctrl_v"] == pytest.approx(-2e-3, abs=1e-5)
    else:
        assert pair["up_s"] > pair["down_s"] and pair["vctrl_v"] == pytest.approx(2e-3, abs=1e-5)


@pytest.mark.parametrize("delay_t, ref_index, launch_index, offset", [
    (0.40, 4, 4, -1),    # a short line pairs each tap 0 edge with the tap 8 edge it launched
    (1.70, 5, 3, 1),     # a long one pairs tap0(n + 2) with tap8(n)
])
def test_first_pair_of_a_wrong_start(delay_t, ref_index, launch_index, offset):
    pair = loop.first_pair(start_record(delay_t, ref_index, launch_index), VDD / 2, PERIOD)
    assert pair["delay_t"] == pytest.approx(delay_t, abs=2e-3)
    assert pair["offset"] == offset


@pytest.mark.parametrize("latency", [(60e-12, 110e-12), (110e-12, 60e-12)])
def test_first_pair_latency_is_the_later_pulse(latency):
    pair = loop.first_pair(start_record(0.95, 4, 3, latency=latency), VDD / 2, PERIOD)
    assert pair["latency"] == pytest.approx(110e-12 / PERIOD, abs=3 * STEP / PERIOD)
    assert pair["delay_t"] == pytest.approx(0.95, abs=2e-3)


def test_first_pair_needs_both_pulses():
    record = start_record(0.95, 4, 3)
    record["dn"] = np.zeros_like(record["time"])
    record["dnb"] = np.full_like(record["time"], VDD)
    assert loop.first_pair(record, VDD / 2, PERIOD) is None
    assert "no pair" in loop.describe_pair(None, PERIOD)


def test_first_pair_refuses_a_broken_record():
    record = start_record(0.95, 4, 3)
    untraced = dict(record, tap4=np.zeros_like(record["time"]))
    with pytest.raises(ValueError, match="tap 4"):
        loop.first_pair(untraced, VDD / 2, PERIOD)
    with pytest.raises(ValueError, match="pd_enable"):
        loop.first_pair(dict(record, enable=np.zeros_like(record["time"])), VDD / 2, PERIOD)
    record["vctrl"][100] = np.nan
    record["tap0"][200] = np.nan
    with pytest.raises(ValueError):
        loop.first_pair(record, VDD / 2, PERIOD)


@pytest.mark.parametrize("name", ["loop_start_garbled.txt", "loop_start_short_row.txt", "loop_start_missing.txt"])
def test_garbled_start_record_fails(name):
    with pytest.raises(ValueError):
        loop.first_pair(measure.read_wrdata(CASES / name, loop.START_SIGNALS), VDD / 2, PERIOD)


def test_start_record_from_a_file():
    # start_record(0.93, 4, 3, cycles=7) written as wrdata, rows where a signal bends
    waves = measure.read_wrdata(CASES / "loop_start_right.txt", loop.START_SIGNALS)
    pair = loop.first_pair(waves, VDD / 2, PERIOD)
    assert pair["delay_t"] == pytest.approx(0.93, abs=2e-3)
    assert pair["offset"] == 0


def test_overshoot_of_a_response_that_crosses_zero():
    response = np.array([-100.0, -60.0, -20.0, 3.0, 5.0, 2.0, 1.0]) * 1e-12
    assert loop.overshoot(response) == pytest.approx(0.05)
    assert loop.overshoot(-response) == pytest.approx(0.05)
    assert loop.overshoot(np.array([80.0, 40.0, 10.0, 2.0]) * 1e-12) == 0.0


@pytest.mark.parametrize("response", [[0.0, 1e-12, 2e-12], [1e-12], [-1e-10, np.nan, 1e-12]])
def test_overshoot_refuses_a_garbled_response(response):
    with pytest.raises(ValueError):
        loop.overshoot(response)
