# ==============================================================================
# test_interp.py : known-answer tests for the interpolator bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import interp  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
T600 = 1 / 600e6


def delays_from(name):
    table = np.loadtxt(CASES / name)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"{name}: expected position and delay columns")
    return table[:, 1] * PS


# ------------------------------------------------------------------------------
# Position code
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("position, code", [
    (16, (0b0001, 0b0010, 0b00000000)),
    (40, (0b0100, 0b0100, 0b11111111)),
    (0, (0b1000, 0b0001, 0b00000000)),
    (17, (0b0010, 0b0010, 0b00000001)),
    (63, (0b1000, 0b0001, 0b10000000)),
])
def test_position_code_known(position, code):
    assert interp.position_code(position) == code


def wires(first, second):
    return sum(bin(a ^ b).count("1") for a, b in zip(first, second))


@pytest.mark.parametrize("direction", [1, -1])
def test_every_step_changes_one_wire(direction):
    for p in range(64):
        codes = [interp.position_code(p)] + interp.step_codes(p, direction)
        assert codes[-1] == interp.position_code((p + direction) % 64)
        for before, after in zip(codes, codes[1:]):
            assert wires(before, after) == 1, (p, direction, before, after)
            assert after[0] and after[1], (p, direction, after)


@pytest.mark.parametrize("position, both, reselected", [
    (16, (0b0011, 0b0010, 0b00000000), (0b0010, 0b0010, 0b00000000)),
    (40, (0b0100, 0b1100, 0b11111111), (0b0100, 0b1000, 0b11111111)),
    (0, (0b1001, 0b0001, 0b00000000), (0b0001, 0b0001, 0b00000000)),
])
def test_reselect_comes_between_the_last_leg_and_the_next(position, both, reselected):
    # Up: the idle mux takes the next tap, drops the old one, then leg 0 follows
    assert interp.step_codes(position, 1) == [both, reselected, interp.position_code(position + 1)]
    # Down: the same codes in reverse
    assert interp.step_codes(position + 1, -1) == [reselected, both, interp.position_code(position)]


def test_sweep_visits_every_position_in_both_directions():
    for direction in (1, -1):
        codes, positions = interp.sweep_codes(0, direction)
        assert len(codes) == 80
        assert sorted(set(positions)) == list(range(64))
        assert positions[-1] == 0


@pytest.mark.parametrize("position", [64, -1, 1.5, True, "8"])
def test_position_code_refuses_garbled(position):
    with pytest.raises((ValueError, TypeError)):
        interp.position_code(position)


def test_step_refuses_direction():
    with pytest.raises(ValueError):
        interp.step_codes(3, 2)


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------


def test_pulse_widths_known():
    waves = measure.read_wrdata(CASES / "interp_pulses.txt", ["out"])
    highs, lows = interp.pulse_widths(waves["time"], waves["out"], 0.6)
    assert highs / NS == pytest.approx([0.8, 0.4, 1.0], abs=1e-9)
    assert lows / NS == pytest.approx([1.2, 0.5], abs=1e-9)


def test_pulse_widths_after_start():
    waves = measure.read_wrdata(CASES / "interp_pulses.txt", ["out"])
    highs, lows = interp.pulse_widths(waves["time"], waves["out"], 0.6, start=2.5 * NS)
    assert highs / NS == pytest.approx([0.4, 1.0], abs=1e-9)
    assert lows / NS == pytest.approx([0.5], abs=1e-9)


def test_shortest_pulse_in_both_orders():
    assert interp.shortest_pulse([5.0, 3.0], [4.0]) == (3.0, "high")
    assert interp.shortest_pulse([3.0, 5.0], [4.0]) == (3.0, "high")
    assert interp.shortest_pulse([5.0], [2.0, 6.0]) == (2.0, "low")
    assert interp.shortest_pulse([5.0], [6.0, 2.0]) == (2.0, "low")


def test_shortest_pulse_from_the_case():
    waves = measure.read_wrdata(CASES / "interp_pulses.txt", ["out"])
    width, kind = interp.shortest_pulse(*interp.pulse_widths(waves["time"], waves["out"], 0.6))
    assert (width / NS, kind) == (pytest.approx(0.4, abs=1e-9), "high")


def test_pulses_refuse_garbled_and_empty():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "interp_pulses_garbled.txt", ["out"])
    with pytest.raises(ValueError):
        interp.shortest_pulse([], [])
    with pytest.raises(ValueError):
        interp.shortest_pulse([1.0, float("nan")], [2.0])


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------


