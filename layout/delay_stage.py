#!/usr/bin/env python3
# ==============================================================================
# delay_stage.py : layout of the starved delay stage
# ==============================================================================
"""Draws circuits/delay_stage.sp on IHP SG13G2 into a GDS, and optionally a PNG.

Coordinates are integer nanometres. Layer numbers follow the kit's sg13g2.map
and its KLayout DRC deck, and the rule values in the comments are that deck's.
"""

import argparse
import os
from pathlib import Path

# The picture is drawn by KLayout's own Python, which has no gdstk.
try:
    import gdstk
except ImportError:
    gdstk = None

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Varactor row, local y from the vss backbone, PMOS above
# ------------------------------------------------------------------------------
VSS_BB  = (-150, 150)      # shared N+ source of the nb devices
NB      = (220, 480)       # ctrl gate, L 0.26
STACK   = (550, 850)
NA      = (920, 1420)      # node gate, L 0.5
NDRV    = (1490, 1790)
WELL_Y  = 2100             # 0.31 from N+ and from P+ (NW.c, NW.d)
PBB     = (2410, 2710)     # inner P+ source, contacted in the gaps only
PB      = (2780, 2910)     # ctrl gate, L 0.13
PDRV    = (2980, 3280)
PA      = (3350, 3480)     # node gate, L 0.13
VDD_BB  = (3550, 3850)
ROW     = 3700             # backbone to backbone
RAIL    = 105              # half height of a row rail

PITCH   = 510              # column pitch inside a group: 0.30 pad and 0.21 (Act.b)
GAP     = 950              # strip to strip across a group boundary
TAP     = (1300, 1800)     # right-end N+ taps from the last strip, P+ 0.2 um longer (pSD.k)
CTRL_VIA = (580, 770)      # Via1 on the ctrl riser, local y

# ------------------------------------------------------------------------------
# Stage floorplan
# ------------------------------------------------------------------------------
HEIGHT  = 3 * ROW          # rails at 0 (vss) and 11.1 um (vdd)
INV1    = 700              # left activ edge of the first inverter
XS      = 7700             # first strip of the rows
IO_Y    = 5400             # in, mid spine and out on one Metal3 track
BAND_Y  = [5960 + 480 * k for k in range(7)]        # band6 .. band0
VBP_Y   = 9800
TRIM_Y  = [960 + 480 * k for k in range(4)]         # trim3 .. trim0
VBN_Y   = 3360
SHIELD_Y = {"vdd": 9320, "vss": 2880}              # between the biases and the code straps
EDGE_RAIL = 250            # half height of the edge rails beside the inverters
EDGE_TAP  = (185, 240)     # tap activ from the cell edge: P+ (pSD 155), N+ (NW.e)


