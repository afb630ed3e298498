# ==============================================================================
# test_stop_return.py : stop and return bench measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import stop_return  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
LEVEL = 0.6
HK = 40e-9


def outputs():
    return measure.read_wrdata(CASES / "stop_outputs.txt", ["cmd", "wrs"])


def toggles(name):
    return np.loadtxt(CASES / name, ndmin=1)


# ------------------------------------------------------------------------------
# Output pulses
# ------------------------------------------------------------------------------

def test_pulse_widths_of_a_known_wave():
    waves = outputs()
    widths = stop_return.pulse_widths(waves["time"], waves["cmd"], LEVEL, 0, 5e-9)
    assert widths * 1e9 == pytest.approx([0.5, 0.5, 0.5, 0.3, 0.7, 0.5, 0.5], abs=1e-6)


@pytest.mark.parametrize("start, expected", [(0.0, 20.0), (1.7e-9, 20.0), (1.9e-9, 30.0), (2.1e-9, 50.0)])
def test_shortest_pulse_counts_high_and_low_pulses(start, expected):
    # The 20 % pulse is a low one, so a reading of high pulses alone gives 30 %.
    waves = outputs()
    assert stop_return.shortest_pulse(waves, ("cmd", "wrs"), LEVEL, start, 5e-9, PERIOD) == \
        pytest.approx(expected, abs=1e-3)


def test_shortest_pulse_scales_with_the_period():
    waves = outputs()
    assert stop_return.shortest_pulse(waves, ("cmd",), LEVEL, 0, 5e-9, 2 * PERIOD) == pytest.approx(15.0, abs=1e-3)


def test_too_few_crossings_fail():
    waves = outputs()
    with pytest.raises(ValueError, match="crossings"):
        stop_return.pulse_widths(waves["time"], waves["cmd"], LEVEL, 3.2e-9, 5e-9)


def test_garbled_or_missing_record_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "stop_outputs_garbled.txt", ["cmd", "wrs"])
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(CASES / "stop_outputs_missing.txt", ["cmd", "wrs"])


def test_non_finite_values_fail():
    waves = outputs()
    values = waves["cmd"].copy()
    values[5] = np.nan
    with pytest.raises(ValueError):
        stop_return.pulse_widths(waves["time"], values, LEVEL, 0, 5e-9)


# ------------------------------------------------------------------------------
# vctrl excursion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, expected", [(1e-9, 9e-9, 0.050), (6e-9, 9e-9, 0.010), (2.5e-9, 4e-9, 0.020)])
def test_excursion_of_a_known_record(start, stop, expected):
    record = measure.read_wrdata(CASES / "stop_vctrl.txt", ["vctrl"])
    assert stop_return.excursion(record["time"], record["vctrl"], 0.600, start, stop) == \
        pytest.approx(expected, abs=1e-9)


def test_excursion_needs_samples():
    record = measure.read_wrdata(CASES / "stop_vctrl.txt", ["vctrl"])
    with pytest.raises(ValueError, match="fewer than two"):
        stop_return.excursion(record["time"], record["vctrl"], 0.6, 20e-9, 30e-9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Bench:
    vdd = 1.2
    period = 1.6667e-9

    @staticmethod
    def includes():
        return "* includes"


@pytest.mark.parametrize("held, level", [("high", "1.2"), ("low", "0.0")])
def test_stop_deck_puts_its_sources_in_series_with_the_arm(held, level):
    deck = stop_return.stop_deck(Bench, 0, 3, 0.5, 1e-6, held)
    lines = deck.splitlines()
    assert any(line.startswith("Vref   pulsesrc 0 ") for line in lines)
    assert any(line.startswith("Vpd    pdsrc  pdmid ") for line in lines)
    assert any(line.startswith("Vcph   cphsrc cphmid ") for line in lines)
    assert any(line.startswith("Vpdh   pdmid  0 ") for line in lines)
    assert any(line.startswith("Vcphh  cphmid 0 ") for line in lines)
    assert f"({level} - v(pulsesrc))" in deck
    assert "Rcp_hold cphsrc cp_hold 1k" in deck and "Rref   refsrc ref_in 50" in deck


# ------------------------------------------------------------------------------
# Control logic timing
# ------------------------------------------------------------------------------

# ref_div toggles every 80 ns to 1000 ns and stops. It returns at 1380 and
# 1460 ns in stop_toggles.txt and with wider gaps in stop_toggles_spread.txt.
# The sequencer leaves the hold at 1600 ns (1840 ns spread), reads the held
# line on the next two edges and arms on the third.
@pytest.mark.parametrize("name, returned, shift, latency, hold, rearm", [
    ("stop_toggles.txt",        True,  0.0,    "longest",  1320e-9, 1720e-9),
    ("stop_toggles.txt",        False, 0.0,    "longest",  1320e-9, None),
    ("stop_toggles_spread.txt", True,  0.0,    "longest",  1320e-9, 1960e-9),
    ("stop_toggles.txt",        False, HK / 2, "longest",  1300e-9, None),
    ("stop_toggles.txt",        True,  0.0,    "shortest", 1280e-9, 1720e-9),
], ids=["worst_grid", "hold_before_return", "spread_return_needs_third", "toggle_after_edge", "shortest_grid"])
def test_hold_and_rearm(name, returned, shift, latency, hold, rearm):
    times = toggles(name)
    if not returned:
        times = times[times <= 1000e-9]
    grid = stop_return.first_edge(1000e-9, latency) - shift
    held, rearmed = stop_return.monitor_controls(times, grid, 40)
    assert held == pytest.approx(hold, abs=2e-12)
    if rearm is None:
        assert rearmed is None
    else:
        assert rearmed == pytest.approx(rearm, abs=2e-12)


@pytest.mark.parametrize("reads, rearm", [(1, 1680e-9), (2, 1720e-9), (3, 1760e-9)])
def test_rearm_follows_the_read_count(reads, rearm):
    held, rearmed = stop_return.monitor_controls(toggles("stop_toggles.txt"),
                                                 stop_return.first_edge(1000e-9), 40, read=reads)
    assert held == pytest.approx(1320e-9, abs=2e-12)
    assert rearmed == pytest.approx(rearm, abs=2e-12)


def test_no_toggles_fail():
    with pytest.raises(ValueError):
        stop_return.monitor_controls([], 0.0, 10)
    with pytest.raises(ValueError):
        stop_return.monitor_controls([1e-9, np.nan], 0.0, 10)


def test_unknown_latency_fails():
    with pytest.raises(ValueError):
        stop_return.first_edge(1000e-9, "nokit")
