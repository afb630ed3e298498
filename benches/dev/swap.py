#!/usr/bin/env python3
# ==============================================================================
# swap.py : close the loop on models, then swap in transistors
# ==============================================================================
"""Run loop_dev.sp with each loop block behavioural or on transistors."""

import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402
import spice_env  # noqa: E402

FIXED = ["dcv_nand2", "ref_buffer", "delay_line", "loop_filter"]

# Each step puts one more block on transistors.
STEPS = [
    ("models", []),
    ("line", ["delay_stage", "line_bias"]),
    ("detector", ["delay_stage", "line_bias", "phase_detector"]),
    ("pump", ["delay_stage", "line_bias", "phase_detector", "charge_pump"]),
]
SWAPPED = ["delay_stage", "line_bias", "phase_detector", "charge_pump"]


def cells(transistors):
    text = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in FIXED]
    for name in SWAPPED:
        folder = ROOT / "circuits" if name in transistors else HERE / "models"
        text.append((folder / f"{name}.sp").read_text())
    return "\n".join(text)


def run(step, transistors, corner, fref, vstart, stop, folder):
    folder = Path(folder) / step
    spice_env.write(folder, corner, {"fref_mhz": fref, "vstart": vstart, "stop": f"{stop}n"})
    (folder / "cells.spice").write_text(cells(transistors))
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(HERE / "loop_dev.sp")], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"{step}: ngspice failed, see {log}")

    waves = measure.read_wrdata(folder / "loop_dev.txt", ["tap0", "tap8", "vctrl"])
    period = 1e-6 / fref
    level = float(spice_env.CORNERS[corner][3]) / 2
    ref = measure.edges(waves["time"], waves["tap0"], level)
    fb = measure.edges(waves["time"], waves["tap8"], level)
    times, errors = measure.phase_errors(ref, fb, period)
    first = errors[:3] * 1e12
    try:
        lock = measure.settling_time(times, errors, 5e-12, 20) * 1e9
    except ValueError as error:
        lock = f"none ({error})"
    final = measure.static_error(errors, 20) * 1e12
    print(f"{step:9s} first errors {first.round(1)} ps, lock {lock} ns, static error {final:.1f} ps,"
          f" vctrl end {waves['vctrl'][-1]:.3f} V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600)
    parser.add_argument("--vstart", type=float, default=0.45)
    parser.add_argument("--stop", type=float, default=200, help="ns")
    parser.add_argument("--steps", nargs="*", default=[name for name, _ in STEPS])
    parser.add_argument("--folder", default=str(ROOT / "build" / "swap"))
    options = parser.parse_args()
    for step, transistors in STEPS:
        if step in options.steps:
            run(step, transistors, options.corner, options.fref, options.vstart, options.stop, options.folder)


if __name__ == "__main__":
    main()
