# ==============================================================================
# test_pairing.py : detector first-pair decision and re-arm charge
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pairing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# The pairing_*.txt records: 600 MHz, 1.2 V, tap 8 at 1.6 T, tap 0 from
# 0.5 ns, trapezoids of 60 ps, enable at 0.5 ns + 1.3 T. Up pulses start
# 120 ps after tap 0 edges 2 to 7; down pulses 120 ps after the tap 8 edge
# that tap 0 edge m - 1 launched (right), m - 2 (tap8_earlier) or m
# (tap8_later). In late_set the first down pulse starts 0.35 T later still,
# and missing_down has no down pulses.
PERIOD = 1e-6 / 600
VDD = 1.2
DELAY = 1.6 * PERIOD
ENABLE = 0.5e-9 + 1.3 * PERIOD
LATENCY = 120e-12


def offsets(name, count=pairing.PAIRS):
    waves = pairing.read(CASES / f"pairing_{name}.txt")
    return pairing.waveform_offsets(waves, PERIOD, DELAY, VDD, ENABLE, count)


# ------------------------------------------------------------------------------
# Decision from waveforms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [("right", 0), ("tap8_earlier", 1), ("tap8_later", -1)])
def test_waveform_pairing(name, expected):
    assert offsets(name) == [expected] * pairing.PAIRS


def test_late_set_is_not_a_clean_pair():
    assert offsets("late_set") == [None, 0, 0, 0]


def test_missing_down_pulses_fail():
    with pytest.raises(ValueError):
        offsets("missing_down")


@pytest.mark.parametrize("name", ["truncated", "nan", "absent"])
def test_garbled_record_stops_the_bench(name):
    with pytest.raises(SystemExit):
        pairing.read(CASES / f"pairing_{name}.txt")


# ------------------------------------------------------------------------------
# Decision from edge lists
# ------------------------------------------------------------------------------

def edges(offset, count=6, delay=DELAY):
    """Tap 0 and tap 8 edges, and pulse starts for pairs tap0(m) against the tap 8
    edge launched by tap0(m - 1 - offset)."""
    ref = 1e-9 + PERIOD * np.arange(10)
    fb = 1e-9 + PERIOD * np.arange(-3, 10) + delay
    fb = fb[fb > 0]
    up = ref[3:3 + count] + LATENCY
    down = ref[3:3 + count] - PERIOD * (1 + offset) + delay + LATENCY
    return ref, fb, up, down


@pytest.mark.parametrize("offset", [0, 1, -1])
@pytest.mark.parametrize("delay_t", [0.7, 1.0, 1.3])
def test_edge_list_pairing(offset, delay_t):
    ref, fb, up, down = edges(offset, delay=delay_t * PERIOD)
    assert pairing.pair_offsets(ref, fb, up, down, PERIOD, delay_t * PERIOD, 4) == [offset] * 4


def test_edge_list_pairing_that_slips_after_the_first_pair():
    # the up latch misses tap0(4) after the first pair, so up runs one edge ahead from then on
    ref, fb, up, down = edges(0)
    up = np.concatenate([up[:1], up[2:]])
    assert pairing.pair_offsets(ref, fb, up, down, PERIOD, DELAY, 4) == [0, 1, 1, 1]


def test_too_few_pairs_fail():
    ref, fb, up, down = edges(0, count=3)
    with pytest.raises(ValueError):
        pairing.pair_offsets(ref, fb, up, down, PERIOD, DELAY, 4)


def test_pulse_without_an_edge_fails():
    ref, fb, up, down = edges(0)
    with pytest.raises(ValueError):
        pairing.pair_offsets(ref[4:], fb, up, down, PERIOD, DELAY, 4)


def test_tap8_edge_off_the_tap0_grid_fails():
    ref, fb, up, down = edges(0)
    with pytest.raises(ValueError):
        pairing.pair_offsets(ref, fb + 0.4 * PERIOD, up, down + 0.4 * PERIOD, PERIOD, DELAY, 4)


