# ==============================================================================
# test_interp_hang.py : known-answer tests for the power-up and idle-move runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import interp  # noqa: E402
import interp_hang  # noqa: E402

NS = 1e-9
T = 1 / 600e6


# ------------------------------------------------------------------------------
# Acknowledge count
# ------------------------------------------------------------------------------


def test_every_step_answered_in_time():
    req = np.array([1, 2, 3, 4]) * 5 * T
    ack = req + 1.2 * T
    assert interp_hang.unacknowledged(req, ack, T) == 0


def test_late_ack_counts_once_and_later_steps_still_count():
    req = np.array([1, 2, 3]) * 10 * T
    ack = np.array([req[0] + 3.5 * T, req[1] + 0.5 * T, req[2] + 2.9 * T])
    assert interp_hang.unacknowledged(req, ack, T) == 1


def test_period_sets_the_limit():
    # 2.5 periods of 600 MHz are 5 periods of 1200 MHz
    req = np.array([10 * T])
    ack = req + 2.5 * T
    assert interp_hang.unacknowledged(req, ack, T) == 0
    assert interp_hang.unacknowledged(req, ack, T / 2) == 1


def test_ack_before_its_step_or_after_the_next_does_not_answer():
    req = np.array([10 * T, 12 * T])
    assert interp_hang.unacknowledged(req, np.array([9 * T]), T) == 2
    # an ack after the next step answers that step, and the first stays open
    assert interp_hang.unacknowledged(req, np.array([12.5 * T]), T) == 1
    assert interp_hang.unacknowledged(req, np.array([11 * T, 12.5 * T]), T) == 0


def test_hung_interpolator_misses_every_later_step():
    req = np.arange(1, 11) * 4 * T
    ack = req[:3] + T
    assert interp_hang.unacknowledged(req, ack, T) == 7


@pytest.mark.parametrize("req, ack, period", [
    ([2 * NS, 1 * NS], [3 * NS], T),
    ([1 * NS, np.nan], [3 * NS], T),
    ([1 * NS], [[3 * NS]], T),
    ([1 * NS], [3 * NS], 0.0),
    ([1 * NS], [3 * NS], float("nan")),
])
def test_garbled_input_fails(req, ack, period):
    with pytest.raises(ValueError):
        interp_hang.unacknowledged(req, ack, period)


# ------------------------------------------------------------------------------
# Instants
# ------------------------------------------------------------------------------


def test_largest_gap_known():
    assert interp_hang.largest_gap([0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)
    assert interp_hang.largest_gap([0.75, 0.5, 0.25, 0.0]) == pytest.approx(0.25)
    assert interp_hang.largest_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert interp_hang.largest_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert interp_hang.largest_gap([0.3]) == pytest.approx(1.0)


@pytest.mark.parametrize("phases", [[], [0.1, float("nan")]])
def test_largest_gap_refuses_garbled(phases):
    with pytest.raises(ValueError):
        interp_hang.largest_gap(phases)


def test_plan_gives_each_kind_every_instant():
    kinds = 4
    phases = np.array(interp_hang.idle_plan(kinds))
    assert phases.size == kinds * interp_hang.INSTANTS
    assert np.all(np.diff(phases) > 0) and phases.max() < 1
    for kind in range(kinds):
        own = phases[kind::kinds]
        assert own.size == interp_hang.INSTANTS
        assert interp_hang.largest_gap(own) == pytest.approx(1 / interp_hang.INSTANTS)


# ------------------------------------------------------------------------------
# Idle-mux codes
# ------------------------------------------------------------------------------


def test_idle_walk_changes_one_select_wire_a_step_and_returns():
    start = interp.position_code(interp_hang.START_POSITION)
    codes = [start] + interp_hang.idle_codes()
    assert codes[-1] == start
    for before, after in zip(codes, codes[1:]):
        assert before[2] == after[2]
        assert sum(bin(a ^ b).count("1") for a, b in zip(before[:2], after[:2])) == 1
        assert after[0] and after[1]
    # position 8 has the idle odd mux on tap 1; the walk takes it to tap 3 and back
    assert {code[1] for code in codes} == {0b0001, 0b0011, 0b0010}


# ------------------------------------------------------------------------------
# Edges after an instant
# ------------------------------------------------------------------------------


def test_rising_after_counts_only_later_rises():
    t = np.linspace(0, 10 * NS, 1001)
    v = 0.6 * (1 + np.sign(np.sin(2 * np.pi * t / (2 * NS) - 0.1)))
    rises = interp_hang.rising_after(t, v, 0.6, 5 * NS)
    assert rises.size == 2
    assert np.all(rises > 5 * NS)


# ------------------------------------------------------------------------------
# Power-up from latches held at 1
# ------------------------------------------------------------------------------


def test_latches_follow_the_pin_order():
    assert [name.rsplit("_", 1)[0] for name in interp_hang.LATCHES] == interp.OUTPUTS[:16]


def test_held_start_sets_every_latch_at_one_and_the_gate_flop_closed():
    nodes = dict(item.split("=") for item in interp.initial_nodes(interp_hang.HELD_CODE, 0, 1.2).split())
    for out in interp_hang.LATCHES:
        stem = out.rsplit("_", 1)[0]
        assert float(nodes[f"v(xinterp.{out})"]) == 1.2
        assert float(nodes[f"v(xinterp.{stem}_s)"]) == 0.0
        assert float(nodes[f"v(xinterp.{stem}_m)"]) == 1.2
    assert float(nodes["v(xinterp.gate)"]) == 0.0
    assert float(nodes["v(xinterp.master)"]) == 1.2
    assert float(nodes["v(xinterp.masterb)"]) == 0.0


def _held_waves(settle_ns):
    """A pulse from 10 to 10.2 ns; even2 falls from 1.2 V over settle_ns from 10.1 ns."""
    t = np.linspace(0, 12 * NS, 12001)
    waves = {"pulse": np.where((t > 10 * NS) & (t < 10.2 * NS), 1.2, 0.0)}
    code = interp.pin_levels(interp.position_code(0), 0, 0)
    for out, bit in zip(interp_hang.LATCHES, code):
        waves[out] = np.full(t.size, 1.2 * bit)
    fall = np.clip((t - 10.1 * NS) / (settle_ns * NS), 0, 1)
    waves["even2_q"] = 1.2 * (1 - fall)
    return t, waves, code


def test_latch_written_within_its_pulse_is_settled():
    t, waves, code = _held_waves(0.1)
    at, unsettled = interp_hang.unsettled_latches(t, waves, code, 1.2, 5 * NS)
    assert at == pytest.approx(10 * NS, abs=2e-12)
    assert unsettled == []


def test_latch_still_resolving_after_its_pulse_is_unsettled():
    t, waves, code = _held_waves(0.5)
    assert interp_hang.unsettled_latches(t, waves, code, 1.2, 5 * NS)[1] == ["even2_q"]


def test_no_pulse_after_start_fails():
    t, waves, code = _held_waves(0.1)
    with pytest.raises(ValueError):
        interp_hang.unsettled_latches(t, waves, code, 1.2, 11 * NS)
