#!/usr/bin/env python3
# ==============================================================================
# line.py : delay line against vctrl, bands, preset and varactors
# ==============================================================================
"""Delay line bench on schematic blocks at one corner.

Every deck holds the reference buffer, the line and line_bias. The bench's
own decks load the taps, vbn and vbp with the devices that dll_core's other
blocks put on them (equivalent_loads), and other benches can place those
blocks whole (tap_loads). With the equivalent loads the line reads 0.5 % short
of its delay with the blocks placed whole, and the tap 8 duty agrees within
0.1 % (typical corner). The delays of all bands come from one transient in
which the band steps often and vctrl twice, and each delay is the sum of the
eight stage delays read in its window. Figures:

shortest_delay_ps, longest_delay_ps
    tap 0 to tap 8 rising delay, shortest over all bands at vhigh and longest
    over all bands at vlow. The range is the monitor's window, not the pump's
    0.3 V to vdd - 0.3 V, because lock needs vctrl inside the window, so the
    loop can hold a delay only there.
band_overlap_pct
    For adjacent bands n and n + 1, with L(n) the delay of band n at vlow and
    S(n + 1) that of band n + 1 at vhigh, the overlap is L(n) - S(n + 1) over
    the mean of the two, in percent (negative for a gap). The figure is the
    least over n = 0 to 6.
preset<c>_v, preset<c>_delay_ps, preset_step_pct
    The bias mirror's preset tap at code c and the band 0 line delay there,
    and the largest delay step between adjacent codes, in percent. The
    sequencer arms the loop at the first code whose tap pattern shows the
    line between 0.8 and 1.33 periods, so the steps must stay well under
    that window's 1.67 : 1.
tap8_duty_low_pct, tap8_duty_high_pct
    Share of T that tap 8 is high, for a 50 % input through 50 ohm, at vlow
    and vhigh, worst band for the distance from 50 %. T is taken equal to the
    line delay there, as at lock: tap 8's high time is tap 0's less half the
    input period, plus every stage's falling less rising delay, plus T / 2.
tap0_edge_ps to tap8_edge_ps, tap_edge_spread_ps
    20 to 80 % rise time of each tap, and the largest less the least over
    the nine taps, in the band 0 window at the preset tap whose line delay
    is nearest the 600 MHz period, where the loop locks. The spacing detector
    and the tap sampler read every tap through the same gates, so unequal
    edges show there as spacing. A table on stderr adds band 0 at vhigh and
    band 7 at vlow. The equivalent loads put tap 0 and tap 8 about 6 ps
    ahead of taps 1 to 7 where the blocks placed whole (benches/edge_match.py)
    give all nine within 3.3 ps (typical, 600 MHz), so edge_match is the
    reference for equal edges.
tap0_swing_at_0v_v
    Peak-to-peak swing of tap 0 at 600 MHz with band 7 and vctrl at 0 V, so
    the reference replica keeps running after vctrl has leaked to the rail.
dcv_step_nand_ps, dcv_step_nor_ps
    Change of the line delay when one extra unit of each form, placed on the
    out node of stage 4 (tap 4), is switched to its high capacitance state,
    at band 3 and the preset tap of code 7, read from stages 4 and 5.
step_prediction_error_pct
    Magnitude of the error of K times dC for the kept form (NAND2) against
    its measured step. dC is the difference of the swing-averaged
    capacitances (Chen, Chung and Lee, section 2, equation 1) from an ngspice
    sweep of the unit's small-signal capacitance over the node voltage. K is
    the delay change for a 2 fF capacitor on the same node.
cpu_s
    CPU seconds of the ngspice runs.

Standalone, --corner and --folder choose the point, and --plot draws delay
against vctrl for every band at the three sign-off corners.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point, band_code, figure, levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BANDS = 8
TRIM_START = 8
PRESET_BITS = 3
PRESET_CODES = 8
EDGE = 60e-12              # reference edges, 0 to 100 %
SOURCE_OHMS = 50
PERIOD = 2.0e-9            # input period, its half-wave passes the slowest stage whole
SETTLE = 7.0e-9            # bias settling after a vctrl step, vbp's time constant is 2.5 ns at vlow
BAND_SETTLE = 0.3e-9       # band straps settling after a band step, four time constants
STAGE_LONGEST = 0.5e-9     # longest stage delay a window must hold
SLOW_FACTOR = 3            # longer input period and windows for a line far slower than designed
START = 10.0e-9            # vbp shifts once the line switches and needs 10 ns at vlow
TSTEP = 33e-12             # largest time step, 60 a period
WINDOW_TSTEP = PERIOD / 50  # band sweep and varactor steps, 50 a period
PROBE = 2e-15              # capacitor for the node's delay sensitivity
LOCK_PERIOD = 1e-6 / 600   # tap edges are read where the line delay is nearest this
STEP_NODE = "tap4"         # out node of stage 4
STEP_STAGES = slice(3, 5)  # stages 4 and 5
STEP_BAND = 3
# A varactor unit outside the drawn stage gets its drv wire as an estimate,
# 1 um of metal1. The unit's own netlist holds none, since the stage's units
# are extracted and LVS refuses an ideal capacitor there.
DRV_WIRE = "0.1f"
LOADS = "equivalent"       # the bench's own decks

# The pump's amplifier bias enters through an NMOS diode of 4/1 um.
PUMP_INPUT = "XMampl ibias_amp ibias_amp 0 0 sg13_lv_nmos w=4u l=1u"
CORNERS_PLOTTED = ("fast_1p26V_m40C", "typ_1p20V_25C", "slow_1p14V_125C")

# Interpolator codes while the taps are loaded: command clock at 16, strobe at 40.
CMD_CODE = {"even": 0b0001, "odd": 0b0010, "leg": 0x00}
WRS_CODE = {"even": 0b0100, "odd": 0b0100, "leg": 0xFF}

# ------------------------------------------------------------------------------
# Tap loads
# ------------------------------------------------------------------------------
TAPS = [f"tap{k}" for k in range(9)]
LINE_CELLS = {"ref_buffer", "delay_line", "line_bias"}
SHARED_NETS = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp", **{tap: tap for tap in TAPS}}
CORE_OUTPUTS = {*(f"sample{k}" for k in range(1, 9)), "det", "ref_div", "vctrl_low", "vctrl_high",
                "cmd_clk", "wr_strobe", "cmd_ack", "wrs_ack"}


def load_levels():
    """Static level (1 high, 0 low) of every dll_core input that a tap's
    receiving block reads, as they stand while the loop runs locked."""
    level = {"pd_enable": 1, "hk_clk": 0, "det_enable": 0, "div_rst": 0,
             "det_select2": 0, "det_select1": 0, "det_select0": 0}
    for prefix, code in (("cmd_", CMD_CODE), ("wrs_", WRS_CODE)):
        for field, width in (("even", 4), ("odd", 4), ("leg", 8)):
            for bit in range(width):
                level[f"{prefix}{field}{bit}"] = (code[field] >> bit) & 1
        level[prefix + "enable"] = 1
        level[prefix + "req"] = 0
    return level


def core_instances(path=None):
    """Instances of dll_core as (name, nets, cell), and its port names."""
    path = Path(path or ROOT / "circuits" / "dll_core.sp")
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = [line for line in lines if line.lower().startswith(".subckt dll_core")]
    if len(header) != 1:
        raise SystemExit("dll_core.sp holds no single .subckt dll_core")
    ports = header[0].split()[2:]
    instances = []
    for line in lines:
        if line[0] in "Xx":
            tokens = line.split()
            instances.append((tokens[0], tokens[1:-1], tokens[-1]))
    if not instances:
        raise SystemExit("dll_core.sp holds no instances")
    return instances, ports


def tap_loads(skip=(), path=None):
    """Deck lines that load tap0 to tap8 exactly as dll_core does.

    Every dll_core instance that reads a tap, other than the reference
    buffer, the line and its bias, is placed with the same nets. Its other
    dll_core inputs are held static through 1 kohm at load_levels(), its
    outputs and internal nets are renamed load_<net>, vbn and vbp join the deck's line
    bias, and vss is node 0. Instance names in skip (as in dll_core, such as
    "Xspace") are left out for a bench that places that block itself.
    A dll_core input with no static level stops the bench."""
    instances, ports = core_instances(path)
    level = load_levels()
    lines, held = [], []
    for name, nets, cell in instances:
        if cell in LINE_CELLS or name in skip or not set(nets) & set(TAPS):
            continue
        mapped = []
        for net in nets:
            if net in SHARED_NETS:
                mapped.append(SHARED_NETS[net])
                continue
            if net in ports and net not in CORE_OUTPUTS:
                if net not in level:
                    raise SystemExit(f"tap load {name} reads dll_core input {net}, which has no static level")
                if net not in held:
                    held.append(net)
            mapped.append(f"load_{net}")
        lines.append(f"Xload_{name[1:]} {' '.join(mapped)} {cell}")
    if not lines:
        raise SystemExit("dll_core has no block that reads a tap")
    lines += [f"Rload_{net} load_{net} {'logic' if level[net] else '0'} 1k" for net in held]
    return lines


# ------------------------------------------------------------------------------
# Equivalent loads
# ------------------------------------------------------------------------------
LOADED_NETS = {*TAPS, "vbn", "vbp"}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
DEVICES = {*TRANSISTORS, "cap_cmim", "rppd", "rhigh", "rsil"}


def joined_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def cell_bodies(path):
    """{cell: (ports, element lines)} of every subcircuit in a cell netlist."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such cell netlist")
    cells, current = {}, None
    for line in joined_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells.setdefault(words[1], (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(line)
    return cells


def element_nodes(line):
    """Nodes and model of a kit device or capacitor line; None for others."""
    words = line.split()
    if words[0][0] in "Cc" and len(words) >= 4:
        return words[1:3], None
    if words[0][0] in "Xx":
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        return words[1:end - 1], words[end - 1]
    return None


def equivalent_loads(netlist, skip=(), path=None, allow_empty=False, nets=LOADED_NETS):
    """Deck lines that load tap0 to tap8, vbn and vbp with the devices that
    dll_core's other blocks hang on them, and the channel paths behind those
    devices as far as their gates are held.

    Every kit transistor, capacitor or resistor of a dll_core block (other
    than the reference buffer, the line and its bias) with a terminal on one
    of those nets is copied with its own sizes. Then every transistor whose
    drain or source meets a net of a copied device, and whose gate is on a
    rail, a line net or a dll_core input, is copied too, with the capacitors
    and resistors between those nets, until no more are found. A transistor whose gate is driven inside
    its block ends the path, and the net stays on the copies alone. A
    transistor whose gate is on such a path and whose other terminals are
    held is a gate capacitor there (the tap 8 dummy of phase_detector) and is
    copied as well. dll_core inputs are held at load_levels() through 1 kohm. Instances in skip are
    left out. A block holding any other element on the line's nets stops the
    bench, and so does finding no load at all unless allow_empty is set.
    nets narrows the loaded nets for a deck that drives only some taps."""
    instances, ports = core_instances(path)
    cells = cell_bodies(netlist)
    level = load_levels()
    lines, held = [], []
    for name, instance_nets, cell in instances:
        if cell in LINE_CELLS or name in skip:
            continue
        if cell not in cells:
            raise SystemExit(f"dll_core instance {name} is a {cell}, which the cell netlist does not hold")
        cell_ports, body = cells[cell]
        if len(cell_ports) != len(instance_nets):
            raise SystemExit(f"dll_core instance {name} has {len(instance_nets)} nets "
                             f"for {len(cell_ports)} ports of {cell}")
        outer = dict(zip(cell_ports, instance_nets))
        if not set(outer.values()) & set(nets):
            continue
        tag = name[1:]

        def loaded(net):
            return outer.get(net) in nets

        def held_level(net):
            core = outer.get(net)
            return core is not None and (core in nets or (core in ports and core not in CORE_OUTPUTS))

        def deck_net(net):
            if net not in outer:
                return f"eq_{tag}_{net}"
            core = outer[net]
            if core in SHARED_NETS:
                return SHARED_NETS[core]
            if core in ports and core not in CORE_OUTPUTS:
                if core not in level:
                    raise SystemExit(f"equivalent load of {name} reads dll_core input {core}, which has no static level")
                if core not in held:
                    held.append(core)
                return f"eq_in_{core}"
            return f"eq_{tag}_{core}"

        # devices on the line's nets
        elements = []
        for line in body:
            words = line.split()
            parsed = element_nodes(line)
            if parsed is None or (parsed[1] is not None and parsed[1] not in DEVICES):
                if any(loaded(net) for net in words[1:]):
                    raise SystemExit(f"{cell}: no equivalent load for '{line}'")
                continue
            elements.append((words, *parsed))
        kept = [any(loaded(net) for net in nodes) for words, nodes, model in elements]

        # channel paths behind them
        def channel(nodes, model):
            return [nodes[0], nodes[2]] if model in TRANSISTORS else nodes

        reached = set()
        grown = True
        while grown:
            for (words, nodes, model), keep in zip(elements, kept):
                if keep:
                    reached.update(net for net in channel(nodes, model) if not held_level(net))
            grown = False
            for index, (words, nodes, model) in enumerate(elements):
                if kept[index] or not set(channel(nodes, model)) & reached:
                    continue
                if model in TRANSISTORS and not held_level(nodes[1]):
                    continue
                if model not in TRANSISTORS and not all(
                        net in reached or held_level(net) for net in nodes):
                    continue
                kept[index] = grown = True

        # gate capacitors on those paths
        for index, (words, nodes, model) in enumerate(elements):
            if (not kept[index] and model in TRANSISTORS and nodes[1] in reached
                    and all(held_level(net) for net in (nodes[0], nodes[2], nodes[3]))):
                kept[index] = True

        for (words, nodes, model), keep in zip(elements, kept):
            if keep:
                rest = words[1 + len(nodes):]
                lines.append(" ".join([f"{words[0][0]}eq_{tag}_{words[0][1:]}", *map(deck_net, nodes), *rest]))
    if not lines and not allow_empty:
        raise SystemExit("dll_core holds no load on the line's nets")
    lines += [f"Req_in_{net} eq_in_{net} {'logic' if level[net] else '0'} 1k" for net in held]
    return lines


# ------------------------------------------------------------------------------
# Line decks
# ------------------------------------------------------------------------------

def band_pins():
    return " ".join(f"band{bit}" for bit in range(6, -1, -1))


def trim_pins():
    return " ".join(f"trim{k}_{bit}" for k in range(1, 9) for bit in range(3, -1, -1))


def plan(points, period=PERIOD, stage_longest=STAGE_LONGEST, start_settle=START):
    """Windows for (band, vctrl) points in order, as dicts of start, stop, band
    and vctrl. A window waits SETTLE after a vctrl step, or BAND_SETTLE after
    a band step alone (START in the first window, for the first edges to
    reach tap 8), then one period and the longest stage delay, so that one
    rising and one falling edge pass every stage."""
    windows, start, previous = [], 0.0, None
    for band, vctrl in points:
        if previous is None:
            settle = start_settle
        elif abs(vctrl - previous[1]) > 1e-6:
            settle = SETTLE
        else:
            settle = BAND_SETTLE
        stop = start + settle + period + stage_longest
        windows.append({"start": start, "stop": stop, "settle": settle, "band": band, "vctrl": vctrl})
        start, previous = stop, (band, vctrl)
    return windows


def steps(windows, key, value=lambda entry: entry):
    """PWL points holding each window's value, stepped 50 ps before its start."""
    points = []
    for index, window in enumerate(windows):
        level = value(window[key])
        begin = window["start"] if index == 0 else window["start"] + 50e-12
        points += [f"{begin:.4e} {level:.4f}", f"{window['stop']:.4e} {level:.4f}"]
    return "pwl(" + " ".join(points) + ")"


def deck_loads(point, loads):
    """Line loads for a deck. "equivalent" places equivalent_loads() alone.
    True places the receiving blocks whole (tap_loads) and the equivalent
    loads of the blocks that read no tap, such as the pump's copy of vbp."""
    if loads == "equivalent":
        return equivalent_loads(point.netlist)
    if loads is True:
        readers = [name for name, nets, cell in core_instances()[0] if set(nets) & set(TAPS)]
        return tap_loads() + equivalent_loads(point.netlist, skip=readers, allow_empty=True)
    if loads is False:
        return []
    raise ValueError(f"unknown kind of line load {loads!r}")


# The detector's and sampler's latches together left the operating point
# without a solution. 1 Gohm from every node to ground settles it and leaks
# 1 nA at most, against microamps in every bias branch.
def line_deck(point, windows, trims=None, preset=None, extra=(), period=PERIOD, record="line.txt",
              options="", loads=True, tstep=TSTEP):
    """Deck of the reference buffer, line, line_bias and deck_loads() over
    windows from plan(): the band code and vctrl step with the windows.

    trims is a list of eight codes, stage 1 first (all TRIM_START if None).
    With preset a code of 0 to 7, vctrl comes from that preset tap through the
    real bias mirror and preset switch onto the loop filter, and the windows'
    vctrl is unused. extra lines are added as they are."""
    trims = list(trims) if trims is not None else [TRIM_START] * 8
    if len(trims) != 8 or not all(0 <= code <= 15 for code in trims):
        raise SystemExit(f"trims must be eight codes of 0 to 15, not {trims}")
    if preset is not None:
        if isinstance(preset, bool) or preset not in range(PRESET_CODES):
            raise SystemExit(f"preset must be a code of 0 to {PRESET_CODES - 1}, not {preset!r}")
        control = [*levels("preset_code", PRESET_BITS, preset),
                   f"Xmirr  logic {preset_pins()} ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
                   PUMP_INPUT,
                   "Xpre   vctrl vpreset logic vdd 0 preset_switch",
                   "Xcap   vctrl 0 loop_filter"]
    else:
        control = [f"Vset   vctrl  0      {steps(windows, 'vctrl')}"]
    bands = []
    for bit in range(7):
        source = steps(windows, "band", lambda band, bit=bit: point.vdd * ((band_code(band) >> bit) & 1))
        bands += [f"Vband{bit} band_src{bit} 0 {source}", f"Rband{bit} band_src{bit} band{bit} 1k"]
    deck = [
        f"* delay line, {len(windows)} windows",
        point.includes(),
        f"Vdd    vdd    0      {point.vdd}",
        f"Vlogic logic  0      {point.vdd}",
        f"Vref   refsrc 0      pulse(0 {point.vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Rref   refsrc ref_in {SOURCE_OHMS}",
        *bands,
        *[line for k, code in enumerate(trims, 1) for line in levels(f"trim{k}_", 4, code)],
        f"Xref   ref_in tap0 vbn vbp {band_pins()} vdd 0 ref_buffer",
        f"Xline  {' '.join(TAPS)} vbn vbp {band_pins()} {trim_pins()} vdd 0 delay_line",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        *control,
        *deck_loads(point, loads),
        *extra,
        f".options method=trap rshunt=1e9 {options}".rstrip(),
        f".tran {tstep} {windows[-1]['stop']:.4e}",
        ".control",
        "run",
        f"wrdata {record} " + " ".join(f"v({tap})" for tap in TAPS) + " v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossings(time, v, level, rising=True):
    """Times where v crosses level, from the cubic through the two samples on
    either side of each crossing where there are four, else linear. A straight
    line between samples errs where the edge bends, which shows in steps of
    about a picosecond."""
    edges = measure.edges(time, v, level, rising)
    times = []
    for edge in edges:
        index = int(np.searchsorted(time, edge)) - 1
        if index < 1 or index + 2 >= time.size:
            times.append(edge)
            continue
        window = slice(index - 1, index + 3)
        fit = np.polyfit(time[window] - time[index], v[window] - level, 3)
        roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-18
                 and 0 <= root.real <= time[index + 1] - time[index]]
        times.append(time[index] + roots[0] if len(roots) == 1 else edge)
    return np.array(times)


def stage_edge(time, first, second, level, start, stop, rising):
    """Delay from the first edge of tap first after start to the next edge of
    the same sense at tap second, with both inside [start, stop]."""
    launch = crossings(time, first, level, rising)
    arrive = crossings(time, second, level, rising)
    for edge in launch[launch >= start]:
        later = arrive[arrive > edge]
        if later.size == 0 or later[0] > stop:
            break
        return later[0] - edge
    raise ValueError(f"no {'rising' if rising else 'falling'} edge pair inside {start * 1e9:.2f} to {stop * 1e9:.2f} ns")


def high_time(time, v, level, start, stop, period):
    """Length of the first high pulse of v that starts and ends inside
    [start, stop], or the period less the first whole low pulse where no high
    pulse fits, as for a window of one period and a stage delay."""
    rises = measure.edges(time, v, level)
    falls = measure.edges(time, v, level, rising=False)
    for first, second, sign in ((rises, falls, 1), (falls, rises, -1)):
        for edge in first[first >= start]:
            ends = second[second > edge]
            if ends.size == 0 or ends[0] > stop:
                break
            return ends[0] - edge if sign > 0 else period - (ends[0] - edge)
    raise ValueError(f"no whole pulse inside {start * 1e9:.2f} to {stop * 1e9:.2f} ns")


def rise_time(time, v, vdd, start):
    """20 to 80 % time of the first rising edge of v that crosses 20 % at or
    after start and reaches 80 % inside the record."""
    low = crossings(time, v, 0.2 * vdd)
    high = crossings(time, v, 0.8 * vdd)
    for edge in low[low >= start]:
        later = high[high > edge]
        if later.size:
            return float(later[0] - edge)
    raise ValueError(f"no whole rising edge after {start * 1e9:.2f} ns")


def whole_rise(time, v, vdd, start):
    """rise_time, or None where the record ends before a whole edge, so that
    benches which read no edge times keep their windows. edge_spread refuses
    None."""
    try:
        return rise_time(time, v, vdd, start)
    except ValueError:
        return None


def window_figures(time, taps, level, start, stop, period):
    """Line delay, stage delays, and tap 8 high share at a period equal to the
    line delay, from the edges inside one window. The bias is steady there, so
    stage k's delay is read from whichever edge passes it, and tap 8's high
    time is tap 0's plus every stage's falling less rising delay."""
    rises = [stage_edge(time, taps[k], taps[k + 1], level, start, stop, True) for k in range(8)]
    falls = [stage_edge(time, taps[k], taps[k + 1], level, start, stop, False) for k in range(8)]
    delay = sum(rises)
    if delay <= 0:
        raise ValueError("the line delay is not positive")
    high = high_time(time, taps[0], level, start, stop, period) - period / 2 + sum(falls) - sum(rises)
    return {"delay": delay, "stages": rises, "falls": falls, "duty": 0.5 + high / delay}


def run_windows(point, name, windows, trims=None, extra=(), options="", preset=None, loads=True, tstep=TSTEP,
                period=PERIOD):
    """Run a line deck over windows from plan() and return per window the
    delay (tap 0 to tap 8), the eight rising stage delays, the eight falling
    ones and the tap 8 high share at T equal to the delay."""
    record = f"{name}.txt"
    point.ngspice(name, line_deck(point, windows, trims, preset=preset, extra=extra, record=record,
                                  options=options, loads=loads, tstep=tstep, period=period))
    waves = measure.read_wrdata(point.folder / record, TAPS + ["vctrl"])
    taps = [waves[tap] for tap in TAPS]
    results = []
    for window in windows:
        entry = window_figures(waves["time"], taps, point.vdd / 2, window["start"] + window["settle"],
                               window["stop"], period)
        inside = (waves["time"] >= window["start"] + window["settle"]) & (waves["time"] <= window["stop"])
        entry["vctrl"] = float(np.mean(waves["vctrl"][inside]))
        entry["rises"] = [whole_rise(waves["time"], tap, point.vdd, window["start"] + window["settle"])
                          for tap in taps]
        results.append(entry)
    return results


def line_delay(point, band, trims=None, vctrl=None, name=None, code=None):
    """Delay from tap 0 to tap 8 and the eight stage delays (seconds) at a band
    and trims, with vctrl from a source, or with a preset code instead from
    that preset tap through the bias mirror and preset switch. Returns a dict
    of delay, stages (rising, stage 1 first), falls, duty and vctrl."""
    if (vctrl is None) == (code is None):
        raise SystemExit("line_delay takes either vctrl or a preset code")
    windows = plan([(band, 0.0 if vctrl is None else vctrl)])
    name = name or f"line_b{band}_" + (f"code{code}" if vctrl is None else f"{vctrl:.3f}")
    return run_windows(point, name, windows, trims, preset=code)[0]


def slow_plan(points):
    """plan() for a line far slower than designed: SLOW_FACTOR times the
    input period, stage delay and first wait."""
    return plan(points, SLOW_FACTOR * PERIOD, SLOW_FACTOR * STAGE_LONGEST, SLOW_FACTOR * START)


def run_order(point, order, trims=None, name="sweep", loads=True, tstep=TSTEP):
    """Window results of run_windows for each (band, vctrl) of order, in one
    transient. A line far slower than designed (a fault, or a corner outside
    the ranges) still gets its figures, from a slower input and longer windows."""
    try:
        return run_windows(point, name, plan(order), trims, loads=loads, tstep=tstep)
    except ValueError as error:
        print(f"{name}: {error}, run again with {SLOW_FACTOR}x longer windows", file=sys.stderr)
        period = SLOW_FACTOR * PERIOD
        return run_windows(point, name + "_slow", slow_plan(order), trims, period=period, loads=loads,
                           tstep=SLOW_FACTOR * tstep)


def sweep_entries(point, bands, vctrls, trims=None, name="sweep", loads=True, tstep=TSTEP):
    """Window results of run_windows for each band and vctrl, in one transient
    with the band and vctrl stepped. vctrl moves as seldom as it can, because
    the bias takes SETTLE after each step while a band step settles at once.
    Returns {band: [entry at each vctrl]}."""
    bands, vctrls = list(bands), list(vctrls)
    order = []
    for index, vctrl in enumerate(vctrls):
        run = bands if index % 2 == 0 else bands[::-1]
        order += [(band, vctrl) for band in run]
    results = run_order(point, order, trims, name, loads, tstep)
    table = {band: [None] * len(vctrls) for band in bands}
    for (band, vctrl), entry in zip(order, results):
        table[band][vctrls.index(vctrl)] = entry
    return table


def delay_sweep(point, bands, vctrls, trims=None, name="sweep"):
    """Delay (seconds) against vctrl for each band, one transient for all.
    Returns {band: [delay at each vctrl]}."""
    table = sweep_entries(point, bands, vctrls, trims, name)
    return {band: [entry["delay"] for entry in entries] for band, entries in table.items()}


# ------------------------------------------------------------------------------
# Bias mirror thresholds
# ------------------------------------------------------------------------------

def thresholds(point):
    """vlow, vhigh and the eight preset taps (code 0 first) of the bias mirror at
    the corner, loaded as in dll_core."""
    deck = [
        "* bias mirror thresholds",
        point.includes(),
        f"Vdd    vdd    0      {point.vdd}",
        *[f"Vcode{bit} preset_code{bit} 0 0" for bit in range(PRESET_BITS)],
        f"Xmirr  vdd {preset_pins()} ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
        PUMP_INPUT,
        ".control",
    ]
    for code in range(PRESET_CODES):
        deck += [f"alter vcode{bit} dc={point.vdd * ((code >> bit) & 1)}" for bit in range(PRESET_BITS)]
        deck += ["op", f'echo "preset{code} = $&v(vpreset)"']
    deck += ['echo "vlow = $&v(vlow)"', 'echo "vhigh = $&v(vhigh)"', ".endc", ".end"]
    log = point.ngspice("thresholds", "\n".join(deck) + "\n")
    found = {name: figure(log, name) for name in ("vlow", "vhigh")}
    found["preset"] = [figure(log, f"preset{code}") for code in range(PRESET_CODES)]
    ladder = [found["vhigh"], *found["preset"], found["vlow"]]
    if not (0.3 - 1e-3 <= found["vlow"] and found["vhigh"] <= point.vdd - 0.3 + 1e-3
            and all(upper > lower for upper, lower in zip(ladder, ladder[1:]))):
        raise SystemExit(f"thresholds out of order or outside the pump's range: {found}")
    return found


def preset_pins():
    """The bias mirror's preset code pins, MSB first."""
    return " ".join(f"preset_code{bit}" for bit in range(PRESET_BITS - 1, -1, -1))


# ------------------------------------------------------------------------------
# Figures from delays
# ------------------------------------------------------------------------------

def band_overlap(long_ends, short_ends):
    """Least overlap of adjacent bands in percent: L(n) - S(n + 1) over their mean."""
    long_ends, short_ends = np.asarray(long_ends, float), np.asarray(short_ends, float)
    if long_ends.size != short_ends.size or long_ends.size < 2:
        raise ValueError("need the long and short end of at least two bands")
    if not np.all(np.isfinite(long_ends)) or not np.all(np.isfinite(short_ends)) or np.any(short_ends <= 0):
        raise ValueError("band ends must be positive and finite")
    meet = (long_ends[:-1] + short_ends[1:]) / 2
    return float(np.min(100 * (long_ends[:-1] - short_ends[1:]) / meet))


def worst_duty(shares):
    """The high share farthest from 50 %, in percent."""
    shares = np.asarray(shares, float)
    if shares.size == 0 or not np.all(np.isfinite(shares)) or np.any((shares <= 0) | (shares >= 1)):
        raise ValueError("need high shares between 0 and 1")
    return float(shares[np.argmax(np.abs(shares - 0.5))] * 100)


def largest_step(delays):
    """Largest delay ratio between adjacent preset codes, less one, in percent."""
    delays = np.asarray(delays, float)
    if delays.size < 2 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("need at least two positive, finite delays")
    if not np.all(np.diff(delays) > 0):
        raise ValueError("the delay must rise from each preset code to the next")
    return float(100 * np.max(delays[1:] / delays[:-1] - 1))


def swing_average(volts, capacitance, vdd):
    """Swing-averaged capacitance, the integral of C over 0 to vdd divided by vdd."""
    volts, capacitance = np.asarray(volts, float), np.asarray(capacitance, float)
    if volts.size < 3 or volts.size != capacitance.size:
        raise ValueError("need at least three voltage and capacitance pairs of equal count")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(capacitance)) or not np.all(np.diff(volts) > 0):
        raise ValueError("voltages must rise and every value must be finite")
    if abs(volts[0]) > 1e-6 or abs(volts[-1] - vdd) > 1e-6:
        raise ValueError(f"the sweep must run from 0 to vdd = {vdd} V")
    return float(np.trapezoid(capacitance, volts) / vdd)


def prediction_error(sensitivity, delta_c, measured):
    """Magnitude of the error of sensitivity times delta_c against measured, percent."""
    if not measured or not np.isfinite(measured) or not np.isfinite(sensitivity * delta_c):
        raise ValueError("the measured step must be finite and not zero")
    return float(abs(100 * (sensitivity * delta_c - measured) / measured))


# ------------------------------------------------------------------------------
# Varactor runs
# ------------------------------------------------------------------------------

def capacitance_sweep(point, form, points=121):
    """Small-signal capacitance of one unit against node voltage, both ctrl states."""
    curves = {}
    for ctrl in (0, 1):
        deck = [
            f"* {form} capacitance, ctrl {ctrl}",
            point.includes(),
            f"Vdd    vdd    0      {point.vdd}",
            f"Vctl   ctrl   0      {point.vdd * ctrl}",
            "Vnode  node   0      dc 0 ac 1",
            f"Xunit  node   ctrl   vdd 0 {form} units=1",
            f"Cw_drv xunit.drv 0 {DRV_WIRE}",
            ".control",
            f"let volts = vector({points}) * {point.vdd} / {points - 1}",
            "let cap = volts * 0",
            "let k = 0",
            f"while k < {points}",
            "  alter Vnode dc = volts[k]",
            "  ac lin 1 100meg 100meg",
            "  let cap[k] = -imag(i(Vnode)) / (2 * pi * 100e6)",
            "  setplot const",
            "  let k = k + 1",
            "end",
            "print volts cap",
            ".endc",
            ".end",
        ]
        log = point.ngspice(f"cap_{form}_{ctrl}", "\n".join(deck) + "\n")
        rows = re.findall(r"^\d+\t([-+0-9.eE]+)\t([-+0-9.eE]+)\s*$", log, re.M)
        if len(rows) != points:
            raise SystemExit(f"{form} capacitance sweep gave {len(rows)} of {points} points")
        table = np.array(rows, dtype=float)
        curves[ctrl] = swing_average(table[:, 0], table[:, 1], point.vdd)
    return curves


def varactor_steps(point, vctrl):
    """Line delay steps of one extra NAND2 and one NOR2 unit on STEP_NODE, and
    the node's delay sensitivity to a PROBE capacitor, at STEP_BAND and vctrl."""
    try:
        return steps_at(point, vctrl, plan([(STEP_BAND, vctrl)] * 3), PERIOD)
    except ValueError as error:
        print(f"steps: {error}, run again with {SLOW_FACTOR}x longer windows", file=sys.stderr)
        return steps_at(point, vctrl, slow_plan([(STEP_BAND, vctrl)] * 3), SLOW_FACTOR * PERIOD)


def steps_at(point, vctrl, windows, period):
    """varactor_steps over the given three windows and input period."""
    for window in windows[1:]:
        window["settle"] = BAND_SETTLE
    nand_on, nor_on = windows[1]["start"], windows[2]["start"]
    vdd = point.vdd
    extra = [
        f"Vnand  nand_ctrl 0 pwl(0 0 {nand_on:.4e} 0 {nand_on + 50e-12:.4e} {vdd} "
        f"{nor_on:.4e} {vdd} {nor_on + 50e-12:.4e} 0)",
        f"Vnor   nor_ctrl  0 pwl(0 {vdd} {nor_on:.4e} {vdd} {nor_on + 50e-12:.4e} 0)",
        "Rnand  nand_ctrl nand_gate 1k",
        "Rnor   nor_ctrl  nor_gate  1k",
        f"Xnand  {STEP_NODE} nand_gate vdd 0 dcv_nand2 units=1",
        f"Xnor   {STEP_NODE} nor_gate  vdd 0 dcv_nor2 units=1",
        f"Cw_nand xnand.drv 0 {DRV_WIRE}",
        f"Cw_nor  xnor.drv  0 {DRV_WIRE}",
    ]
    base, nand, nor = run_windows(point, "steps", windows, extra=extra, tstep=WINDOW_TSTEP, period=period,
                                  loads=LOADS)
    probed = run_windows(point, "probe", windows[:1], extra=extra + [f"Cprobe {STEP_NODE} 0 {PROBE}"],
                         tstep=WINDOW_TSTEP, period=period, loads=LOADS)[0]

    # Only the stage that drives the node and the one it drives move, so the
    # other six stages' reading noise is left out.
    def near(entry):
        return sum(entry["stages"][STEP_STAGES])
    sensitivity = (near(probed) - near(base)) / PROBE
    return near(nand) - near(base), near(nor) - near(base), sensitivity


def replica_swing(point):
    """Swing of tap 0 (volts, peak to peak) at 600 MHz with band 7 and vctrl
    at 0 V, over the last three of eight periods. Stages 1 and 2 stand for
    the line, since tap 0 sees only stage 1 and what stage 1 drives."""
    period = 1e-6 / 600
    stage_trims = [" ".join(f"trim{k}_{bit}" for bit in range(3, -1, -1)) for k in (1, 2)]
    deck = [
        "* reference replica at vctrl = 0 V",
        point.includes(),
        f"Vdd    vdd    0      {point.vdd}",
        f"Vlogic logic  0      {point.vdd}",
        f"Vref   refsrc 0      pulse(0 {point.vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Rref   refsrc ref_in {SOURCE_OHMS}",
        "Vset   vctrl  0      0",
        *levels("band", 7, band_code(BANDS - 1)),
        *[line for k in (1, 2) for line in levels(f"trim{k}_", 4, TRIM_START)],
        f"Xref   ref_in tap0 vbn vbp {band_pins()} vdd 0 ref_buffer",
        f"Xs1    tap0 tap1 vbn vbp {band_pins()} {stage_trims[0]} vdd 0 delay_stage",
        f"Xs2    tap1 tap2 vbn vbp {band_pins()} {stage_trims[1]} vdd 0 delay_stage",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        *equivalent_loads(point.netlist, nets={"tap0", "tap1", "vbn", "vbp"}),
        ".options method=trap rshunt=1e9",
        f".tran {TSTEP} {8 * period:.4e}",
        ".control",
        "run",
        "wrdata replica.txt v(tap0) v(tap1)",
        ".endc",
        ".end",
    ]
    point.ngspice("replica", "\n".join(deck) + "\n")
    waves = measure.read_wrdata(point.folder / "replica.txt", ["tap0", "tap1"])
    return float(np.ptp(waves["tap0"][waves["time"] >= 5 * period]))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(point):
    """All figures at the point's corner, as name and value pairs."""
    levels_v = thresholds(point)
    presets = levels_v["preset"]
    bands = list(range(BANDS))
    order = ([(band, levels_v["vhigh"]) for band in bands[::-1]] + [(0, volts) for volts in presets]
             + [(band, levels_v["vlow"]) for band in bands])
    entries = run_order(point, order, name="bands", loads=LOADS, tstep=WINDOW_TSTEP)
    high = [entry["delay"] for entry in entries[:BANDS]][::-1]
    coded = [entry["delay"] for entry in entries[BANDS:BANDS + PRESET_CODES]]
    low = [entry["delay"] for entry in entries[BANDS + PRESET_CODES:]]

    figures = {
        "vlow_v": levels_v["vlow"], "vhigh_v": levels_v["vhigh"],
        "shortest_delay_ps": min(high) * 1e12,
        "longest_delay_ps": max(low) * 1e12,
        "band_overlap_pct": band_overlap(low, high),
    }
    for band in bands:
        figures[f"band{band}_high_ps"] = high[band] * 1e12
        figures[f"band{band}_low_ps"] = low[band] * 1e12
    for code, (volts, delay) in enumerate(zip(presets, coded)):
        figures[f"preset{code}_v"] = volts
        figures[f"preset{code}_delay_ps"] = delay * 1e12
    figures["preset_step_pct"] = largest_step(coded)
    figures["tap8_duty_high_pct"] = worst_duty([entries[BANDS - 1 - band]["duty"] for band in bands])
    figures["tap8_duty_low_pct"] = worst_duty([entries[BANDS + PRESET_CODES + band]["duty"] for band in bands])

    # tap edges near lock
    preset_entries = entries[BANDS:BANDS + PRESET_CODES]
    locked = min(preset_entries, key=lambda entry: abs(entry["delay"] - LOCK_PERIOD))
    figures["tap_edge_spread_ps"] = edge_spread(locked["rises"]) * 1e12
    for tap, rise in zip(TAPS, locked["rises"]):
        figures[f"{tap}_edge_ps"] = rise * 1e12
    print_edges({"band 0 vhigh": entries[BANDS - 1], "near lock": locked, "band 7 vlow": entries[-1]})

    figures["tap0_swing_at_0v_v"] = replica_swing(point)

    step_nand, step_nor, sensitivity = varactor_steps(point, presets[-1])
    nand = capacitance_sweep(point, "dcv_nand2")
    nor = capacitance_sweep(point, "dcv_nor2")
    figures["dcv_step_nand_ps"] = step_nand * 1e12
    figures["dcv_step_nor_ps"] = step_nor * 1e12
    figures["dcv_nand_dc_ff"] = (nand[1] - nand[0]) * 1e15
    figures["dcv_nor_dc_ff"] = (nor[0] - nor[1]) * 1e15
    figures["node_sensitivity_ps_per_ff"] = sensitivity * 1e-3
    figures["step_prediction_error_pct"] = prediction_error(sensitivity, nand[1] - nand[0], step_nand)
    figures["cpu_s"] = point.cpu
    print(point.cache_note(), file=sys.stderr)
    curves = {band: ([levels_v["vhigh"], levels_v["vlow"]], [high[band], low[band]]) for band in bands}
    curves[0] = ([levels_v["vhigh"], *presets, levels_v["vlow"]], [high[0], *coded, low[0]])
    return figures, curves


def edge_spread(rises):
    """Largest less least rise time over the nine taps."""
    if any(rise is None for rise in rises):
        raise ValueError("a tap has no whole rising edge in the window")
    rises = np.asarray(rises, float)
    if rises.size != len(TAPS) or not np.all(np.isfinite(rises)) or np.any(rises <= 0):
        raise ValueError(f"need {len(TAPS)} positive, finite rise times")
    return float(np.ptp(rises))


def print_edges(windows):
    """Table on stderr of each tap's 20 to 80 % rise time in named windows."""
    print("20-80 % rise (ps)  " + " ".join(f"{tap:>6s}" for tap in TAPS) + "   delay_ps", file=sys.stderr)
    for name, entry in windows.items():
        print(f"{name:18s} " + " ".join("  none" if rise is None else f"{rise * 1e12:6.1f}" for rise in entry["rises"])
              + f"   {entry['delay'] * 1e12:8.1f}", file=sys.stderr)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def plot(path, runs):
    """Delay against vctrl for every band at each corner of runs, a list of
    (corner, curves) from bench(), as one small PNG. Band 0 carries the
    preset taps between its ends."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.2), sharey=True, dpi=80)
    for axis, (corner, curves) in zip(axes, runs):
        for band, (volts, delays) in curves.items():
            axis.plot(volts, [delay * 1e9 for delay in delays], marker=".", label=f"band {band}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tap 0 to tap 8 delay (ns)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Line with the drawn stage extracted, equivalent tap loads, benches/line.py --plot", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(spice_env.CORNERS))
    parser.add_argument("--folder", default="build/line")
    parser.add_argument("--plot", help="run the three sign-off corners and draw delay against vctrl to this PNG")
    args = parser.parse_args()
    if args.plot:
        runs = []
        for corner in CORNERS_PLOTTED:
            point = Point(corner, None, Path(args.folder) / corner)
            figures, curves = bench(point)
            print(f"* {corner}")
            print_figures(figures)
            runs.append((corner, curves))
        plot(args.plot, runs)
        return
    if args.corner:
        point = Point(args.corner, None, Path(args.folder) / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        point = Point()
    else:
        parser.error("--corner is needed outside signoff")
    try:
        figures, _ = bench(point)
    except ValueError as error:
        raise SystemExit(f"line bench: {error}") from None
    print_figures(figures)


if __name__ == "__main__":
    main()
