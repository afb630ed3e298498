#!/usr/bin/env python3
# ==============================================================================
# model.py : loop model fitted at a corner, with the RTL around it
# ==============================================================================
"""Block runs at the corner, the loop model fitted from them, its bandwidth,
the RTL on Icarus closed around the fitted plant for cold start and relock
from 400 to 600 MHz in 1 MHz steps, and the random jitter at the strobe at
600 MHz from the noise runs of benches/noise.py through the model. The
detector's first-pair range comes from benches/pairing.py at 600 MHz, and
the log gives where each arm placed the first pair against it.

Under signoff the corner comes from SIGNOFF_*; standalone, --corner names it.
Figures go to stdout as "name = value" and come from the model.
"""

import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# This script shares its name with the model package, so the project's root
# must come before benches/ on the path.
sys.path[:] = [str(ROOT), str(HERE), str(HERE / "logic")] + [path for path in sys.path if path not in
                                                            (str(ROOT), str(HERE), str(HERE / "logic"), "")]

import noise  # noqa: E402
import spice_env  # noqa: E402
from model_rtl import run_sweep  # noqa: E402
from point import Point  # noqa: E402

from model import fit, loop  # noqa: E402

HK_PERIOD = 40e-9
FREQUENCIES = [400e6 + step * 1e6 for step in range(201)]
TYPICAL_FREF = 600e6
NYQUIST = 0.5
COLD_CYCLES = 400          # allowed from reset release to the lock flag
RELOCK_CYCLES = 100        # allowed from the reference's return to the lock flag


def bandwidths(params, records):
    """Worst bandwidth over f_ref, and the bandwidth at 600 MHz in the band the
    RTL kept there."""
    worst = loop.worst_bandwidth(params)
    if worst is None:
        print("no band holds any period of 400 to 600 MHz inside the monitor's window;"
              " the worst is taken over the line's whole range", file=sys.stderr)
        low, high = params.line.vctrl_v[0], params.line.vctrl_v[-1]
        shifted = dataclasses.replace(params, vlow_v=low, low_offset_v=0.0, vhigh_v=high, high_offset_v=0.0)
        worst = loop.worst_bandwidth(shifted)
    if worst is None:
        raise SystemExit("no band holds any period of 400 to 600 MHz anywhere in the line's range")
    ratio, band, fref, vctrl = worst
    factor = loop.loop_factor(params, vctrl, band)
    if ratio > NYQUIST:
        print(f"the loop is unstable at band {band}, {fref / 1e6:.0f} MHz (a = {factor:.2f});"
              f" its bandwidth is printed as half the reference", file=sys.stderr)
        ratio = NYQUIST
    print(f"worst bandwidth: band {band} at {fref / 1e6:.0f} MHz, vctrl {vctrl:.3f} V, a = {factor:.3f}",
          file=sys.stderr)

    lock = typical_lock(params, records)
    if lock is None:
        print("no band holds 600 MHz; bandwidth_mhz is printed as 0", file=sys.stderr)
        return ratio, 0.0
    band, vctrl = lock
    typical = min(loop.bandwidth_to_ref(loop.loop_factor(params, vctrl, band)), NYQUIST) * TYPICAL_FREF
    print(f"600 MHz: band {band}, vctrl {vctrl:.3f} V, a = {loop.loop_factor(params, vctrl, band):.3f}",
          file=sys.stderr)
    return ratio, typical / 1e6


def typical_lock(params, records):
    """Band and vctrl at 600 MHz: the band the RTL kept there, or else the first
    band that holds 600 MHz inside the window. None where no band holds it."""
    record = next(record for record in records if record["fref_hz"] == TYPICAL_FREF)
    band = record["band"]
    if band is None:
        low, high = loop.window(params)
        band = next((band for band in range(8) if (lambda v: v is not None and low <= v <= high)(
            loop.lock_vctrl(params, band, 1 / TYPICAL_FREF))), None)
        print(f"no RTL lock at 600 MHz; the typical point is taken in band {band},"
              " the first that holds 600 MHz inside the window", file=sys.stderr)
    vctrl = loop.lock_vctrl(params, band, 1 / TYPICAL_FREF) if band is not None else None
    return None if vctrl is None else (band, vctrl)


def sweep(point, params, frequencies):
    """Cold start and relock of the RTL around the plant at each frequency."""
    before = os.times()
    try:
        records = run_sweep(params, frequencies, point.folder, COLD_CYCLES, RELOCK_CYCLES)
    except RuntimeError as error:
        raise SystemExit(str(error)) from None
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return records, cpu