@pytest.mark.parametrize("garble", ["nan", "order", "period", "count"])
def test_garbled_edge_lists_fail(garble):
    ref, fb, up, down = edges(0)
    period, count = PERIOD, 4
    if garble == "nan":
        up = up.copy()
        up[1] = np.nan
    elif garble == "order":
        down = down[::-1]
    elif garble == "period":
        period = 0.0
    else:
        count = 0
    with pytest.raises(ValueError):
        pairing.pair_offsets(ref, fb, up, down, period, DELAY, count)


# ------------------------------------------------------------------------------
# Re-arm charge
# ------------------------------------------------------------------------------

def charge_waves(amounts, cycles=6):
    """Up and down pulses every period from 1 ns, with a current of amount / 100 ps
    for 100 ps at the start of each pair, on a 1 ps grid."""
    time = np.arange(0, 1e-9 + (cycles + 1) * PERIOD, 1e-12)
    starts = 1e-9 + PERIOD * np.arange(cycles)
    up = np.zeros_like(time)
    current = np.full_like(time, 2e-9)
    for start, amount in zip(starts, amounts):
        # 100 samples 1 ps apart hold the current for 100 ps under the trapezoid rule
        inside = (time > start - 0.5e-12) & (time < start + 99.5e-12)
        up[inside] = VDD
        current[inside] += amount / 100e-12
    return {"time": time, "up": up, "upb": VDD - up, "dn": up.copy(), "dnb": VDD - up, "current": current}


def test_pair_charges_take_each_pair_less_the_idle_current():
    amounts = [1.3e-15, 1.25e-15, 1.2e-15, -0.5e-15]
    found = pairing.pair_charges(charge_waves(amounts), PERIOD, 0.5e-9, 2e-9, 4)
    assert found == pytest.approx(amounts, abs=0.01e-15)


def test_pair_charges_refuse_too_few_pairs():
    with pytest.raises(ValueError):
        pairing.pair_charges(charge_waves([1e-15] * 3, cycles=3), PERIOD, 0.5e-9, 0.0, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_charge_keeps_sign_in_either_order(order):
    firsts = [1.3e-15, -0.6e-15][::order]
    following = [-1.5e-15, 0.4e-15][::order]
    assert pairing.worst_charges(firsts, following) == pytest.approx((1.3, -1.5))


def test_worst_charge_refuses_missing_runs():
    with pytest.raises(ValueError):
        pairing.worst_charges([], [1e-15])
    with pytest.raises(ValueError):
        pairing.worst_charges([np.nan, 1e-15], [1e-15, 1e-15])


# ------------------------------------------------------------------------------
# Range by bisection
# ------------------------------------------------------------------------------

def test_range_ends_within_one_bisection_step(monkeypatch):
    monkeypatch.setattr(pairing, "pairs_right", lambda run, delay_t: 0.634 <= delay_t <= 1.571)
    low, high = pairing.pairing_range(None)
    assert 0.634 <= low < 0.634 + 0.7 / 2 ** pairing.BISECTIONS
    assert 1.571 - 0.8 / 2 ** pairing.BISECTIONS < high <= 1.571


def test_range_reaches_a_sweep_end_that_pairs_right(monkeypatch):
    monkeypatch.setattr(pairing, "pairs_right", lambda run, delay_t: delay_t <= 1.42)
    low, high = pairing.pairing_range(None)
    assert low == pytest.approx(pairing.SWEEP_LOW + 0.7 / 2 ** pairing.BISECTIONS)
    assert 1.42 - 0.8 / 2 ** pairing.BISECTIONS < high <= 1.42


def test_range_without_one_period_is_empty(monkeypatch):
    monkeypatch.setattr(pairing, "pairs_right", lambda run, delay_t: delay_t < 0.9)
    assert pairing.pairing_range(None) == (1.0, 1.0)


# ------------------------------------------------------------------------------
# Tap edges
# ------------------------------------------------------------------------------

def test_tap_edges_follow_the_stage_delay_and_hold_at_the_fastest():
    rise, fall = pairing.tap_edges(8 * 208e-12)
    assert rise * pairing.RAMP_SHARE == pytest.approx(0.58 * 208e-12 - 8e-12)
    assert fall * pairing.RAMP_SHARE == pytest.approx(0.875 * 208e-12 - 52e-12)
    assert pairing.tap_edges(8 * 60e-12) == pytest.approx((50e-12 / 0.6, 50e-12 / 0.6))
