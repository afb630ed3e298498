#!/usr/bin/env python3
# ==============================================================================
# plot_run.py : lock transient plot from a loop bench run folder
# ==============================================================================
"""Draw the lock transient of a finished loop bench run, as --plot would.

    build/venv/bin/python benches/dev/plot_run.py FOLDER CORNER FREF_MHZ PNG
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402


class Run:
    def __init__(self, corner, fref):
        self.corner, self.fref = corner, fref


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    folder, corner, fref, png = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
    period = 1e-6 / fref
    waves = measure.read_wrdata(Path(folder) / "loop.txt", loop.SIGNALS)
    level = 0.5 * float(np.max(waves["tap0"]))
    times, errors = loop.errors_after(waves, level, loop.ARM, period)
    ref = measure.edges(waves["time"], waves["tap0"], level)
    moved = np.flatnonzero((np.abs(np.diff(ref) - period) > 0.02 * period) & (ref[1:] > 2 * loop.ARM))
    if moved.size == 0:
        sys.exit("no period step in the record")
    loop.plot(png, Run(corner, fref), times, errors, waves, ref[moved[0]])


if __name__ == "__main__":
    main()
