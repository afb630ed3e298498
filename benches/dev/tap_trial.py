#!/usr/bin/env python3
# ==============================================================================
# tap_trial.py : tap 0 and tap 8 edges with trial loads
# ==============================================================================
"""Design runs for sizing a tap load: edge_match's run at one corner and
frequency, once per trial set of deck lines given as arguments (each a
semicolon-separated list, "" for none)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import edge_match  # noqa: E402
from point import Point  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--fref", type=float, default=400.0)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vlock", type=float, required=True)
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop" / "dev" / "tap_trial"))
    parser.add_argument("trials", nargs="+")
    options = parser.parse_args()

    for index, trial in enumerate(options.trials):
        point = Point(options.corner, options.fref, Path(options.folder) / f"trial{index}")
        added = [text.strip() for text in trial.split(";") if text.strip()]
        rows = edge_match.edge_run(point, options.band, options.vlock, added)
        rows.sort(key=lambda row: row["error"])
        offset, index = edge_match.balance([row["error"] for row in rows], [row["difference"] for row in rows])
        mean = {key: np.mean([row[key] for row in rows[index:index + 2]]) * 1e12
                for key in ("tap0_rise", "tap0_fall", "tap8_rise", "tap8_fall")}
        print(f"{trial or 'none':40s} tap0 {mean['tap0_rise']:6.1f} {mean['tap0_fall']:6.1f}  "
              f"tap8 {mean['tap8_rise']:6.1f} {mean['tap8_fall']:6.1f}  offset {offset * 1e12:6.2f} ps  "
              f"cpu {point.cpu:.0f} s", flush=True)


if __name__ == "__main__":
    main()