def arm_margins(params, records, key):
    """Where the first pair of each arm (key "arm" or "rearm") lay in periods,
    and its least distance to the first-pair range at its frequency. Returns
    (lowest start, highest start, least margin, frequency of the least
    margin), or None when no arm compared a pair."""
    found = []
    for record in records:
        arm = record[key]
        if arm is None or arm["start_delay_t"] is None:
            continue
        fref = record["fref_hz"]
        low, high = (end * fref for end in loop.pairing_range(params, fref))
        start = arm["start_delay_t"]
        found.append((start, min(start - low, high - start), fref))
    if not found:
        return None
    starts = np.array([item[0] for item in found])
    least = min(found, key=lambda item: item[1])
    return float(starts.min()), float(starts.max()), least[1], least[2]


def report_arms(params, records):
    for key, label in (("arm", "cold start"), ("rearm", "relock")):
        found = arm_margins(params, records, key)
        if found is None:
            print(f"{label}: no arm compared a pair", file=sys.stderr)
            continue
        lowest, highest, margin, fref = found
        print(f"{label}: first pair at {lowest:.3f} to {highest:.3f} T, least margin to the first-pair range"
              f" {margin:+.3f} T at {fref / 1e6:.0f} MHz", file=sys.stderr)


def worst_time(records, key, limit_cycles, label):
    """Worst time over the sweep. A point without a lock counts as its whole
    allowance, so the row fails with that figure."""
    worst, where, missed = 0.0, None, []
    for record in records:
        cycles = record[key]
        if cycles is None:
            missed.append(record)
            cycles = limit_cycles
        if cycles * HK_PERIOD > worst:
            worst, where = cycles * HK_PERIOD, record["fref_hz"]
    if missed:
        notes = sorted({record["note"] for record in missed})
        print(f"{label}: none at {len(missed)} of {len(records)} frequencies, from"
              f" {missed[0]['fref_hz'] / 1e6:.0f} to {missed[-1]['fref_hz'] / 1e6:.0f} MHz, each counted as"
              f" {limit_cycles * HK_PERIOD * 1e6:.2f} us ({'; '.join(notes)})", file=sys.stderr)
    print(f"{label}: worst {worst * 1e6:.2f} us at {where / 1e6:.0f} MHz", file=sys.stderr)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--folder")
    options = parser.parse_args()
    folder = options.folder or ROOT / "build" / "model" / "bench" / options.corner
    point = Point(options.corner, fit.FIT_FREF_MHZ, folder)
    started = time.time()

    run = f"model bench at {point.corner}, block runs at {fit.FIT_FREF_MHZ:.0f} MHz"
    params = fit.fit(point, run, full=False)
    print(fit.summary(params), file=sys.stderr)
    fit_cpu = point.cpu

    records, rtl_cpu = sweep(point, params, FREQUENCIES)
    events = sum(record["events"] for record in records)
    if events:
        print(f"the plant recorded {events} rule breaches of the logic over the sweep", file=sys.stderr)
    report_arms(params, records)

    ratio, typical = bandwidths(params, records)
    cold = worst_time(records, "cold_cycles", COLD_CYCLES, "cold lock")
    relock = worst_time(records, "relock_cycles", RELOCK_CYCLES, "relock")

    # jitter at the strobe, noise runs at the model's 600 MHz lock point
    lock = typical_lock(params, records)
    if lock is None:
        raise SystemExit("no band holds 600 MHz, so the noise runs have no operating point")
    band, vctrl = lock
    factor = loop.loop_factor(params, vctrl, band)
    jitter = None
    if 0 < factor < 2:
        jitter = noise.run(point, params, *lock)
        noise.report(jitter)
    else:
        print(f"the loop is unstable at 600 MHz (a = {factor:.2f}), so the jitter has no bound;"
              " no noise runs were made and jitter_ps is not printed", file=sys.stderr)

    print(f"bandwidth_to_ref = {ratio:.5f}")
    print(f"bandwidth_mhz = {typical:.3f}")
    print(f"cold_lock_us = {cold * 1e6:.3f}")
    print(f"relock_us = {relock * 1e6:.3f}")
    print(f"pairing_low_t = {params.detector.pairing_low_t:.4f}")
    print(f"pairing_high_t = {params.detector.pairing_high_t:.4f}")
    if jitter is not None:
        print(f"jitter_ps = {jitter['jitter'] * 1e12:.3f}")
    print(f"cpu_s = {point.cpu + rtl_cpu:.1f}")
    noise_cpu = jitter["cpu"] if jitter else 0.0
    print(f"block runs {fit_cpu:.1f} s CPU, Icarus {rtl_cpu:.1f} s CPU, noise runs {noise_cpu:.1f} s CPU,"
          f" wall {time.time() - started:.0f} s, {point.cache_note()}", file=sys.stderr)


if __name__ == "__main__":
    main()
