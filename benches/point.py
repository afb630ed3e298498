#!/usr/bin/env python3
# ==============================================================================
# point.py : corner, run folder and ngspice runner for benches
# ==============================================================================
"""One bench point: corner, reference frequency, run folder and deck headers.

Under signoff the point comes from SIGNOFF_* and the cells from
$SIGNOFF_NETLIST. Standalone, the caller names the corner, frequency and
folder, and the corner header and cell netlist are written into the folder.
"""

import os
import re
import subprocess
from pathlib import Path

import spice_env

ROOT = Path(__file__).resolve().parent.parent

LEAVES = [
    "ref_buffer", "dcv_nand2", "dcv_nor2", "delay_stage", "line_bias", "phase_detector",
    "charge_pump", "loop_filter", "bias_mirror", "preset_switch", "vctrl_monitor",
    "tap_sampler", "ref_divider", "spacing_detector", "interpolator", "output_buffer",
]
LEVELS = ["delay_line", "dll_core"]
# The drawn stage as signoff extracts it, so design runs simulate what sign-off does.
EXTRACTED = {"delay_stage": ROOT / "build" / "layout" / "delay_stage.spice"}

FAILURE = re.compile(r"^\s*Error|simulation interrupted|Transient solution failed|Timestep too small", re.I | re.M)


class Point:
    """One corner and frequency, with its run folder, deck headers and CPU count."""

    def __init__(self, corner=None, fref=None, folder=None):
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
            fref = os.environ.get("SIGNOFF_FREF_MHZ", fref)
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.standalone = False
        else:
            self.folder = Path(folder).resolve()
            self.corner = corner
            self.vdd = spice_env.CORNERS[corner][3]
            self.temp = spice_env.CORNERS[corner][4]
            self.seed = 0
            spice_env.write(self.folder, corner)
            self.header = self.folder / "corner.spice"
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join(cell_text(name) for name in LEAVES))
            self.standalone = True
        self.folder.mkdir(parents=True, exist_ok=True)
        spice_env.write_init(self.folder)
        self.fref = float(fref) if fref is not None else None
        self.period = 1e-6 / self.fref if self.fref else None
        self.cpu = 0.0

    def includes(self):
        """Corner header, leaf cells, then the levels that only connect leaves."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'circuits' / name}.sp" for name in LEVELS]
        return "\n".join(lines)

    def ngspice(self, name, deck):
        """Run one deck and return its log; any ngspice failure stops the bench."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or FAILURE.search(log):
            raise SystemExit(f"ngspice failed on {name}, see {self.folder / (name + '.log')}")
        return log


def cell_text(name):
    """A leaf's netlist: the extraction of a drawn cell, else its schematic."""
    path = EXTRACTED.get(name, ROOT / "circuits" / f"{name}.sp")
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted {name}; run 'make layout' and "
                         f"'signoff extract signoff/{name}.toml' first")
    return path.read_text()


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------


def figure(log, name):
    """The one value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise SystemExit(f"no single value of {name} in the ngspice output")
    return float(found[0])


def levels(name, width, value):
    """Control pins fed from the logic supply through 1 kohm, MSB first."""
    lines = []
    for bit in range(width - 1, -1, -1):
        rail = "logic" if (value >> bit) & 1 else "0"
        lines.append(f"R{name}{bit} {name}{bit} {rail} 1k")
    return lines


def band_code(band):
    """Thermometer code of band 0 to 7."""
    return (1 << band) - 1
