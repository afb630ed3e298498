#!/usr/bin/env python3
# ==============================================================================
# stage.py : one delay stage at its fastest and slowest setting
# ==============================================================================
"""Delay of one stage placed as stage 1 of the line, at one corner.

The reference buffer drives the stage, whose out (tap 1) drives a second
stage, and tap 0 to tap 2 carry the equivalent loads of dll_core's receiving
blocks and the tap run of delay_line.sp. line_bias biases all three, and vlow
and vhigh come from the bias mirror, as in the line bench. Trims are 0. One
transient holds two windows. Figures:

fastest_delay_ps
    tap 0 to tap 1 rising delay at band 0 and vctrl at vhigh.
slowest_delay_ps
    the same at band 7 and vctrl at vlow.
fastest_fall_ps, slowest_fall_ps
    falling delays at the same settings.
vlow_v, vhigh_v, cpu_s
    the window thresholds and the CPU seconds of the ngspice runs.

Under signoff the stage comes from $SIGNOFF_NETLIST and the other blocks from
circuits/. Standalone, --corner and --folder choose the point, and the stage is
the extracted one that point.py takes.
"""

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import line  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import LEAVES, Point, band_code, cell_text, levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
TAPS = ["tap0", "tap1", "tap2"]
SETTINGS = {"fastest": (0, "vhigh"), "slowest": (line.BANDS - 1, "vlow")}


def tap_run(tap, path=ROOT / "circuits" / "delay_line.sp"):
    """The capacitor line of the tap run on tap, as delay_line.sp places it."""
    body = line.cell_bodies(path).get("delay_line", ([], []))[1]
    found = [text for text in body if text[0] in "Cc" and tap in text.split()[1:3]]
    if len(found) != 1:
        raise SystemExit(f"{path}: {len(found)} tap run capacitors on {tap}, expected one")
    words = found[0].split()
    nodes = ["0" if node == "vss" else node for node in words[1:3]]
    return f"Crun_{tap} {' '.join(nodes)} {words[3]}"


def tap_gates(tap, path=ROOT / "circuits" / "delay_line.sp"):
    """The gate capacitors that delay_line.sp places on tap, vss as node 0."""
    body = line.cell_bodies(path).get("delay_line", ([], []))[1]
    found = []
    for text in body:
        parsed = line.element_nodes(text)
        if parsed and parsed[1] in line.TRANSISTORS and parsed[0][1] == tap:
            words = ["0" if word == "vss" else word for word in text.split()]
            found.append(" ".join([f"Xgate_{words[0][1:]}", *words[1:]]))
    return found


def cells_file(point):
    """Under signoff, a netlist of the signed-off stage and the schematic blocks
    around it. ngspice keeps the first definition, so the stage comes first."""
    path = point.folder / "stage_cells.spice"
    parts = [f".include {point.netlist}"]
    parts += [cell_text(name) for name in LEAVES if name != "delay_stage"]
    path.write_text("\n".join(parts) + "\n")
    return path


def deck(point, windows, period):
    vdd = point.vdd
    bands = []
    for bit in range(7):
        source = line.steps(windows, "band", lambda band, bit=bit: vdd * ((band_code(band) >> bit) & 1))
        bands += [f"Vband{bit} band_src{bit} 0 {source}", f"Rband{bit} band_src{bit} band{bit} 1k"]
    trims = [f"trim{k}_{bit}" for k in (1, 2) for bit in range(3, -1, -1)]
    lines = [
        "* one delay stage after the reference buffer",
        point.includes(),
        f"Vdd    vdd    0      {vdd}",
        f"Vlogic logic  0      {vdd}",
        f"Vref   refsrc 0      pulse(0 {vdd} 0 {line.EDGE} {line.EDGE} {period / 2 - line.EDGE} {period})",
        f"Rref   refsrc ref_in {line.SOURCE_OHMS}",
        *bands,
        *[text for k in (1, 2) for text in levels(f"trim{k}_", 4, 0)],
        f"Vset   vctrl  0      {line.steps(windows, 'vctrl')}",
        f"Xref   ref_in tap0 vbn vbp {line.band_pins()} vdd 0 ref_buffer",
        f"Xs1    tap0 tap1 vbn vbp {line.band_pins()} {' '.join(trims[:4])} vdd 0 delay_stage",
        f"Xs2    tap1 tap2 vbn vbp {line.band_pins()} {' '.join(trims[4:])} vdd 0 delay_stage",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        tap_run("tap1"),
        *tap_gates("tap1"),
        tap_run("tap2"),
        *tap_gates("tap2"),
        *line.equivalent_loads(point.netlist, nets={*TAPS, "vbn", "vbp"}),
        ".options method=trap rshunt=1e9",
        f".tran {line.WINDOW_TSTEP * period / line.PERIOD} {windows[-1]['stop']:.4e}",
        ".control",
        "run",
        "wrdata stage.txt " + " ".join(f"v({tap})" for tap in TAPS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delays(point, windows, period):
    """Rising and falling tap 0 to tap 1 delay in each window."""
    point.ngspice("stage", deck(point, windows, period))
    waves = measure.read_wrdata(point.folder / "stage.txt", TAPS)
    found = []
    for window in windows:
        start, stop = window["start"] + window["settle"], window["stop"]
        found.append([line.stage_edge(waves["time"], waves["tap0"], waves["tap1"], point.vdd / 2, start, stop, rising)
                      for rising in (True, False)])
    return found


def bench(point):
    volts = line.thresholds(point)
    points = [(band, volts[level]) for band, level in SETTINGS.values()]
    try:
        found = delays(point, line.plan(points), line.PERIOD)
    except ValueError as error:
        # a stage far slower than designed still gets its figures
        print(f"stage: {error}, run again with {line.SLOW_FACTOR}x longer windows", file=sys.stderr)
        found = delays(point, line.slow_plan(points), line.SLOW_FACTOR * line.PERIOD)
    figures = {"vlow_v": volts["vlow"], "vhigh_v": volts["vhigh"]}
    for name, (rise, fall) in zip(SETTINGS, found):
        figures[f"{name}_delay_ps"] = rise * 1e12
        figures[f"{name}_fall_ps"] = fall * 1e12
    figures["cpu_s"] = point.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(spice_env.CORNERS))
    parser.add_argument("--folder", default="build/stage")
    args = parser.parse_args()
    if args.corner:
        point = Point(args.corner, None, Path(args.folder) / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        point = Point()
        point.netlist = cells_file(point)
    else:
        parser.error("--corner is needed outside signoff")
    try:
        figures = bench(point)
    except ValueError as error:
        raise SystemExit(f"stage bench: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
