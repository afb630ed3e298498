# ==============================================================================
# measure.py : waveform measurements for the loop bench
# ==============================================================================
"""Edges, phase error, settling and supply power from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------


def _series(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


def _increasing(values, label):
    array = _series(values, label)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{label} is not strictly increasing")
    return array


def _count(value, label):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{label} must be a whole number of at least 1, not {value}")
    return int(value)


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive and finite, not {value}")
    return value


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------


def read_wrdata(path, names):
    """Read an ASCII wrdata file of time-value column pairs, one pair per name."""
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct, not empty and not 'time': {names}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    columns = 2 * len(names)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(
                    f"{path} line {number}: {len(fields)} columns, expected {columns} "
                    f"for {len(names)} signals")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path} line {number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
        raise ValueError(f"{path}: data row {row + 1} holds a value that is not finite")

    # ngspice writes a breakpoint's time twice, so the earlier of two rows at
    # one time is dropped. Time that runs backwards is still refused.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        row = np.flatnonzero(steps < 0)[0]
        raise ValueError(f"{path}: time does not increase at data row {row + 2}")
    table = table[np.append(steps > 0, True)]
    if len(table) < 2:
        raise ValueError(f"{path}: {len(table)} distinct time points, at least 2 are needed")
    time = table[:, 0]
    for index, name in enumerate(names[1:], 1):
        if not np.array_equal(table[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {name} differs from the first")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


# ------------------------------------------------------------------------------
# Edges and phase error
# ------------------------------------------------------------------------------


def edges(time, v, level, rising=True):
    """Times where v crosses level, interpolated linearly between samples."""
    time = _increasing(time, "time")
    v = _series(v, "signal")
    if time.size != v.size:
        raise ValueError(f"time has {time.size} samples, signal has {v.size}")
    level = float(level)

    below = v < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period, minimum=2):
    """Error of each feedback edge against the nearest reference edge.

    The error is t_fb - t_ref, so a late feedback edge (line too slow) is positive.
    Feedback edges paired with the first reference edge are dropped, because the
    edge that launched them is not in the record, and so are feedback edges more
    than half a period from every reference edge.
    """
    ref = _increasing(ref_edges, "reference edges")
    fb = _increasing(fb_edges, "feedback edges")
    period = _positive(period, "period")
    minimum = _count(minimum, "minimum")
    if ref.size < 2:
        raise ValueError(f"{ref.size} reference edges, at least 2 are needed")

    # Period check
    spacing = float(np.median(np.diff(ref)))
    if abs(spacing - period) > 0.1 * period:
        raise ValueError(
            f"reference edges are {spacing * 1e12:.1f} ps apart, "
            f"not one period of {period * 1e12:.1f} ps")

    # Nearest reference edge
    after = np.clip(np.searchsorted(ref, fb), 0, ref.size - 1)
    before = np.clip(after - 1, 0, ref.size - 1)
    nearest = np.where(np.abs(fb - ref[before]) <= np.abs(ref[after] - fb), before, after)
    errors = fb - ref[nearest]

    keep = (nearest >= 1) & (np.abs(errors) <= 0.5 * period)
    paired = nearest[keep]
    if np.unique(paired).size != paired.size:
        repeat = ref[paired[np.flatnonzero(np.diff(paired) == 0)[0]]]
        raise ValueError(f"two feedback edges pair with the reference edge at {repeat * 1e9:.3f} ns")
    if paired.size < minimum:
        raise ValueError(
            f"{paired.size} feedback edges pair with a reference edge, "
            f"at least {minimum} are needed")
    return fb[keep], errors[keep]


# ------------------------------------------------------------------------------
# Settling and static error
# ------------------------------------------------------------------------------


def settling_time(times, errors, band, final_count, start=0.0):
    """Time from start to the first error after which every error stays in band.

    The final value is the mean of the last final_count errors, and the settled
    stretch must hold at least final_count errors so that the final value is
    taken from settled data. Errors before start are ignored.
    """
    times = _increasing(times, "error times")
    errors = _series(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} error times for {errors.size} errors")
    band = _positive(band, "band")
    final_count = _count(final_count, "final_count")
    start = float(start)

    late = times >= start
    times, errors = times[late], errors[late]
    if errors.size < final_count:
        raise ValueError(
            f"run too short: {errors.size} errors after start, "
            f"fewer than the {final_count} for the final value")

    final = errors[-final_count:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > band)
    first = outside[-1] + 1 if outside.size else 0
    if first == errors.size:
        raise ValueError(
            f"never settles: the last error is {(errors[-1] - final) * 1e12:.2f} ps "
            f"from the final value, outside +-{band * 1e12:.2f} ps")
    if errors.size - first < final_count:
        raise ValueError(
            f"run too short: {errors.size - first} errors after settling, "
            f"fewer than the {final_count} for the final value")
    return times[first] - start


def static_error(errors, count):
    """Magnitude of the mean of the last count errors."""
    errors = _series(errors, "errors")
    count = _count(count, "count")
    if errors.size < count:
        raise ValueError(f"{errors.size} errors, fewer than the {count} to average")
    return abs(errors[-count:].mean())


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------


def average_power(time, current, vdd, start, stop, *, delivering_sign):
    """Mean supply power over [start, stop] by trapezoidal integration.

    delivering_sign is the sign the current has while the supply delivers power.
    ngspice reports i(V) as the current into the + terminal of source V, so it
    is -1 for the supply source itself and +1 for a 0 V sense source whose +
    terminal faces the supply. Delivered power is then positive.
    """
    time = _increasing(time, "time")
    current = _series(current, "current")
    if time.size != current.size:
        raise ValueError(f"time has {time.size} samples, current has {current.size}")
    if delivering_sign not in (1, -1):
        raise ValueError(f"delivering_sign must be +1 or -1, not {delivering_sign}")
    vdd = np.asarray(vdd, dtype=float)
    if vdd.ndim == 0:
        _positive(vdd, "vdd")
    elif vdd.shape != time.shape or not np.all(np.isfinite(vdd)) or np.any(vdd <= 0):
        raise ValueError("vdd must be a positive scalar or a positive waveform on the same time")
    start, stop = float(start), float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside "
            f"the run, {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")

    power = delivering_sign * vdd * current
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t))
    return float(energy / (stop - start))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

WORST_KINDS = ("max", "min", "magnitude")


def worst(values, kind):
    """Worst of values: the largest, the smallest, or the one of largest magnitude.

    For "magnitude" the value is returned with its sign. Of equal candidates
    the first is returned.
    """
    if kind not in WORST_KINDS:
        raise ValueError(f"kind must be one of {WORST_KINDS}, not {kind!r}")
    array = _series(values, "values")
    if array.size == 0:
        raise ValueError("no values to pick a worst from")
    if kind == "max":
        index = np.argmax(array)
    elif kind == "min":
        index = np.argmin(array)
    else:
        index = np.argmax(np.abs(array))
    return float(array[index])
