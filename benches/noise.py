#!/usr/bin/env python3
# ==============================================================================
# noise.py : impulse sensitivity and device noise of the strobe path
# ==============================================================================
"""Noise runs of the model bench at 600 MHz.

The line, the reference buffer, line_bias, the loop capacitor and the strobe's
interpolator and output buffer run in one transient at the band and vctrl that
the fitted model locks at, every tap loaded as in dll_core. Small charge kicks
on the nodes of each block, one kick per block and cycle, give the shift of
the edges they move against a kick-free run. The blocks are then held at the
node voltages of that run at the phases of the kicks, and .noise reads each
node's short-circuit noise current through a current-controlled source. The
pump's noise current into vctrl comes from .noise with the pump's switches
on and off. model/noise.py takes these through the loop to the strobe.

ngspice devices are silent in transient, so the figures are estimates from
simulated sensitivities and device noise.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# This folder holds a script named model.py, so the project's root must come
# first while the model package is imported.
sys.path[:] = [str(ROOT), str(HERE)] + [path for path in sys.path if path not in (str(ROOT), str(HERE), "")]

from model import noise as noise_model  # noqa: E402
from model.fit import figures  # noqa: E402

import interp  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
from point import band_code, levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
STEPS_PER_PERIOD = 200     # largest time step T/200, trap rule
# Each stage's edge drifts by about 0.04 ps over the first 20 cycles as the
# varactors' floating stack nodes settle, so every sixth cycle is left free
# of kicks and the baseline is interpolated through those cycles.
WARM_CYCLES = 3
FREE_EVERY = 6
KICKS = 20                 # kicks on each line node
KICK_WIDTH = 6e-12         # triangle of current, base width
KICK_SHARE = 0.002         # kick charge, share of the node's C * vdd at rest
LINEAR_SCALE = 2           # one kick repeated at twice the charge
LINEAR_BAND = 0.1          # the doubled kick must move its edge 2 times, within 10 %
GRADING = 4.0              # kick phases crowd round the node's edge, sinh spacing
STROBE_POSITION = 4        # between taps 1 and 2, four legs on each
STROBE_CYCLES = 2
ACTIVE = (-50e-12, 100e-12)  # noise read at kicks from the slew's start less 50 ps to 100 ps past the edge
STROBE_POINTS = 4          # bias points along each strobe node's edge
LOAD_FF = 150
STAGES_IN_LINE = 8
NOISE_SWEEP = "dec 2 1e4 1e9"
BIAS_SWEEP = "dec 3 1e3 2e10"
CAP_FREQUENCY = 1e8        # node capacitance from its admittance here
SOURCE_OHMS = line.SOURCE_OHMS
EDGE = line.EDGE

# Cells flattened into the deck, so their inner nodes can be kicked and held.
# A cell with parameters stays an instance.
LEVEL_FILES = [ROOT / "circuits" / "delay_line.sp"]


# ------------------------------------------------------------------------------
# Flattened cells
# ------------------------------------------------------------------------------

def cell_texts(paths):
    """{cell: (ports, parameters, element lines)} of every subcircuit in the files."""
    cells, current = {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"{path}: no such netlist")
        for text in line.joined_lines(path.read_text()):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                parameters = [word for word in words[2:] if "=" in word]
                current = cells.setdefault(words[1], (ports, parameters, []))
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current[2].append(text)
    return cells


def flatten(cells, cell, prefix, nets):
    """Element lines of one cell with its ports on nets, its inner nodes and
    elements renamed prefix_name. Project cells without parameters inside it
    are flattened in turn; kit devices and cells with parameters stay
    instances. A body line of another kind stops the bench."""
    if cell not in cells:
        raise SystemExit(f"no subcircuit {cell} in the netlist")
    ports, parameters, body = cells[cell]
    if parameters or any(text.split()[0].lower() == ".param" for text in body):
        raise SystemExit(f"{cell} takes parameters and cannot be flattened")
    if len(nets) != len(ports):
        raise SystemExit(f"{cell} has {len(ports)} ports, {len(nets)} nets given")
    mapping = dict(zip(ports, nets))

    def net(node):
        return node if node == "0" else mapping.get(node, f"{prefix}_{node}")

    lines = []
    for text in body:
        words = text.split()
        name, kind = words[0], words[0][0].upper()
        if kind == "X":
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            model, nodes = words[end - 1], words[1:end - 1]
            inner = cells.get(model)
            if inner is not None and not inner[1] and end == len(words):
                lines += flatten(cells, model, f"{prefix}_{name[1:]}", [net(node) for node in nodes])
                continue
            lines.append(" ".join([f"X{prefix}_{name[1:]}", *map(net, nodes), *words[end - 1:]]))
        elif kind in "RCL" and len(words) >= 4:
            lines.append(" ".join([f"{kind}{prefix}_{name[1:]}", net(words[1]), net(words[2]), *words[3:]]))
        else:
            raise SystemExit(f"{cell}: cannot flatten '{text}'")
    return lines


def gate_nodes(lines):
    """Nodes of flattened lines that drive a transistor gate."""
    gates = set()
    for text in lines:
        words = text.split()
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        if words[0][0] in "Xx" and words[end - 1] in line.TRANSISTORS:
            gates.add(words[2])
    return gates


def nodes_of(lines):
    """Every node named in flattened lines."""
    found = set()
    for text in lines:
        words = text.split()
        if words[0][0] in "Xx":
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            found.update(words[1:end - 1])
        else:
            found.update(words[1:3])
    return found




def channels(lines):
    """(drain, gate, source) of every kit transistor in flattened lines."""
    found = []
    for text in lines:
        words = text.split()
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        if words[0][0] in "Xx" and words[end - 1] in line.TRANSISTORS:
            found.append((words[1], words[2], words[3]))
    return found


def path_nodes(lines, output, switching, rails=("vdd", "0")):
    """Switching nodes whose edges lead to output: output itself, then every
    switching gate of a transistor in the channel-connected group of a node
    already found, back to the block's inputs."""
    devices = channels(lines)
    found, queue = [output], [output]
    while queue:
        node = queue.pop()
        group, edge = {node}, [node]
        while edge:
            current = edge.pop()
            for drain, gate, source in devices:
                for near, far in ((drain, source), (source, drain)):
                    if near == current and far not in rails and far not in group and far not in found:
                        group.add(far)
                        edge.append(far)
        for drain, gate, source in devices:
            if (drain in group or source in group) and gate in switching and gate not in found:
                found.append(gate)
                queue.append(gate)
    return found


