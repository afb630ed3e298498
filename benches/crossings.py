#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the crossings of the corner ranges
# ==============================================================================
"""Run each block's shortest bench once at every crossing corner.

The block decks in benches/blocks/ run as they are, with the corner header and
the leaf netlist written beside them. The line and interpolator benches run in
their standalone modes. Every log is kept under the output folder, and the
figures each run printed are collected in summary.txt there.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import spice_env  # noqa: E402
from point import FAILURE, LEAVES, cell_text  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z][\w.{}$&-]*\s*(=|\s)\s*[-+0-9.eE]+.*)$", re.M)

# Standalone benches and the points they run at
SCRIPTS = [
    ("line", ["benches/line.py"]),
    ("interp_600", ["benches/interp.py", "--fref", "600"]),
]


def run_deck(deck, corner, folder):
    """One block deck at one corner; returns (ok, log)."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_env.write(folder, corner)
    (folder / "cells.spice").write_text("\n".join(cell_text(name) for name in LEAVES))
    (folder / deck.name).write_text(deck.read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode == 0 and not FAILURE.search(log), log


def run_script(command, corner, folder):
    """One standalone bench at one corner; returns (ok, log)."""
    folder.mkdir(parents=True, exist_ok=True)
    python = ROOT / "build" / "venv" / "bin" / "python"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([str(python), *command, "--corner", corner, "--folder", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode == 0, log


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--corner", action="append", choices=spice_env.CROSSINGS,
                        help="one crossing corner (repeatable); every crossing by default")
    options = parser.parse_args()
    corners = options.corner or list(spice_env.CROSSINGS)
    out = Path(options.folder).resolve()

    summary = []
    failed = 0
    for corner in corners:
        for deck in sorted((HERE / "blocks").glob("*_tb.sp")):
            ok, log = run_deck(deck, corner, out / corner / deck.stem)
            failed += not ok
            summary.append(f"## {corner} {deck.stem} {'ran' if ok else 'FAILED'}")
            summary += [match[0] for match in FIGURE.findall(log)]
        for name, command in SCRIPTS:
            ok, log = run_script(command, corner, out / corner / name)
            failed += not ok
            summary.append(f"## {corner} {name} {'ran' if ok else 'FAILED'}")
            summary += [line for line in log.splitlines() if re.match(r"^\w+ = ", line)]
        print(f"{corner} done", file=sys.stderr)

    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"summary in {out / 'summary.txt'}, {failed} runs failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
