#!/usr/bin/env python3
# ==============================================================================
# edge_match.py : tap 0 and tap 8 edges at the detector
# ==============================================================================
"""Reference buffer, line and detector at the reference period, every tap loaded
as in dll_core and the detector's outputs loaded by the pump, with vctrl from
a source at four points about the lock point of the first band that holds the period.
Per corner and frequency it prints the detector's equivalent input offset
(the tap 8 error at which the pump sees equal up and down pulses, between
the two windows that bracket it), the 20 to 80 % edges of tap 0 and tap 8
in those windows, and the least and largest rising edge of taps 1 to 7,
which the spacing detector and the tap sampler read alongside them.

    build/venv/bin/python benches/edge_match.py [--corner C ...] [--fref F ...]

A design run, outside CI.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import line  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

MAIN_CORNERS = ("typ_1p20V_25C", "slow_1p14V_125C", "fast_1p26V_m40C")
# vctrl about the lock point. Two windows 20 mV either side lay 280 ps apart at
# 400 MHz, where the detector's width difference is not straight, and the
# offset read from them was 15 ps off.
SPANS = (-0.015, -0.005, 0.005, 0.015)
SWEEP = (0.3, 0.45, 0.6, 0.75)
SIGNALS = [f"tap{k}" for k in range(9)] + ["vctrl", "up", "upb", "dn", "dnb"]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edge_time(time, v, vdd, start, stop, rising):
    """Median 20 to 80 % transition time of the edges inside [start, stop]."""
    low = measure.edges(time, v, 0.2 * vdd, rising)
    high = measure.edges(time, v, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[(first >= start) & (first <= stop)]
    spans = []
    for edge in first:
        later = second[second > edge]
        if later.size:
            spans.append(later[0] - edge)
    if not spans:
        raise ValueError(f"no whole {'rising' if rising else 'falling'} edge inside the window")
    return float(np.median(spans))


def crossing_widths(time, signal, complement, start, stop):
    """Mean width of the pulses of signal, from where it rises through its
    complement to where it falls through it: the span in which a current-steering
    switch pair sends its current to the output."""
    difference = np.asarray(signal) - np.asarray(complement)
    rises = measure.edges(time, difference, 0.0)
    falls = measure.edges(time, difference, 0.0, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise ValueError("no whole pulse inside the window")
    return float(np.mean(widths))


def balance(errors, differences):
    """Tap 8 error at which up and down widths are equal, between the two
    neighbouring points (by error) whose width differences change sign."""
    errors, differences = np.asarray(errors, dtype=float), np.asarray(differences, dtype=float)
    if errors.size != differences.size or errors.size < 2 or not np.all(np.isfinite(errors + differences)):
        raise ValueError("balance needs at least two finite (error, difference) points")
    order = np.argsort(errors)
    errors, differences = errors[order], differences[order]
    for k in range(errors.size - 1):
        if differences[k] * differences[k + 1] <= 0 and differences[k] != differences[k + 1]:
            return offset_at_balance(errors[k:k + 2], differences[k:k + 2]), k
    raise ValueError("the detector's width difference keeps one sign over every window")


def offset_at_balance(errors, differences):
    """Tap 8 error at which up and down widths are equal, on the straight line
    through two (error, up less down width) points."""
    (e1, e2), (d1, d2) = errors, differences
    if d1 == d2:
        raise ValueError("the detector's width difference does not change between the two points")
    return e1 - d1 * (e2 - e1) / (d2 - d1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lock_point(point):
    """First band whose delay reaches the period inside SWEEP, and the vctrl
    where it does, from one sweep of every band, with the inverse of the delay
    taken as straight in vctrl between sweep points. None where no band does."""
    table = line.delay_sweep(point, range(8), list(SWEEP), name="edge_sweep")
    for band, delays in table.items():
        delays = np.array(delays)
        if not np.all(np.diff(delays) < 0):
            raise SystemExit(f"the delay of band {band} does not fall with vctrl: {delays}")
        if delays[-1] <= point.period <= delays[0]:
            return band, float(np.interp(1 / point.period, 1 / delays, np.array(SWEEP)))
    return None


def edge_run(point, band, vlock, added=()):
    """Windows at vlock + SPANS with the reference at its own period, and any
    added deck lines (design runs of tap loads)."""
    windows = line.plan([(band, vlock + span) for span in SPANS], period=point.period)
    extra = [
        "Xmirr  logic 0 0 0 ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
        "Xpump  load_up load_upb load_dn load_dnb vbp ibias_amp vctrl 0 vdd 0 charge_pump",
        *added,
    ]
    record = "edges.txt"
    deck = line.line_deck(point, windows, extra=extra, period=point.period, record=record)
    probes = " ".join(f"v(tap{k})" for k in range(9)) + " v(vctrl)"
    if probes not in deck:
        raise SystemExit("the line deck's record line has changed, edge_match cannot add its probes")
    deck = deck.replace(probes, probes + " v(load_up) v(load_upb) v(load_dn) v(load_dnb)")
    point.ngspice("edges", deck)
    try:
        waves = measure.read_wrdata(point.folder / record, SIGNALS)
    except ValueError as error:
        raise SystemExit(str(error)) from None

    rows = []
    for window in windows:
        start, stop = window["start"] + window["settle"], window["stop"]
        # the whole window after settling, at least two reference cycles
        time = waves["time"]
        ref = measure.edges(time, waves["tap0"], point.vdd / 2)
        fb = measure.edges(time, waves["tap8"], point.vdd / 2)
        inside = (ref >= start - point.period) & (ref <= stop)
        _, errors = measure.phase_errors(ref[inside], fb[(fb >= start) & (fb <= stop)], point.period, minimum=1)
        up = crossing_widths(time, waves["up"], waves["upb"], start, stop)
        down = crossing_widths(time, waves["dn"], waves["dnb"], start, stop)
        rows.append({
            "vctrl": window["vctrl"], "error": float(np.mean(errors)), "difference": up - down,
            "tap0_rise": edge_time(time, waves["tap0"], point.vdd, start, stop, True),
            "tap0_fall": edge_time(time, waves["tap0"], point.vdd, start, stop, False),
            "tap8_rise": edge_time(time, waves["tap8"], point.vdd, start, stop, True),
            "tap8_fall": edge_time(time, waves["tap8"], point.vdd, start, stop, False),
            "inner_rises": [edge_time(time, waves[f"tap{k}"], point.vdd, start, stop, True) for k in range(1, 8)],
        })
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", nargs="+", default=list(MAIN_CORNERS), choices=spice_env.CORNERS)
    parser.add_argument("--fref", nargs="+", type=float, default=[400.0, 600.0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop" / "edge_match"))
    options = parser.parse_args()

    cpu = 0.0
    offsets = []
    print("corner             fref  band  vlock   tap0_rise  tap0_fall  tap8_rise  tap8_fall  "
          "taps1_7_rise  offset_ps")
    for corner in options.corner:
        for fref in options.fref:
            point = Point(corner, fref, Path(options.folder) / f"{corner}_{fref:.0f}")
            found = lock_point(point)
            if found is None:
                print(f"{corner:18s} {fref:4.0f}  no band reaches one period from {SWEEP[0]} to {SWEEP[-1]} V",
                      flush=True)
                cpu += point.cpu
                continue
            band, vlock = found
            rows = edge_run(point, band, vlock)
            rows.sort(key=lambda row: row["error"])
            try:
                offset, index = balance([row["error"] for row in rows], [row["difference"] for row in rows])
            except ValueError as error:
                raise SystemExit(f"{corner} {fref:.0f} MHz: {error}") from None
            mean = {key: np.mean([row[key] for row in rows[index:index + 2]]) * 1e12
                    for key in ("tap0_rise", "tap0_fall", "tap8_rise", "tap8_fall")}
            inner = np.mean([row["inner_rises"] for row in rows[index:index + 2]], axis=0) * 1e12
            print(f"{corner:18s} {fref:4.0f}  {band:4d}  {vlock:.3f}  {mean['tap0_rise']:9.1f}  "
                  f"{mean['tap0_fall']:9.1f}  {mean['tap8_rise']:9.1f}  {mean['tap8_fall']:9.1f}  "
                  f"{inner.min():5.1f}-{inner.max():5.1f}  {offset * 1e12:9.2f}", flush=True)
            offsets.append(offset * 1e12)
            cpu += point.cpu
    if offsets:
        print(f"worst_offset_ps = {measure.worst(offsets, 'magnitude'):.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
