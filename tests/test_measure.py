# ==============================================================================
# test_measure.py : known-answer tests for the waveform measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
MA = 1e-3


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------


def write_wrdata(path, time, signals):
    """Write signals on one time base as ngspice wrdata does: time-value pairs, no header."""
    with open(path, "w") as stream:
        for row, t in enumerate(time):
            stream.write("".join(f" {t:.15e}  {signal[row]:.15e} " for signal in signals) + "\n")


def clock(time, rising, period, ramp, vdd):
    """Trapezoid clock with 50 % duty whose rising ramps are centred on the given times."""
    corners_t = [time[0]]
    corners_v = [0.0]
    for edge in rising:
        for centre, low, high in ((edge, 0.0, vdd), (edge + period / 2, vdd, 0.0)):
            corners_t += [centre - ramp / 2, centre + ramp / 2]
            corners_v += [low, high]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def uneven_time(stop, shortest, longest, seed):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------


def test_read_wrdata_values(tmp_path):
    time = np.array([0.0, 10 * PS, 25 * PS, 27 * PS])
    tap0 = np.array([0.0, 0.3, 0.9, 1.2])
    tap8 = np.array([1.2, 1.1, 0.2, 0.0])
    current = np.array([-1 * MA, -2 * MA, -3 * MA, -4 * MA])
    path = tmp_path / "loop.txt"
    write_wrdata(path, time, [tap0, tap8, current])

    data = measure.read_wrdata(path, ["tap0", "tap8", "idd"])
    assert sorted(data) == ["idd", "tap0", "tap8", "time"]
    assert np.array_equal(data["time"], time)
    assert np.array_equal(data["tap0"], tap0)
    assert np.array_equal(data["tap8"], tap8)
    assert np.array_equal(data["idd"], current)


def test_read_wrdata_wrong_name_count(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, [0.0, 1 * PS], [[0.0, 1.0], [1.0, 0.0]])
    with pytest.raises(ValueError, match="4 columns, expected 6"):
        measure.read_wrdata(path, ["tap0", "tap8", "vctrl"])
    with pytest.raises(ValueError, match="4 columns, expected 2"):
        measure.read_wrdata(path, ["tap0"])
    with pytest.raises(ValueError, match="distinct"):
        measure.read_wrdata(path, ["tap0", "tap0"])


