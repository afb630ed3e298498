#!/usr/bin/env python3
# ==============================================================================
# spice_env.py : corner header and .spiceinit for design benches
# ==============================================================================
"""Write corner.spice and .spiceinit into a run folder, for decks run outside signoff."""

import os
import sys
from pathlib import Path

CORNERS = {
    "typ_1p20V_25C":   ("tt", "typ", "typ", 1.20, 25),
    "slow_1p14V_125C": ("ss", "wcs", "wcs", 1.14, 125),
    "fast_1p26V_m40C": ("ff", "bcs", "bcs", 1.26, -40),
}

# Crossings of the corner ranges, run once outside CI
CROSSINGS = {
    "cross_ss_1p14V_m40C":      ("ss", "wcs", "wcs", 1.14, -40),
    "cross_ff_1p14V_125C":      ("ff", "bcs", "bcs", 1.14, 125),
    "cross_ss_bcs_1p14V_125C":  ("ss", "bcs", "bcs", 1.14, 125),
    "cross_ff_wcs_1p26V_m40C":  ("ff", "wcs", "wcs", 1.26, -40),
}
CORNERS.update(CROSSINGS)

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_init(folder):
    """One ngspice thread and the kit's compiled device models."""
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {kit_folder() / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def write(folder, corner, params=None):
    process, res, cap, vdd, temp = CORNERS[corner]
    models = kit_folder() / "models"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "corner.spice").write_text("\n".join(lines) + "\n")
    write_init(folder)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: spice_env.py FOLDER {'|'.join(CORNERS)}")
    write(sys.argv[1], sys.argv[2])