def test_dnl_known_edges():
    steps = interp.dnl(delays_from("interp_dnl_delays.txt"), T600)
    expected = np.zeros(64)
    expected[[19, 20, 21]] = [0.25, 0.5, -0.75]
    expected[[63, 0]] = [0.3, -0.3]
    assert steps == pytest.approx(expected, abs=1e-4)
    assert measure.worst(steps, "magnitude") == pytest.approx(-0.75, abs=1e-4)


def test_dnl_worst_in_both_orders():
    delays = delays_from("interp_dnl_delays.txt")
    forward = interp.dnl(delays, T600)
    mirrored = interp.dnl((900 * PS - delays)[::-1] + 2000 * PS, T600)
    assert measure.worst(forward, "magnitude") == pytest.approx(-0.75, abs=1e-4)
    assert abs(measure.worst(mirrored, "magnitude")) == pytest.approx(0.75, abs=1e-4)


def test_dnl_of_even_steps_is_zero_whatever_the_offset():
    delays = 1.3 * NS + np.arange(64) * T600 / 64
    assert interp.dnl(delays, T600) == pytest.approx(np.zeros(64), abs=1e-9)
    assert interp.dnl(delays % T600, T600) == pytest.approx(np.zeros(64), abs=1e-9)


@pytest.mark.parametrize("name", ["interp_dnl_short.txt", "interp_dnl_nan.txt"])
def test_dnl_refuses_garbled(name):
    with pytest.raises(ValueError):
        interp.dnl(delays_from(name), T600)


def test_dnl_refuses_period():
    with pytest.raises(ValueError):
        interp.dnl(delays_from("interp_dnl_delays.txt"), 0.0)


# ------------------------------------------------------------------------------
# Edge attribution, handshake and edge rate
# ------------------------------------------------------------------------------


def test_attribute_edges_to_the_last_code():
    found = interp.attribute_edges([0.5, 1.5, 1.6, 3.5], [1.0, 2.0, 3.0], [7, 8, 8])
    assert found == {7: [1.5, 1.6], 8: [3.5]}


def test_attribute_edges_refuses_mismatch():
    with pytest.raises(ValueError):
        interp.attribute_edges([1.5], [1.0, 2.0], [7])
    with pytest.raises(ValueError):
        interp.attribute_edges([1.5, 1.2], [1.0], [7])


def test_handshake_known():
    assert interp.handshake_errors([1.0, 3.0, 5.0], [2.0, 4.0, 6.0]) == 0
    # ack before its req
    assert interp.handshake_errors([1.0, 3.0], [0.5, 4.0]) == 1
    # a req issued before the last ack
    assert interp.handshake_errors([1.0, 1.5], [2.0, 4.0]) == 1
    # an ack missing
    assert interp.handshake_errors([1.0, 3.0], [2.0]) == 1


def test_handshake_refuses_garbled():
    with pytest.raises(ValueError):
        interp.handshake_errors([3.0, 1.0], [2.0, 4.0])


def test_edge_time_of_a_known_ramp():
    time = np.linspace(0, 2 * NS, 2001)
    v = np.interp(time, [0, 0.5 * NS, 0.75 * NS, 1.5 * NS, 1.6 * NS, 2 * NS], [0, 0, 1.2, 1.2, 0, 0])
    assert interp.edge_time_20_80(time, v, 1.2, True) == pytest.approx(150 * PS, abs=0.1 * PS)
    assert interp.edge_time_20_80(time, v, 1.2, False) == pytest.approx(60 * PS, abs=0.1 * PS)
    with pytest.raises(ValueError):
        interp.edge_time_20_80(time, np.zeros_like(time), 1.2, True)


def test_edge_at_on_the_straight_line():
    assert interp.edge_at([100 * PS, 300 * PS], [50 * PS, 200 * PS], 200 * PS) == pytest.approx(125 * PS)
    assert interp.edge_at([100 * PS, 300 * PS], [50 * PS, 200 * PS], 400 * PS) == pytest.approx(275 * PS)
    with pytest.raises(ValueError):
        interp.edge_at([300 * PS, 100 * PS], [200 * PS, 50 * PS], 200 * PS)
    with pytest.raises(ValueError):
        interp.edge_at([100 * PS, 300 * PS], [50 * PS, float("nan")], 200 * PS)


# ------------------------------------------------------------------------------
# Tap sources
# ------------------------------------------------------------------------------