def test_read_wrdata_missing_and_empty(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["tap0", "tap8"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError, match="0 data rows"):
        measure.read_wrdata(empty, ["tap0", "tap8"])


@pytest.mark.parametrize("case, message", [
    ("measure_odd_columns.txt", "3 columns, expected 4"),
    ("measure_truncated.txt", "line 3: 2 columns"),
    ("measure_nan.txt", "row 2 holds a value that is not finite"),
    ("measure_time_backwards.txt", "does not increase at data row 3"),
    ("measure_time_mismatch.txt", "time column of tap8 differs"),
    ("measure_header.txt", "line 1: not a number"),
    ("measure_text.txt", "line 1: 5 columns"),
    ("measure_one_row.txt", "1 data rows"),
])
def test_read_wrdata_garbled(case, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / case, ["tap0", "tap8"])


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------


def test_edges_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    rising = measure.edges(time, v, 0.3)
    falling = measure.edges(time, v, 0.3, rising=False)
    assert rising == pytest.approx(np.array([0.25, 2.25]) * NS, abs=1e-6 * PS)
    assert falling == pytest.approx(np.array([1.75, 3.75]) * NS, abs=1e-6 * PS)
    assert measure.edges(time, v, 0.9) == pytest.approx(np.array([0.75, 2.75]) * NS, abs=1e-6 * PS)


def test_edges_uneven_steps_and_sample_on_level():
    time = np.array([0.0, 0.1, 1.0, 1.5, 4.0]) * NS
    v = np.array([0.0, 0.12, 1.2, 0.6, 0.0])
    assert measure.edges(time, v, 0.6) == pytest.approx([0.5 * NS], abs=1e-6 * PS)
    assert measure.edges(time, v, 0.6, rising=False) == pytest.approx([1.5 * NS], abs=1e-6 * PS)


def test_edges_sine():
    period = 2 * NS
    time = np.linspace(0.0, 5 * period, 4001) + 0.1 * NS
    v = 0.6 - 0.6 * np.sin(2 * np.pi * time / period)
    rising = measure.edges(time, v, 0.6)
    falling = measure.edges(time, v, 0.6, rising=False)
    assert rising == pytest.approx(np.arange(1, 6) * period - period / 2, abs=1e-3 * PS)
    assert falling == pytest.approx(np.arange(1, 6) * period, abs=1e-3 * PS)


def test_edges_bad_input():
    with pytest.raises(ValueError, match="4 samples, signal has 3"):
        measure.edges([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError, match="not finite"):
        measure.edges([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------


def test_phase_errors_sign_and_pairing():
    period = 2 * NS
    ref = 0.5 * NS + np.arange(6) * period
    offsets = np.array([300, 40, -20, 10, -5, 0]) * PS
    fb = np.append(ref + offsets, ref[-1] + 0.7 * period)

    times, errors = measure.phase_errors(ref, fb, period)
    assert times == pytest.approx(fb[1:6], abs=1e-6 * PS)
    assert errors == pytest.approx(offsets[1:], abs=1e-6 * PS)


def test_phase_errors_bad_input():
    period = 2 * NS
    ref = np.arange(5) * period
    with pytest.raises(ValueError, match="1 reference edges"):
        measure.phase_errors(ref[:1], ref[:1] + 10 * PS, period)
    with pytest.raises(ValueError, match="0 feedback edges pair"):
        measure.phase_errors(ref, [], period)
    with pytest.raises(ValueError, match="1 feedback edges pair"):
        measure.phase_errors(ref, ref[:2] + 10 * PS, period)
    with pytest.raises(ValueError, match="not one period"):
        measure.phase_errors(ref, ref + 10 * PS, period / 2)
    with pytest.raises(ValueError, match="two feedback edges pair"):
        measure.phase_errors(ref, [ref[2] - 10 * PS, ref[2] + 10 * PS], period)
    with pytest.raises(ValueError, match="not finite"):
        measure.phase_errors(ref, [np.nan], period)


# ------------------------------------------------------------------------------
# settling_time and static_error
# ------------------------------------------------------------------------------


def test_settling_time_decay():
    cycle = np.arange(100)
    times = 1 * NS + cycle * 2 * NS
    errors = 100 * PS * 0.8 ** cycle + 3 * PS
    assert measure.settling_time(times, errors, 5 * PS, 20) == pytest.approx(29 * NS, abs=1e-6 * PS)
    assert measure.settling_time(times, errors, 10 * PS, 20) == pytest.approx(23 * NS, abs=1e-6 * PS)
    assert measure.settling_time(times, errors, 5 * PS, 20, start=1 * NS) == pytest.approx(28 * NS, abs=1e-6 * PS)


def test_settling_time_ringing():
    cycle = np.arange(60)
    times = cycle * 2 * NS
    errors = -100 * PS * (-0.7) ** cycle
    assert measure.settling_time(times, errors, 5 * PS, 20) == pytest.approx(18 * NS, abs=1e-6 * PS)


def test_settling_time_ignores_errors_before_start():
    times = np.arange(40) * 2 * NS
    errors = np.zeros(40)
    errors[3] = 50 * PS
    assert measure.settling_time(times, errors, 5 * PS, 10) == pytest.approx(8 * NS, abs=1e-6 * PS)
    assert measure.settling_time(times, errors, 5 * PS, 10, start=7 * NS) == pytest.approx(1 * NS, abs=1e-6 * PS)


def test_settling_time_failures():
    times = np.arange(40) * 2 * NS
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(times, 20 * PS * (-1.0) ** np.arange(40), 5 * PS, 10)
    with pytest.raises(ValueError, match="run too short: 40 errors after start"):
        measure.settling_time(times, np.zeros(40), 5 * PS, 50)
    with pytest.raises(ValueError, match="run too short: 10 errors after settling"):
        measure.settling_time(times[:21], 100 * PS * 0.8 ** np.arange(21), 5 * PS, 12)
    with pytest.raises(ValueError, match="40 error times for 39 errors"):
        measure.settling_time(times, np.zeros(39), 5 * PS, 10)
    with pytest.raises(ValueError, match="band must be positive"):
        measure.settling_time(times, np.zeros(40), -5 * PS, 10)


def test_static_error():
    errors = np.array([50, 40, -6, -8]) * PS
    assert measure.static_error(errors, 2) == pytest.approx(7 * PS, abs=1e-6 * PS)
    assert measure.static_error(errors, 4) == pytest.approx(19 * PS, abs=1e-6 * PS)
    assert measure.static_error(-errors, 2) == pytest.approx(7 * PS, abs=1e-6 * PS)
    with pytest.raises(ValueError, match="fewer than the 5"):
        measure.static_error(errors, 5)
    with pytest.raises(ValueError, match="not finite"):
        measure.static_error([1 * PS, np.nan], 1)


# ------------------------------------------------------------------------------
# average_power
# ------------------------------------------------------------------------------


def burst_current():
    """-1 mA with a -11 mA burst on dense steps: 14.9 pC drawn in 10 ns."""
    corners_t = np.array([0.0, 4.0, 4.01, 4.49, 4.5, 10.0]) * NS
    corners_i = np.array([-1, -1, -11, -11, -1, -1]) * MA
    time = np.unique(np.concatenate((np.arange(0, 11) * NS, np.linspace(4.0, 4.5, 51) * NS)))
    return time, np.interp(time, corners_t, corners_i)


def test_average_power_uneven_steps():
    time, current = burst_current()
    full = measure.average_power(time, current, 1.2, 0.0, 10 * NS, delivering_sign=-1)
    assert full == pytest.approx(1.2 * 1.49 * MA, rel=1e-9)
    window = measure.average_power(time, current, 1.2, 0.5 * NS, 9.5 * NS, delivering_sign=-1)
    assert window == pytest.approx(1.2 * 13.9 / 9 * MA, rel=1e-9)
    quiet = measure.average_power(time, current, 1.2, 5.5 * NS, 9.5 * NS, delivering_sign=-1)
    assert quiet == pytest.approx(1.2 * MA, rel=1e-9)


def test_average_power_sign_convention():
    # i(vdd) of the supply source is negative while it delivers, a sense source's positive
    time, current = burst_current()
    source = measure.average_power(time, current, 1.2, 0.0, 10 * NS, delivering_sign=-1)
    sense = measure.average_power(time, -current, 1.2, 0.0, 10 * NS, delivering_sign=1)
    wrong = measure.average_power(time, current, 1.2, 0.0, 10 * NS, delivering_sign=1)
    assert source > 0
    assert sense == pytest.approx(source, rel=1e-12)
    assert wrong == pytest.approx(-source, rel=1e-12)


def test_average_power_supply_waveform():
    time, current = burst_current()
    vdd = np.full(time.size, 1.14)
    assert measure.average_power(time, current, vdd, 0.0, 10 * NS, delivering_sign=-1) == pytest.approx(
        1.14 * 1.49 * MA, rel=1e-9)


def test_average_power_bad_input():
    time, current = burst_current()
    with pytest.raises(ValueError, match="not inside the run"):
        measure.average_power(time, current, 1.2, 0.0, 11 * NS, delivering_sign=-1)
    with pytest.raises(ValueError, match="not inside the run"):
        measure.average_power(time, current, 1.2, 5 * NS, 5 * NS, delivering_sign=-1)
    with pytest.raises(ValueError, match="delivering_sign"):
        measure.average_power(time, current, 1.2, 0.0, 10 * NS, delivering_sign=0)
    with pytest.raises(ValueError, match="vdd must be positive"):
        measure.average_power(time, current, -1.2, 0.0, 10 * NS, delivering_sign=-1)
    with pytest.raises(ValueError, match="samples, current has"):
        measure.average_power(time, current[:-1], 1.2, 0.0, 10 * NS, delivering_sign=-1)
    with pytest.raises(TypeError):
        measure.average_power(time, current, 1.2, 0.0, 10 * NS)


# ------------------------------------------------------------------------------
# worst
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0]])
def test_worst_magnitude_keeps_sign(values):
    assert measure.worst(values, "magnitude") == -7.0


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_worst_max_and_min(values):
    assert measure.worst(values, "max") == 4.0
    assert measure.worst(values, "min") == 1.0


def test_worst_bad_input():
    with pytest.raises(ValueError, match="kind must be one of"):
        measure.worst([1.0], "mean")
    with pytest.raises(ValueError, match="no values"):
        measure.worst([], "max")
    with pytest.raises(ValueError, match="not finite"):
        measure.worst([1.0, np.nan], "max")


# ------------------------------------------------------------------------------
# Whole chain on a wrdata file
# ------------------------------------------------------------------------------


def test_loop_chain(tmp_path):
    period, ramp, vdd = 2 * NS, 100 * PS, 1.2
    cycles = 40
    ref = 0.3 * NS + np.arange(cycles) * period
    offsets = 200 * PS * 0.7 ** np.arange(cycles) + 4 * PS
    time = uneven_time(cycles * period + 0.5 * NS, 2 * PS, 9 * PS, seed=7)
    tap0 = clock(time, ref, period, ramp, vdd)
    tap8 = clock(time, ref + offsets, period, ramp, vdd)
    vctrl = 0.6 + 0.1 * 0.7 ** (time / period)
    current = -(1 * MA + 0.5 * MA * np.sin(2 * np.pi * time / period))

    path = tmp_path / "loop.txt"
    write_wrdata(path, time, [tap0, tap8, vctrl, current])
    data = measure.read_wrdata(path, ["tap0", "tap8", "vctrl", "idd"])

    ref_edges = measure.edges(data["time"], data["tap0"], vdd / 2)
    fb_edges = measure.edges(data["time"], data["tap8"], vdd / 2)
    assert ref_edges == pytest.approx(ref, abs=1e-6 * PS)
    assert measure.edges(data["time"], data["tap0"], vdd / 2, rising=False) == pytest.approx(
        ref + period / 2, abs=1e-6 * PS)

    times, errors = measure.phase_errors(ref_edges, fb_edges, period)
    assert errors == pytest.approx(offsets[1:], abs=1e-6 * PS)

    # 200 ps * 0.7^k falls below 5 ps at k = 11
    assert measure.settling_time(times, errors, 5 * PS, 20) == pytest.approx(ref[11] + offsets[11], abs=1e-6 * PS)
    assert measure.static_error(errors, 20) == pytest.approx(offsets[-20:].mean(), abs=1e-6 * PS)

    stop = ref[0] + 30 * period
    power = measure.average_power(data["time"], data["idd"], vdd, ref[0], stop, delivering_sign=-1)
    assert power == pytest.approx(1.2 * MA, rel=1e-4)


def test_read_wrdata_repeated_time_keeps_later_row():
    waves = measure.read_wrdata(CASES / "measure_time_repeated.txt", ["tap0", "tap8"])
    assert list(waves["time"]) == pytest.approx([0.0, 1e-11])
    assert waves["tap0"][1] == pytest.approx(0.2)
    assert waves["tap8"][1] == pytest.approx(1.0)