class Cell:
    """Boxes in nanometres, written to one gdstk cell."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def contacts(cell, x0, x1, y):
    """Contacts with edges inside x0..x1, centred on y. Every row of them sits
    on one 0.34 um lattice, so rows drawn twice over a shared backbone fall on
    each other instead of merging into bars."""
    first = -(-(x0 + 80) // 340) * 340
    for x in range(first, x1 - 80 + 1, 340):
        cell.square(CONT, x, y, 160)


# ------------------------------------------------------------------------------
# Varactor row
# ------------------------------------------------------------------------------

def row(cell, y0, sign, groups, ends, straps):
    """One row of dcv_nand2 units. groups are (units, ctrl) from left to right,
    ends the sides ("left", "right") whose node lines are contacted, straps
    {ctrl: Metal3 y}. Returns the x of the contacted node risers."""
    def y(v):
        return y0 + sign * v

    def box(layer, x0, a, x1, b):
        cell.box(layer, x0, y(a), x1, y(b))

    # column positions
    strips, spans, x = [], [], XS
    for units, ctrl in groups:
        first = x
        strips += [x + PITCH * k for k in range(units)]
        x = strips[-1] + 150
        spans.append((first, x, ctrl))
        x += GAP
    last = spans[-1][1]

    # backbones, rails and wells
    for band in (VSS_BB, PBB, VDD_BB):
        box(ACTIV, XS - 75, band[0], last + 815, band[1])
    for level in (0, ROW):
        box(METAL1, XS - 880, level - RAIL, last + TAP[1] + 50, level + RAIL)
    for level in (0, ROW):
        contacts(cell, XS - 5, last + 745, y(level))
    box(NWELL, XS - 1070, WELL_Y, last + 1125, VDD_BB[1] + 310)
    box(PSD, XS - 300, PBB[0] - 180, last + 995, VDD_BB[1] + 180)

    # units
    for cx in (s + 75 for s in strips):
        box(ACTIV, cx - 75, VSS_BB[1], cx + 75, NDRV[1])
        box(ACTIV, cx - 75, PBB[1], cx + 75, VDD_BB[0])
        for pad in (STACK, NDRV, PDRV):
            box(ACTIV, cx - 150, pad[0], cx + 150, pad[1])
            box(CONT, cx - 80, pad[0] + 70, cx + 80, pad[1] - 70)
        box(METAL1, cx - 80, NDRV[0] + 20, cx + 80, PDRV[1] - 20)

    # groups: stack and drv bars, ctrl gates, ctrl riser to the strap, and in
    # the gap after each group a riser from the inner P+ source to the vdd rail
    for start, stop, ctrl in spans:
        left, right = start - 5, stop + 5
        box(METAL1, left, STACK[0] + 20, right, STACK[1] + (300 if stop - start < PITCH else -20))
        box(METAL1, left, NDRV[0] + 20, right, NDRV[1] - 20)
        for gate, top in ((NB, NB[1] + 90), (PB, PB[1] + 170)):
            box(GATPOLY, start - 180, gate[0], stop + 450, gate[1])
            box(GATPOLY, stop + 150, gate[0], stop + 450, top)
            box(CONT, stop + 220, top - 230, stop + 380, top - 70)
        box(METAL1, stop + 195, NB[1] - 190, stop + 405, PB[1] + 150)
        box(CONT, stop + 585, PBB[0] + 70, stop + 745, PBB[1] - 70)
        box(METAL1, stop + 585, PBB[0] + 20, stop + 745, VDD_BB[1] - 45)
        cg = stop + 300
        box(VIA1, cg - 95, CTRL_VIA[0], cg + 95, CTRL_VIA[1])
        via = y((CTRL_VIA[0] + CTRL_VIA[1]) // 2)
        strap = straps[ctrl]
        low, high = sorted((via, strap))
        low, high = min(low - 145, high - 600), max(high + 145, low + 600)
        cell.box(METAL2, cg - 100, low, cg + 100, high)
        cell.square(VIA2, cg, strap, 190)

    # node gates and their end contacts
    risers = []
    left_end = XS - 450 if "left" in ends else XS - 180
    right_end = last + 1185 if "right" in ends else last + 180
    box(GATPOLY, left_end, NA[0], right_end, NA[1])
    box(GATPOLY, left_end, PA[0], right_end, PA[1])
    for end in ends:
        pad = XS - 450 if end == "left" else last + 885
        xc = pad + 150
        box(GATPOLY, pad, PA[1] - 345, pad + 300, PA[1])
        box(CONT, xc - 80, PA[1] - 275, xc + 80, PA[1] - 115)
        box(CONT, xc - 80, NA[0] + 170, xc + 80, NA[0] + 330)
        box(METAL1, xc - 105, NA[0] + 120, xc + 105, PA[1] - 65)
        risers.append(xc)

    # taps at the row ends: P+ on the vss line, N+ on the vdd line. The
    # bottom row leaves its right vdd tap to the row above, whose vdd
    # backbone runs on past this row's end.
    for x0, x1 in ((XS - 830, XS - 330), (last + TAP[0], last + TAP[1])):
        for level in (0, ROW):
            if level == ROW and x0 > XS and y0 == 0:
                continue
            a, b = (x0, x1) if level else ((x0 - 200, x1) if x0 < XS else (x0, x1 + 200))
            box(ACTIV, a, level - 150, b, level + 150)
            contacts(cell, a + 70, b - 70, y(level))
            if level == 0:
                box(PSD, a - 30, -180, b + 30, 180)
    if y0:
        box(NWELL, last + 1125, ROW - 390, last + TAP[1] + 240, ROW + 390)
    return risers, last


# ------------------------------------------------------------------------------
# Starved inverter
# ------------------------------------------------------------------------------
PMOS_ROWS = ["src", "vdd", "src", "vdd", "src", "vdd", "src", "out", "src", "out"]
PMOS_TOP  = 10700
NMOS_N    = ["out", "srcn", "out"]            # Mn, 3 um
NMOS_NS   = ["srcn", "vss", "srcn", "vss"]    # Mns, 5 um
MN_TOP, MNS_TOP = 5190, 3660


def stack(cell, xa, top, nets, gates):
    """One activ column of fingers along x. nets are the S/D rows from the top,
    gates (net, width) the fingers between them; "in" is contacted on the
    left, the biases on the right. Returns the M1 bar y of each net and the
    gate y of each net."""
    heights = [340 if k in (0, len(nets) - 1) else 380 for k in range(len(nets))]
    bars, gate_y, y = {}, {}, top
    for k, (net, height) in enumerate(zip(nets, heights)):
        bottom = y - height
        above = gates[k - 1][1] if k else gates[0][1]
        below = gates[k][1] if k < len(gates) else gates[-1][1]
        # the wider part reaches 0.11 um from the narrower finger's gate, so the
        # wider finger keeps 0.23 um of S/D (Act.c) and the narrower one's end
        # cap 0.07 um of field (Gat.d)
        step = bottom + 110 if above > below else (y - 110 if below > above else y)
        cell.box(ACTIV, xa, step, xa + above, y)
        cell.box(ACTIV, xa, bottom, xa + below, step)
        contact_y = y - 150 if k == 0 else (bottom + 150 if k == len(nets) - 1 else bottom + 190)
        width = min(above, below)
        contacts(cell, xa + 110, xa + width - 110, contact_y)
        cell.box(METAL1, xa + 70, contact_y - 105, xa + width - 70, contact_y + 105)
        bars.setdefault(net, []).append(contact_y)
        y = bottom
        if k < len(gates):
            gate, width = gates[k]
            g0 = y - 130
            cell.box(ACTIV, xa, g0, xa + width, y)
            reach = max(above, below, width)
            if gate == "in":
                cell.box(GATPOLY, xa - 370, g0, xa + width + 180, y)
                cell.box(GATPOLY, xa - 370, g0 - 85, xa - 70, y + 85)
                cell.box(CONT, xa - 300, g0 - 15, xa - 140, y + 15)
            else:
                cell.box(GATPOLY, xa - 180, g0, xa + reach + 370, y)
                cell.box(GATPOLY, xa + reach + 70, g0 - 85, xa + reach + 370, y + 85)
                cell.box(CONT, xa + reach + 140, g0 - 15, xa + reach + 300, y + 15)
            gate_y.setdefault(gate, []).append(g0 + 65)
            y = g0
    return bars, gate_y


def inverter(cell, xa):
    """Mps and Mp in one P+ column, Mn and Mns below. Returns the x of the
    drain collector."""
    xb = xa + 5000
    p_bars, p_gates = stack(cell, xa, PMOS_TOP, PMOS_ROWS, [("vbp", 5000)] * 6 + [("in", 4000)] * 3)
    n_bars, n_gates = stack(cell, xa, MN_TOP, NMOS_N, [("in", 3000)] * 2)
    s_bars, s_gates = stack(cell, xa, MNS_TOP, NMOS_NS, [("vbn", 5000)] * 3)

    # well and implant
    cell.box(NWELL, xa - 310, 5500, xb + 310, HEIGHT + 460)
    cell.box(PSD, xa - 300, 5630, xb + 300, PMOS_TOP + 180)

    # gate risers
    in_y = n_gates["in"] + p_gates["in"]
    cell.box(METAL1, xa - 325, min(in_y) - 130, xa - 115, max(in_y) + 130)
    for gate in ("vbp", "vbn"):
        gy = (p_gates if gate == "vbp" else s_gates)[gate]
        cell.box(METAL1, xb + 115, min(gy) - 130, xb + 325, max(gy) + 130)

    # collectors on Metal2
    bars = {}
    for part in (p_bars, n_bars, s_bars):
        for net, ys in part.items():
            bars.setdefault(net, []).extend(ys)
    columns = {"out": [500], "srcn": [1700], "vss": [2900, 4200], "src": [1700, 3500], "vdd": [2600, 4400]}
    rails = {"vss": [0], "vdd": [HEIGHT]}
    for net, xs in columns.items():
        ys = bars[net] + rails.get(net, [])
        for x in xs:
            cell.box(METAL2, xa + x - 150, min(ys) - 145, xa + x + 150, max(ys) + 145)
            for bar in ys:
                cell.square(VIA1, xa + x, bar, 190)

    # in, vbp and vbn drops from Metal3
    for x, level in ((xa - 220, IO_Y), (xb + 220, VBP_Y), (xb + 220, VBN_Y)):
        cell.square(VIA1, x, level - 300, 190)
        cell.box(METAL2, x - 150, level - 445, x + 150, level + 145)
        cell.square(VIA2, x, level, 190)
    cell.square(VIA2, xa + 500, IO_Y, 190)
    return xa + 500


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def stage():
    top = Cell("delay_stage")
    bands = [f"band{k}" for k in range(6, -1, -1)]
    trims = [f"trim{k}" for k in range(3, -1, -1)]
    straps = dict(zip(bands, BAND_Y)) | dict(zip(trims, TRIM_Y))

    # rows: mid trims, out bands, mid bands
    _, trim_last = row(top, 0, 1, list(zip((8, 4, 2, 1), trims)), ["left"], straps)
    out_risers, band_last = row(top, 2 * ROW, -1, [(3, name) for name in bands], ["right"], straps)
    mid_risers, _ = row(top, 2 * ROW, 1, [(3, name) for name in bands], ["left", "right"], straps)

    # inverters, the second 0.62 um of PWell (NW.b) clear of the rows' well
    inv2 = band_last + TAP[1] + 240 + 620 + 310 + 100
    width = inv2 + 5700
    mid_source = inverter(top, INV1)
    out_source = inverter(top, inv2)

    # edge rails and taps; abutted stages join them
    for x0, x1 in ((0, XS - 330), (band_last + TAP[0], width)):
        wide = (x0, XS - 800) if not x0 else (inv2 - 500, x1)
        top.box(METAL1, wide[0], -EDGE_RAIL, wide[1], EDGE_RAIL)
        top.box(METAL1, wide[0], HEIGHT - EDGE_RAIL + 30, wide[1], HEIGHT + EDGE_RAIL)
        p0, p1 = (EDGE_TAP[0], x1) if not x0 else (x0, x1 - EDGE_TAP[0])
        n0, n1 = (EDGE_TAP[1], x1) if not x0 else (x0, x1 - EDGE_TAP[1])
        top.box(ACTIV, p0, -150, p1, 150)
        top.box(PSD, p0 - 30, -180, p1 + 30, 180)
        top.box(ACTIV, n0, HEIGHT - 150, n1, HEIGHT + 150)
        contacts(top, p0 + 70, p1 - 70, 0)
        contacts(top, n0 + 70, n1 - 70, HEIGHT)
    top.box(ACTIV, trim_last + TAP[0], -150, band_last + TAP[1], 150)
    top.box(PSD, trim_last + TAP[0] - 30, -180, band_last + TAP[1] + 30, 180)
    contacts(top, trim_last + TAP[0] + 70, band_last + TAP[1] - 70, 0)
    top.box(METAL1, 0, -RAIL, width, RAIL)
    top.box(METAL1, 0, HEIGHT - RAIL, width, HEIGHT + RAIL)
    top.box(NWELL, 0, HEIGHT - 1600, width, HEIGHT + 460)

    # inner rails to the edge rails on Metal2
    for x, levels in ((XS - 1320, (0, 2 * ROW)), (XS - 900, (ROW, HEIGHT))):
        top.box(METAL2, x - 100, levels[0] - 145, x + 100, levels[1] + 145)
        for level in levels:
            top.box(METAL1, x - 200, level - RAIL, XS, level + RAIL)
            top.square(VIA1, x, level, 190)

    # mid: node risers of both mid rows, the first inverter's drains, the spine
    left, right = mid_risers
    for riser_y in (2200, 2 * ROW + 2200):
        top.square(VIA1, left, riser_y, 190)
    top.box(METAL2, left - 100, 2200 - 145, left + 100, 2 * ROW + 2200 + 145)
    top.square(VIA2, left, IO_Y, 190)
    top.square(VIA1, right, 2 * ROW + 2200, 190)
    top.box(METAL2, right - 100, IO_Y - 145, right + 100, 2 * ROW + 2200 + 145)
    top.square(VIA2, right, IO_Y, 190)
    top.box(METAL3, mid_source - 145, IO_Y - 100, inv2 - 75, IO_Y + 100)

    # out: the out row's node riser joins the second inverter's drain collector
    top.square(VIA1, out_risers[0], 4500, 190)
    top.box(METAL2, out_risers[0] - 145, 4400, out_source, 4600)
    top.box(METAL3, out_source - 145, IO_Y - 100, width, IO_Y + 100)
    top.box(METAL3, 0, IO_Y - 100, INV1 + 120, IO_Y + 100)

    # straps; trims stop inside the stage and are reached from above
    for name, level in zip(bands + ["vbp", "vbn"], BAND_Y + [VBP_Y, VBN_Y]):
        top.box(METAL3, 0, level - 100, width, level + 100)
        top.pin(METAL3, name, 0, level - 100, 400, level + 100)
    for name, level in zip(trims, TRIM_Y):
        top.box(METAL3, XS, level - 100, trim_last + 600, level + 100)
        top.pin(METAL3, name, XS, level - 100, XS + 400, level + 100)

    # Shields: a code step coupled 4.8 fF a stage into its neighbouring bias
    # strap and kicked vbp by about 0.1 V, so each bias strap has a supply strap
    # between it and the codes, tied to the inverters' supply collectors.
    for net, level in SHIELD_Y.items():
        top.box(METAL3, 0, level - 100, width, level + 100)
        for xa in (INV1, inv2):
            for x in {"vdd": (2600, 4400), "vss": (2900, 4200)}[net]:
                top.square(VIA2, xa + x, level, 190)

    # ports
    top.pin(METAL3, "in", 0, IO_Y - 100, 400, IO_Y + 100)
    top.pin(METAL3, "out", width - 400, IO_Y - 100, width, IO_Y + 100)
    top.pin(METAL1, "vss", 0, -RAIL, 400, RAIL)
    top.pin(METAL1, "vdd", 0, HEIGHT - RAIL, 400, HEIGHT + RAIL)
    return top.cell


def picture(gds, png):
    """PNG of the GDS with the kit's layer colours, by KLayout in batch."""
    import klayout.lay as lay

    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(tech))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 560)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/delay_stage.gds")
    parser.add_argument("--png", help="draw the GDS to this PNG instead (a Python with klayout)")
    args = parser.parse_args()
    if args.png:
        picture(args.gds, args.png)
        return

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(stage())
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