# ------------------------------------------------------------------------------
# Operating point and decks
# ------------------------------------------------------------------------------

@dataclass
class Kick:
    """One charge kick: node, time and charge."""
    node: str
    time: float
    charge: float


def kick_sources(kicks):
    """One current source a node, a triangle of KICK_WIDTH per kick."""
    by_node = {}
    for kick in sorted(kicks, key=lambda kick: kick.time):
        by_node.setdefault(kick.node, []).append(kick)
    lines = []
    for index, (node, entries) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for kick in entries:
            peak = 2 * kick.charge / KICK_WIDTH
            points += [f"{kick.time:.6e} 0", f"{kick.time + KICK_WIDTH / 2:.6e} {peak:.6e}",
                       f"{kick.time + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def phase_offsets(count, period, grading=GRADING):
    """Kick times from a node's edge over one period, crowded round the edge."""
    u = -1 + (np.arange(count) + 0.5) * 2 / count
    return 0.5 * period * np.sinh(grading * u) / math.sinh(grading)


class Setup:
    """The operating point, flattened blocks and deck pieces of the noise runs."""

    def __init__(self, point, band, vctrl, position=STROBE_POSITION):
        self.point, self.band, self.vctrl, self.position = point, band, vctrl, position
        self.period, self.vdd = point.period, point.vdd
        self.cells = cell_texts([point.netlist, *LEVEL_FILES])
        self.bands = [f"band{bit}" for bit in range(6, -1, -1)]
        self.blocks = {
            "ref": flatten(self.cells, "ref_buffer", "ref", self.nets("ref_buffer", {})),
            "stage1": flatten(self.cells, "delay_stage", "s1", self.stage_nets(1)),
            "stage2": flatten(self.cells, "delay_stage", "s2", self.stage_nets(2)),
            "strobe": flatten(self.cells, "interpolator", "wrs", self.strobe_nets())
            + flatten(self.cells, "output_buffer", "buf", self.nets("output_buffer", {"in": "strobe_in",
                                                                                       "out": "wr_strobe"})),
        }
        self.vbn = self.vbp = None

    def netlist_kind(self):
        """Where the stage comes from: an extraction carries junction areas on its devices."""
        body = self.cells["delay_stage"][2] if "delay_stage" in self.cells else []
        extracted = any(" ad=" in text for text in body)
        return "delay stage extracted (capacitance), other blocks schematic" if extracted else "schematic"

    def nets(self, cell, mapping):
        if cell not in self.cells:
            raise SystemExit(f"no subcircuit {cell} in the netlist")
        return [mapping.get(port, "0" if port == "vss" else port) for port in self.cells[cell][0]]

    def stage_nets(self, stage):
        mapping = {"in": f"tap{stage - 1}", "out": f"tap{stage}"}
        mapping.update({f"trim{bit}": f"trim{stage}_{bit}" for bit in range(4)})
        return self.nets("delay_stage", mapping)

    def strobe_nets(self):
        mapping = {"out": "strobe_in", "ack": "strobe_ack"}
        for port in self.cells.get("interpolator", ([], [], []))[0]:
            if port[:4] in ("even", "odd", "leg") or port[:3] in ("odd", "leg") or port in ("req", "enable"):
                mapping[port] = f"code_{port}"
        return self.nets("interpolator", mapping)

    def header(self, title):
        return [f"* {title}", self.point.includes(), f"Vdd    vdd    0      {self.vdd}",
                f"Vlogic logic  0      {self.vdd}", *levels("band", 7, band_code(self.band))]

    def trims(self, stages):
        return [text for stage in stages for text in levels(f"trim{stage}_", 4, line.TRIM_START)]

    def code_lines(self):
        """Interpolator pins at the strobe position through 1 kohm, enabled, no request."""
        even, odd, leg = interp.position_code(self.position)
        lines = levels("code_even", 4, even) + levels("code_odd", 4, odd) + levels("code_leg", 8, leg)
        return lines + ["Rcode_req code_req 0 1k", "Rcode_enable code_enable logic 1k"]

    def latch_nodes(self):
        text = interp.initial_nodes(interp.position_code(self.position), 1, self.vdd)
        return text.replace("v(xinterp.", "v(wrs_")

    def bias_sources(self):
        """vbn and vbp copied from a line_bias with no load, so the stages'
        edges do not move them and their noise is counted apart."""
        return ["Xbias0 vctrl vbn0 vbp0 logic vdd 0 line_bias", f"Vctrl  vctrl  0      {self.vctrl:.6f}",
                "Ebn    vbn    0      vbn0 0 1", "Ebp    vbp    0      vbp0 0 1"]

    def tran(self, stop):
        step = self.period / STEPS_PER_PERIOD
        return [".options method=trap", f".tran {step:.6e} {stop:.6e} 0 {step:.6e}"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def line_deck(setup, title, kicks, cycles, record, signals, capacitances=()):
    """Reference buffer, stages 1 and 2 with their taps loaded as in dll_core,
    vbn and vbp from sources, and kicks. After the run, the capacitance of
    each node in capacitances at rest, from an ac current into it."""
    period = setup.period
    probes = [f"Icap_{node} 0 {node} dc 0 ac 0" for node in capacitances]
    readings = []
    for node in capacitances:
        readings += [f"alter icap_{node} ac=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                     f"let cap = imag(1/v({node}))/(2*pi*{CAP_FREQUENCY:g})", f"echo \"cap_{node} = $&cap\"",
                     f"alter icap_{node} ac=0"]
    lines = setup.header(title) + setup.trims((1, 2)) + setup.bias_sources() + [
        f"Vref   refsrc 0      pulse(0 {setup.vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        f"Rref   refsrc ref_in {SOURCE_OHMS}",
        *setup.blocks["ref"], *setup.blocks["stage1"], *setup.blocks["stage2"],
        *line.equivalent_loads(setup.point.netlist, nets={"tap0", "tap1", "tap2"}),
        *kick_sources(kicks), *probes,
        *setup.tran(cycles * period),
        ".control", "run", f"wrdata {record} {' '.join(f'v({node})' for node in signals)}", *readings,
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(point, record, names):
    try:
        return measure.read_wrdata(point.folder / record, names)
    except ValueError as error:
        raise SystemExit(str(error)) from None


def rising_edges(waves, name, level):
    return line.crossings(waves["time"], waves[name], level, rising=True)


def by_cycle(edges, period, first):
    """Edges keyed by the cycle they fall in, cycle 0 starting at first."""
    cycles = np.floor((np.asarray(edges) - first) / period).astype(int)
    if np.unique(cycles).size != cycles.size:
        raise SystemExit("two edges of one signal fall in one cycle")
    return dict(zip(cycles.tolist(), np.asarray(edges).tolist()))


def edge_before(time, v, level, observed, period):
    """Time, sense and slope of the last crossing of v before observed,
    within half a period."""
    best = None
    for rising in (True, False):
        for edge in line.crossings(time, v, level, rising):
            if observed - period / 2 < edge < observed and (best is None or edge > best[0]):
                best = (edge, rising)
    if best is None:
        raise SystemExit(f"no crossing within half a period before {observed * 1e9:.3f} ns")
    edge, rising = best
    index = int(np.searchsorted(time, edge))
    slope = (v[index] - v[index - 1]) / (time[index] - time[index - 1])
    return edge, rising, abs(slope)


def slew_start(time, v, edge, rising, vdd, period, share=0.1):
    """Last time before edge at which v was within share of vdd of the rail it leaves."""
    window = (time >= edge - period / 2) & (time <= edge)
    start_level = v[window].min() if rising else v[window].max()
    near = np.abs(v - start_level) <= share * vdd
    candidates = time[window & near]
    if candidates.size == 0:
        raise SystemExit("the node never sits near a rail before its edge")
    return float(candidates[-1])


# ------------------------------------------------------------------------------
# Held-node noise decks
# ------------------------------------------------------------------------------

@dataclass
class NoisePoint:
    """One .noise run: the node read, its tag, and the held node voltages."""
    node: str
    tag: str
    voltages: dict
    gains: bool = False
    capacitance: bool = False


def holding_deck(setup, title, body, held, points):
    """Deck that holds every node in held at each point's voltages and reads
    the short-circuit noise current of the point's node through a CCVS, the
    change of that current per volt of vbn and vbp, and the node's
    capacitance where asked."""
    sources = [f"Vh_{node} {node} 0 dc 0" for node in held]
    sensed = sorted({point.node for point in points})
    senses = [f"Hs_{node} sense_{node} 0 Vh_{node} 1" for node in sensed]
    lines = setup.header(title) + [f"Vbn    vbn    0      dc {setup.vbn:.6f} ac 0",
                                   f"Vbp    vbp    0      dc {setup.vbp:.6f} ac 0 90",
                                   *body, *sources, *senses, ".control"]
    for point in points:
        lines += [f"alter vh_{node} dc={point.voltages[node]:.6f}" for node in held]
        # the node's own source is the input the noise is referred to; only the output is read
        lines += [f"alter vh_{point.node} ac=1", f"noise v(sense_{point.node}) vh_{point.node} {NOISE_SWEEP}",
                  "setplot previous", f"wrdata noise_{point.tag}.txt onoise_spectrum"]
        if point.capacitance:
            lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let cap = -imag(i(vh_{point.node}))/(2*pi*{CAP_FREQUENCY:g})",
                      f"echo \"cap_{point.tag} = $&cap\""]
        lines.append(f"alter vh_{point.node} ac=0")
        if point.gains:
            # vbp's ac is in quadrature, so one run reads both gains at 1 kHz
            lines += ["alter vbn ac=1", "alter vbp ac=1", "ac lin 1 1e3 1e3",
                      f"let gain = real(i(vh_{point.node}))", f"echo \"gn_{point.tag} = $&gain\"",
                      f"let gain = imag(i(vh_{point.node}))", f"echo \"gp_{point.tag} = $&gain\"",
                      "alter vbn ac=0", "alter vbp ac=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_holding(setup, name, title, body, held, points):
    """Run a holding deck; returns per point (frequency, density A^2/Hz) and
    the echoed gains and capacitances."""
    log = setup.point.ngspice(name, holding_deck(setup, title, body, held, points))
    spectra = {}
    for point in points:
        waves = read(setup.point, f"noise_{point.tag}.txt", ["density"])
        spectra[point.tag] = (waves["time"], waves["density"] ** 2)
    names = [f"{kind}_{point.tag}" for point in points if point.gains for kind in ("gn", "gp")]
    names += [f"cap_{point.tag}" for point in points if point.capacitance]
    return spectra, figures(log, names)


# ------------------------------------------------------------------------------
# Line: kicks and node noise
# ------------------------------------------------------------------------------

@dataclass
class Node:
    """What the model needs of one node: kick times from the node's edge, the
    edge shift per charge, the noise current's white and flicker terms and
    the change of its current per volt of vbn and vbp at those times."""
    name: str
    offsets: np.ndarray
    sensitivity: np.ndarray = None
    white: np.ndarray = None
    flicker: np.ndarray = None
    gain_n: np.ndarray = None
    gain_p: np.ndarray = None
    capacitance: float = None
    edge: float = None
    slope: float = None
    start: float = None
    extra: dict = field(default_factory=dict)


LINE_SIGNALS = ["ref_in", "ref_drive", "ref_R_mid", "tap0", "s1_mid", "tap1", "s2_mid", "tap2"]
LINE_NODES = {"s1_mid": "tap2", "tap1": "tap2"}
SLOPE_NODES = {"ref_drive": "tap0"}


def line_nodes(setup):
    """Kick-free run, the kicked run, then the noise of each node at its kick
    phases. Returns the Node records, the kick-free waves, the numerical floor
    of the edge readings, the doubled kick's ratio and the largest back
    shift of tap 0."""
    point, period, vdd = setup.point, setup.period, setup.vdd
    body = setup.blocks["ref"] + setup.blocks["stage1"] + setup.blocks["stage2"]
    for name in LINE_SIGNALS:
        if name not in nodes_of(body):
            raise SystemExit(f"the line deck has no node {name} to kick or hold")
    body += line.equivalent_loads(point.netlist, nets={"tap0", "tap1", "tap2"})
    held = sorted((gate_nodes(body) | {"ref_in", "tap0", "tap1", "tap2"}) - {"vdd", "0", "logic", "vbn", "vbp"}
                  - set(setup.bands) - {f"trim{s}_{b}" for s in (1, 2) for b in range(4)})
    recorded = list(dict.fromkeys(LINE_SIGNALS + held + ["vbn", "vbp"]))

    # kick-free run
    cycles = 2
    log = point.ngspice("noise_line_free", line_deck(setup, "line, kick-free", [], cycles, "noise_line_free.txt",
                                                     recorded, capacitances=list(LINE_NODES)))
    rest = figures(log, [f"cap_{name}" for name in LINE_NODES])
    waves = read(point, "noise_line_free.txt", recorded)
    time = waves["time"]
    setup.vbn, setup.vbp = float(np.mean(waves["vbn"])), float(np.mean(waves["vbp"]))
    cycle = 1
    observed = {tap: by_cycle(rising_edges(waves, tap, vdd / 2), period, period / 4) for tap in ("tap0", "tap2")}
    nodes = {}
    for name, tap in {**LINE_NODES, **SLOPE_NODES}.items():
        if cycle not in observed[tap]:
            raise SystemExit(f"{tap} has no rising edge in cycle {cycle} of the kick-free run")
        edge, rising, slope = edge_before(time, waves[name], vdd / 2, observed[tap][cycle], period)
        begin = slew_start(time, waves[name], edge, rising, vdd, period)
        offsets = phase_offsets(KICKS, period) if name in LINE_NODES else np.linspace(begin - edge, 0, STROBE_POINTS)
        nodes[name] = Node(name, offsets, edge=edge, slope=slope, start=begin)
        if name in LINE_NODES:
            if rest[f"cap_{name}"] <= 0:
                raise SystemExit(f"{name} reads no capacitance at rest")
            nodes[name].capacitance = rest[f"cap_{name}"]

    floor, ratio, back = kicked_run(setup, {name: nodes[name] for name in LINE_NODES})

    # node noise inside each node's active window
    points, read_at = [], {}
    for name, node in nodes.items():
        low, high = node.start - node.edge + ACTIVE[0], ACTIVE[1]
        chosen = [index for index, offset in enumerate(node.offsets) if low <= offset <= high]
        chosen = sorted(set(chosen) | {0, node.offsets.size - 1})
        nearest = int(np.argmin(np.abs(node.offsets)))
        read_at[name] = chosen
        for index in chosen:
            at = node.edge + node.offsets[index]
            voltages = {hold: float(np.interp(at, time, waves[hold])) for hold in held}
            points.append(NoisePoint(name, f"{name}_{index}", voltages, gains=name in LINE_NODES,
                                     capacitance=index == nearest))
    spectra, values = run_holding(setup, "noise_line_nodes", "line nodes held at the kick phases",
                                  setup.trims((1, 2)) + body, held, points)
    for name, node in nodes.items():
        chosen = read_at[name]
        fill = [min(chosen, key=lambda index: abs(node.offsets[index] - offset)) for offset in node.offsets]
        terms = {index: noise_terms(*spectra[f"{name}_{index}"]) for index in chosen}
        node.flicker = np.array([terms[index][0] for index in fill])
        node.white = np.array([terms[index][1] for index in fill])
        if name in LINE_NODES:
            # away from the window the node sits at a rail and its gains are taken as zero
            node.gain_n = np.array([values[f"gn_{name}_{index}"] if index in chosen else 0.0
                                    for index in range(node.offsets.size)])
            node.gain_p = np.array([values[f"gp_{name}_{index}"] if index in chosen else 0.0
                                    for index in range(node.offsets.size)])
        node.extra["crossing_capacitance"] = next(values[f"cap_{name}_{index}"] for index in chosen
                                                  if f"cap_{name}_{index}" in values)
        if node.extra["crossing_capacitance"] <= 0:
            raise SystemExit(f"{name} reads no capacitance at its edge")
        if name not in LINE_NODES:
            node.capacitance = node.extra["crossing_capacitance"]
    return nodes, waves, floor, ratio, back


def noise_terms(frequency, density):
    """Flicker A and white B of a noise current density."""
    try:
        return noise_model.fit_flicker(frequency, density)
    except ValueError as error:
        raise SystemExit(f"noise fit: {error}") from None


def kicked_run(setup, nodes):
    """One transient with a kick a cycle, on stage 1's mid and then its out,
    and one kick repeated at twice the charge. Each kick is read as the shift
    of tap 2 against the reference, from a baseline fitted through kick-free
    cycles at both ends. Sets each node's sensitivity (s/C) and returns the
    numerical floor (s), the doubled kick's ratio and the largest shift of
    tap 0 against that of tap 2 (the kick's coupling back into the stage's
    input)."""
    point, period, vdd = setup.point, setup.period, setup.vdd
    order = [(name, index, 1) for name in nodes for index in range(KICKS)]
    linear = (order[0][0], KICKS // 2 - 2)
    order.append((*linear, LINEAR_SCALE))
    plan, free, cycle = {}, [WARM_CYCLES], WARM_CYCLES + 1
    for entry in order:
        if (cycle - WARM_CYCLES) % FREE_EVERY == 0:
            free.append(cycle)
            cycle += 1
        plan[cycle] = entry
        cycle += 1
    free.append(cycle)
    linear_cycle = cycle - 1
    cycles = cycle + 2
    charge = {name: KICK_SHARE * node.capacitance * vdd for name, node in nodes.items()}
    # each node's edge was read in cycle 1 of the kick-free run
    kicks = [Kick(name, nodes[name].edge + (cycle - 1) * period + nodes[name].offsets[index],
                  scale * charge[name]) for cycle, (name, index, scale) in plan.items()]

    point.ngspice("noise_line_kicks", line_deck(setup, "line, charge kicks", kicks, cycles, "noise_line_kicks.txt",
                                                ["tap0", "tap2"]))
    waves = read(point, "noise_line_kicks.txt", ["tap0", "tap2"])
    taps = {tap: by_cycle(rising_edges(waves, tap, vdd / 2), period, period / 4) for tap in ("tap0", "tap2")}
    readings = {}
    for tap, edges in taps.items():
        missing = [cycle for cycle in [*plan, *free] if cycle not in edges]
        if missing:
            raise SystemExit(f"cycles {missing} of the kicked run have no {tap} edge")
        readings[tap] = {cycle: edges[cycle] - cycle * period for cycle in edges}
    shifts, floor = {}, 0.0
    for tap, reading in readings.items():
        baseline = PchipInterpolator(free, [reading[cycle] for cycle in free])
        # each free cycle against the line through its neighbours
        for before, middle, after in zip(free, free[1:], free[2:]):
            straight = np.interp(middle, [before, after], [reading[before], reading[after]])
            floor = max(floor, abs(reading[middle] - straight))
        shifts[tap] = {cycle: reading[cycle] - float(baseline(cycle)) for cycle in plan}

    back = 0.0
    for name, node in nodes.items():
        node.sensitivity = np.zeros(node.offsets.size)
    for cycle, (name, index, scale) in plan.items():
        if scale == 1:
            nodes[name].sensitivity[index] = shifts["tap2"][cycle] / charge[name]
            if abs(shifts["tap2"][cycle]) > 10 * floor:
                back = max(back, abs(shifts["tap0"][cycle] / shifts["tap2"][cycle]))
    single = nodes[linear[0]].sensitivity[linear[1]]
    if single == 0:
        raise SystemExit("the kick repeated at twice the charge moved no edge")
    ratio = shifts["tap2"][linear_cycle] / (LINEAR_SCALE * charge[linear[0]]) / single
    return floor, ratio, back


# ------------------------------------------------------------------------------
# Strobe path
# ------------------------------------------------------------------------------

def tap_edge(time, v, vdd):
    """20 to 80 % rise and fall times of a tap."""
    return interp.edge_time_20_80(time, v, vdd, True), interp.edge_time_20_80(time, v, vdd, False)


def strobe_nodes(setup, line_waves):
    """The interpolator at the strobe position with its output buffer into
    150 fF, taps 1 and 2 driven with the line's edges. Each switching node on
    the path to the strobe gets its edge, slope and capacitance, and its
    noise current at points along its edge."""
    point, period, vdd = setup.point, setup.period, setup.vdd
    time = line_waves["time"]
    rise, fall = tap_edge(time, line_waves["tap1"], vdd)
    tap1 = line.crossings(time, line_waves["tap1"], vdd / 2, True)
    tap2 = line.crossings(time, line_waves["tap2"], vdd / 2, True)
    stage_delay = float(np.median(tap2[-2:] - tap1[-2:]))
    ramp_up, ramp_down = rise / 0.6, fall / 0.6
    start = period / 2
    sources = []
    for tap in range(1, 9):
        if tap in (1, 2):
            delay = start + (tap - 1) * stage_delay - ramp_up / 2
            sources.append(f"Vt{tap} tap{tap} 0 pulse(0 {vdd} {delay:.6e} {ramp_up:.6e} {ramp_down:.6e} "
                           f"{period / 2 - ramp_up:.6e} {period:.6e})")
        else:
            sources.append(f"Vt{tap} tap{tap} 0 0")
    block = setup.blocks["strobe"]
    loads = [f"Cload  wr_strobe 0 {LOAD_FF}f", "Cack   strobe_ack 0 2f"]
    held = sorted((gate_nodes(block) | {"strobe_in", "wr_strobe"} | {f"tap{tap}" for tap in range(1, 9)})
                  - {"vdd", "0", "logic"})
    lines = setup.header("strobe path at the line's tap edges") + setup.code_lines() + block + loads + sources + [
        f".ic {setup.latch_nodes()}", *setup.tran(STROBE_CYCLES * period),
        ".control", "run", f"wrdata noise_strobe.txt {' '.join(f'v({node})' for node in held)}", ".endc", ".end"]
    point.ngspice("noise_strobe", "\n".join(lines) + "\n")
    waves = read(point, "noise_strobe.txt", held)
    time = waves["time"]
    last = time >= time[-1] - period
    switching = {name for name in held if np.ptp(waves[name][last]) > vdd / 2}
    path = [name for name in path_nodes(block, "wr_strobe", switching) if not name.startswith("tap")]
    strobe = line.crossings(time, waves["wr_strobe"], vdd / 2, True)
    strobe = strobe[strobe > time[-1] - 1.5 * period]
    if strobe.size == 0:
        raise SystemExit("the strobe has no rising edge in the last cycle of its run")
    observed = float(strobe[0])

    nodes, points = {}, []
    for name in path:
        edge, rising, slope = edge_before(time, waves[name], vdd / 2, observed + 1e-15, period)
        begin = slew_start(time, waves[name], edge, rising, vdd, period)
        node = Node(name, np.linspace(begin - edge, 0.0, STROBE_POINTS), edge=edge, slope=slope, start=begin)
        nodes[name] = node
        for index, offset in enumerate(node.offsets):
            voltages = {hold: float(np.interp(edge + offset, time, waves[hold])) for hold in held}
            points.append(NoisePoint(name, f"{name}_{index}", voltages, capacitance=index == STROBE_POINTS - 1))
    spectra, values = run_holding(setup, "noise_strobe_nodes", "strobe path held along its edges",
                                  setup.code_lines() + block + loads, held, points)
    return nodes, spectra, values, observed


# ------------------------------------------------------------------------------
# Bias and pump noise
# ------------------------------------------------------------------------------

def bias_noise(setup, per_volt_n, per_volt_p):
    """Density (s^2/Hz) of one stage's delay from the noise on vbn and vbp,
    with line_bias, the whole line and its loads at rest at the lock vctrl.
    Its operating point takes several hundred iterations, so the deck runs
    this one analysis alone."""
    point = setup.point
    bands = " ".join(setup.bands)
    lines = setup.header("line bias noise with the line at rest") + setup.trims(range(1, 9)) + [
        f"Vctrl  vctrl  0      dc {setup.vctrl:.6f} ac 1",
        f"Vref   ref_in 0      {setup.vdd}",
        f"Xref   ref_in tap0 vbn vbp {bands} vdd 0 ref_buffer",
        f"Xline  {' '.join(line.TAPS)} vbn vbp {bands} {line.trim_pins()} vdd 0 delay_line",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        *line.equivalent_loads(point.netlist),
        f"Edn    share  0      vbn 0 {per_volt_n:.6e}",
        f"Edelay delay  share  vbp 0 {per_volt_p:.6e}",
        ".control", f"noise v(delay) vctrl {BIAS_SWEEP}", "setplot previous",
        "wrdata noise_bias.txt onoise_spectrum", ".endc", ".end"]
    point.ngspice("noise_bias", "\n".join(lines) + "\n")
    waves = read(point, "noise_bias.txt", ["density"])
    return waves["time"], waves["density"] ** 2


def pump_noise(setup):
    """Noise current into vctrl (A^2/Hz) of the pump with its bias, amplifier
    and line_bias, with up and down both on and both off, vctrl held at the
    lock value; and the gains of vbn and vbp from vctrl of a line_bias."""
    from model import fit

    point, vdd = setup.point, setup.vdd
    lines = setup.header("pump noise into vctrl") + [
        f"Vctrl  vctrl  0      dc {setup.vctrl:.6f} ac 1",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        *fit._level("enable", 1, vdd), *fit._level("hold_p", 0, vdd),
        *fit._level("up_p", 1, vdd), *fit._level("upb_p", 0, vdd),
        *fit._level("dn_p", 1, vdd), *fit._level("dnb_p", 0, vdd),
        *fit.mirror_and_pump(point, suffix="_p"),
        f"Vforce vctrl_p 0     dc {setup.vctrl:.6f} ac 1",
        "Hsense sense  0      Vforce 1",
        ".control",
        "ac lin 1 1e3 1e3", "let gain = real(v(vbn))", "echo \"gain_n = $&gain\"",
        "let gain = real(v(vbp))", "echo \"gain_p = $&gain\"",
        f"noise v(sense) vforce {NOISE_SWEEP}", "setplot previous", "wrdata noise_pump_on.txt onoise_spectrum",
        "alter vup_p dc=0", f"alter vupb_p dc={vdd}", "alter vdn_p dc=0", f"alter vdnb_p dc={vdd}",
        f"noise v(sense) vforce {NOISE_SWEEP}", "setplot previous", "wrdata noise_pump_off.txt onoise_spectrum",
        ".endc", ".end"]
    log = point.ngspice("noise_pump", "\n".join(lines) + "\n")
    gains = figures(log, ["gain_n", "gain_p"])
    spectra = {}
    for state in ("on", "off"):
        waves = read(point, f"noise_pump_{state}.txt", ["density"])
        spectra[state] = (waves["time"], waves["density"] ** 2)
    return spectra, gains["gain_n"], gains["gain_p"]


# ------------------------------------------------------------------------------
# Jitter at the strobe
# ------------------------------------------------------------------------------

LOW, HIGH = 10e3, 300e6
GRID = np.exp(np.linspace(math.log(LOW), math.log(HIGH), 241))
PLOTTED = ("line thermal", "line flicker", "bias chain", "pump and vctrl", "reference buffer",
           "interpolator and buffer")


def kelvin(point):
    return point.temp + 273.15


def run(point, params, band, vctrl):
    """Every noise run at the point, at (band, vctrl) of the fitted model at
    600 MHz. Returns the jitter at the worst strobe position, the spectra by
    source there, and notes for the log."""
    from model import loop

    before = point.cpu
    setup = Setup(point, band, vctrl)
    period, temperature = setup.period, kelvin(point)
    notes = [f"noise at band {band}, vctrl {vctrl:.3f} V, strobe path at position {setup.position},"
             f" {setup.netlist_kind()}"]

    # line: kicks and node noise
    nodes, waves, floor, ratio, back = line_nodes(setup)
    spent = {"line": point.cpu - before}
    if abs(ratio - LINEAR_SCALE / LINEAR_SCALE) > LINEAR_BAND:
        raise SystemExit(f"a kick of twice the charge moved its edge {ratio * LINEAR_SCALE:.3f} times as far;"
                         " the kicks are not small enough to be linear")
    notes.append(f"kicks: numerical floor {floor * 1e15:.1f} fs, doubled kick {ratio * LINEAR_SCALE:.3f} times"
                 f" the single, tap 0 moved up to {back:.2f} of tap 2 by stage 1's kicks (left out)")
    line_white = line_flicker = 0.0
    per_volt_n = per_volt_p = 0.0
    calibration = []
    for name in LINE_NODES:
        node = nodes[name]
        times = node.offsets
        level, coefficient = noise_model.node_spectrum(times, node.sensitivity, node.white, node.flicker, period)
        line_white, line_flicker = line_white + level, line_flicker + coefficient
        per_volt_n += noise_model.bias_sensitivity(times, node.sensitivity, node.gain_n)
        per_volt_p += noise_model.bias_sensitivity(times, node.sensitivity, node.gain_p)
        inside = (times >= node.start - node.edge) & (times <= 0)
        crossing = node.extra["crossing_capacitance"]
        model_level, model_coefficient = noise_model.slope_spectrum(
            times[inside], node.white[inside], node.flicker[inside], crossing, node.slope, period, temperature)
        calibration.append((level / model_level, coefficient / max(model_coefficient, 1e-300)))
        notes.append(f"{name}: C {crossing * 1e15:.1f} fF at its edge, peak sensitivity"
                     f" {np.max(np.abs(node.sensitivity)):.0f} s/C against 1/(C s)"
                     f" {1 / (crossing * node.slope):.0f} s/C; kicked over slope read: white"
                     f" {calibration[-1][0]:.2f}, flicker {calibration[-1][1]:.2f}")
    scale_white = max(1.0, float(np.mean([entry[0] for entry in calibration])))
    scale_flicker = max(1.0, float(np.mean([entry[1] for entry in calibration])))
    fitted = loop.line_gain(params, vctrl, band)

    def slope_read(node):
        times = node.offsets + node.edge
        level, coefficient = noise_model.slope_spectrum(times, node.white, node.flicker, node.capacitance,
                                                        node.slope, period, temperature)
        return level * scale_white, coefficient * scale_flicker

    drive = slope_read(nodes["ref_drive"])

    # strobe path
    strobe, spectra, values, _ = strobe_nodes(setup, waves)
    spent["strobe"] = point.cpu - before - sum(spent.values())
    strobe_white = strobe_flicker = 0.0
    for name, node in strobe.items():
        terms = [noise_terms(*spectra[f"{name}_{index}"]) for index in range(node.offsets.size)]
        node.flicker = np.array([term[0] for term in terms])
        node.white = np.array([term[1] for term in terms])
        node.capacitance = values[f"cap_{name}_{node.offsets.size - 1}"]
        if node.capacitance <= 0:
            raise SystemExit(f"{name} reads no capacitance at its edge")
        level, coefficient = slope_read(node)
        strobe_white, strobe_flicker = strobe_white + level, strobe_flicker + coefficient
        node.extra = {"white": level, "flicker": coefficient}
    notes.append("strobe path nodes: " + ", ".join(
        f"{name} {math.sqrt(node.extra['white'] * HIGH) * 1e15:.0f} fs" for name, node in strobe.items()))

    # bias and pump
    pump, gain_n, gain_p = pump_noise(setup)
    predicted = -STAGES_IN_LINE * (per_volt_n * gain_n + per_volt_p * gain_p)
    notes.append(f"line gain from the kicks and the starvers' transconductance {predicted * 1e12:.0f} ps/V,"
                 f" from the fitted model {fitted * 1e12:.0f} ps/V")
    bias = noise_model.folded(*bias_noise(setup, per_volt_n, per_volt_p), 1 / period, GRID)
    spent["bias and pump"] = point.cpu - before - sum(spent.values())
    notes.append("CPU of the noise runs: " + ", ".join(f"{name} {value:.1f} s" for name, value in spent.items()))
    on, off = (noise_terms(*pump[state]) for state in ("on", "off"))
    duty = params.detector.overlap_s / period
    pump_white, pump_flicker = noise_model.pump_current(on[1], on[0], off[1], off[0], duty)
    per_charge = fitted / params.capacitor_f
    factor = loop.loop_factor(params, vctrl, band)

    sources = {
        "line thermal": ("line", np.full(GRID.size, line_white)),
        "line flicker": ("line", line_flicker / GRID),
        "bias chain": ("bias", bias),
        "pump and vctrl": ("pump", per_charge ** 2 * period ** 2 * (pump_white + pump_flicker / GRID)),
        "reference buffer": ("reference", line_white + line_flicker / GRID + drive[0] + drive[1] / GRID),
        "interpolator and buffer": ("strobe", strobe_white + strobe_flicker / GRID),
    }
    spectra = noise_model.position_spectra(GRID, factor, period, sources)
    total = sum(spectra.values())
    jitters = np.array([math.sqrt(noise_model.integrate(GRID, total[position], LOW, HIGH))
                        for position in range(noise_model.POSITIONS)])
    worst = noise_model.worst_position(jitters)
    shares = {name: math.sqrt(noise_model.integrate(GRID, spectrum[worst], LOW, HIGH))
              for name, spectrum in spectra.items()}
    notes.append(f"loop factor a = {factor:.3f}, pump on for {duty:.3f} of T, line gain over C"
                 f" {per_charge * 1e-3:.3g} ps/fC")
    return {"jitter": float(jitters[worst]), "position": worst, "jitters": jitters, "shares": shares,
            "spectra": {name: spectrum[worst] for name, spectrum in spectra.items()}, "total": total[worst],
            "notes": notes, "cpu": point.cpu - before, "band": band, "vctrl": vctrl, "kind": setup.netlist_kind()}


def tap_name(position):
    k, m = divmod(position, 8)
    return f"tap {k + 1}" if m == 0 else f"between tap {k + 1} and tap {k + 2}, {m} of 8 legs on tap {k + 2}"


def plot(path, result, run_name, carrier):
    """Phase noise at the strobe by source, at the worst position."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name in PLOTTED:
        axes.semilogx(GRID, noise_model.phase_noise_dbc(result["spectra"][name], carrier), label=name)
    axes.semilogx(GRID, noise_model.phase_noise_dbc(result["total"], carrier), "k", linewidth=2,
                  label=f"total, {result['jitter'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Strobe phase noise, estimate from simulated sensitivities and device noise\n{result['kind']}",
                   fontsize=9)
    axes.text(0.01, 0.01, f"{run_name}, {tap_name(result['position'])}", transform=axes.transAxes, fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def operating_point(params, fref):
    """Band and vctrl at which the fitted model locks at fref: the first band
    that holds the period inside the monitor's window."""
    from model import loop

    low, high = loop.window(params)
    for band in range(8):
        vctrl = loop.lock_vctrl(params, band, 1 / fref)
        if vctrl is not None and low <= vctrl <= high:
            return band, vctrl
    return None


def report(result, stream=sys.stderr):
    for note in result["notes"]:
        print(note, file=stream)
    print(f"random jitter at the strobe, worst at {tap_name(result['position'])}; estimate from simulated"
          f" sensitivities and device noise (ngspice devices are silent in transient), {result['kind']}",
          file=stream)
    for name, value in result["shares"].items():
        print(f"  {name:<24} {value * 1e12:6.3f} ps rms", file=stream)
    print(f"  {'total':<24} {result['jitter'] * 1e12:6.3f} ps rms, noise runs {result['cpu']:.1f} s CPU",
          file=stream)


def main():
    from point import Point
    import spice_env
    from model.params import load_sets

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--folder")
    parser.add_argument("--sets", default=str(ROOT / "model" / "sets.json"))
    parser.add_argument("--plot")
    options = parser.parse_args()
    folder = options.folder or ROOT / "build" / "noise" / options.corner
    point = Point(options.corner, 600, folder)
    sets = load_sets(options.sets)
    if options.corner not in sets:
        raise SystemExit(f"{options.sets} holds no set for {options.corner}")
    params = sets[options.corner]
    found = operating_point(params, 600e6)
    if found is None:
        raise SystemExit("no band of the set holds 600 MHz inside the monitor's window")
    result = run(point, params, *found)
    report(result)
    print(f"jitter_ps = {result['jitter'] * 1e12:.3f}")
    print(f"cpu_s = {point.cpu:.1f}")
    if options.plot:
        name = f"benches/noise.py at {options.corner} with the {options.corner} set of model/sets.json"
        plot(options.plot, result, name, 600e6)


if __name__ == "__main__":
    main()