def tap_wave(taps, tap, vdd, rise, fall, stop, time):
    """The B-source of one tap, evaluated in Python."""
    knots = np.array(taps.phase(tap, stop))
    angle = np.interp(time, knots[:, 0], knots[:, 1])
    s0 = interp.duty_level(taps.duty)
    slope = math.cos(math.asin(s0)) * 2 * math.pi / taps.period
    gain = np.where(np.cos(angle) > 0, math.log(4) / (slope * rise), math.log(4) / (slope * fall))
    return vdd / 2 * (1 + np.tanh(gain * (np.sin(angle) - s0)))


def test_tap_source_crosses_at_its_edges_with_its_edge_times():
    taps = interp.Taps(T600, 0.48, T600 / 4)
    taps.run(6)
    taps.stop("low", 3, 0.37, 0.0)
    taps.run(4)
    time = np.linspace(0, taps.grid, 400001)
    v = tap_wave(taps, 5, 1.2, 120 * PS, 110 * PS, taps.grid, time)
    rises, falls = taps.tap_times(5)
    measured_rise = measure.edges(time, v, 0.6, True)
    measured_fall = measure.edges(time, v, 0.6, False)
    end = taps.grid - 0.2 * T600
    assert measured_rise == pytest.approx(rises[rises < end], abs=0.5 * PS)
    assert measured_fall == pytest.approx(falls[falls < end], abs=0.5 * PS)
    assert interp.edge_time_20_80(time, v, 1.2, True) == pytest.approx(120 * PS, rel=0.02)
    assert interp.edge_time_20_80(time, v, 1.2, False) == pytest.approx(110 * PS, rel=0.02)
    # taps stopped low stay at the rail
    stopped = (time > taps.events[0][1] + T600) & (time < taps.events[0][2])
    assert v[stopped].max() < 0.01


# ------------------------------------------------------------------------------
# Logic stand-in
# ------------------------------------------------------------------------------


def test_logic_alters_only_the_wires_that_change():
    logic = interp.Logic(interp.position_code(0))
    for code in interp.step_codes(0, 1):
        logic.step(code)
    lines = logic.control(1 * NS, 1.2)
    assert lines[:2] == ["stop when time > 1.000000e-09", "run"]
    blocks, block = [], []
    for line in lines[2:]:
        block.append(line)
        if line == "resume":
            blocks.append(block)
            block = []
    assert len(blocks) == 4 and blocks[3] == ["delete all", "resume"]

    # idle mux takes tap 2, drops tap 8, then leg 0 moves
    wanted = [("even0", "1.2", "1.2", ">"), ("even3", "0", "0", "<"), ("leg0", "1.2", "1.2", ">")]
    for block, (pin, level, req, sense) in zip(blocks, wanted):
        assert sorted(line for line in block if line.startswith("alter")) == [
            f"alter vs_{pin} dc = {level}", f"alter vs_req dc = {req}"]
        assert f"stop when v(ack) {sense} 0.6" in block


# ------------------------------------------------------------------------------
# Mean of delays across the period boundary
# ------------------------------------------------------------------------------


def test_circular_mean_across_the_period():
    # two visits of one position, one read just before a tap 8 edge, one just after
    mean = interp.circular_mean([T600 - 3 * PS, 1 * PS], T600)
    assert (mean + T600 / 2) % T600 - T600 / 2 == pytest.approx(-1 * PS, abs=1e-3 * PS)
    assert interp.circular_mean([500 * PS, 520 * PS], T600) == pytest.approx(510 * PS)
    assert interp.circular_mean([520 * PS, 500 * PS], T600) == pytest.approx(510 * PS)


def test_circular_mean_refuses_garbled():
    with pytest.raises(ValueError):
        interp.circular_mean([], T600)
    with pytest.raises(ValueError):
        interp.circular_mean([1 * PS, float("nan")], T600)
    with pytest.raises(ValueError):
        interp.circular_mean([1 * PS], -T600)


# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------


def test_run_log_judged():
    stopped = "1 : condition met: stop  when v(ack) > 0.6\ndoAnalyses: pause requested\n\nsimulation interrupted\n"
    assert not interp.run_failed(stopped * 3, 0)
    assert interp.run_failed(stopped + "simulation interrupted\n", 0)
    assert interp.run_failed(stopped + "Error: no such vector v(ack)\n", 0)
    assert interp.run_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0)
    assert interp.run_failed(stopped, 1)
