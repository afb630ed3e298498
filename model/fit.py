# ==============================================================================
# fit.py : block runs at a corner and the fitted loop model
# ==============================================================================
"""Block runs at one corner, through the corner header and cell netlist of a
bench point, and the loop model parameters fitted from them.

    python -m model.fit --corner CORNER [--reduced] [--write model/sets.json]

runs every block at CORNER standalone and prints the fitted set; --write puts
it into the sets file under the corner's name (and as nominal at the typical
corner). --reduced leaves out the spacing detector and the varactor step, as
the model bench does, and the set's run says so. Every run goes to ngspice one
after another, and any failed run or unreadable result stops the fit.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

from model import loop  # noqa: E402
from model.params import (BANDS, PRESET_CODES, Detector, Line, Params, Pump, load_sets,  # noqa: E402
                          write_sets)

TYPICAL = "typ_1p20V_25C"
FIT_FREF_MHZ = 600.0
PUMP_POINTS = 13                  # vctrl grid of the pump, 0.3 V to vdd - 0.3 V
LINE_BANDS = (0, BANDS - 1)
FULL_BANDS = (0, 3, BANDS - 1)
NEAR_LOCK_SPAN = 0.025            # line runs at vctrl +- this for K
EDGE = 100e-12                    # tap edge of the detector and spacing decks, 0 to 100 %
SOURCE_OHMS = 100
GAIN_OFFSET = 20e-12              # detector offsets for the gain near lock
KNEE_OFFSET = 100e-12
LIMIT_OFFSET = 700e-12
DETECTOR_CYCLES = 7
SETTLE_SHARE = 0.02               # bias settled once the pump current stays within 2 %
MONITOR_SPAN = 0.016              # monitor staircase, +- around each threshold
MONITOR_STEP = 0.002
MONITOR_BAND = 0.010              # widest band over which a comparator may read both ways
SPACING_SKEW = 15e-12             # tap 2 moved late for the spacing detector's gain
SPACING_CYCLES = 6


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------

# What the block runs simulate
NETLIST = "delay stage extracted from its layout, other blocks schematic"

def _deck(point, title, lines):
    return "\n".join([f"* {title}", point.includes(), *lines, ".end"]) + "\n"


def _level(name, value, vdd):
    """A static control through 1 kohm from a source the deck can alter."""
    return [f"V{name} {name}_src 0 {vdd if value else 0}", f"R{name} {name}_src {name} 1k"]


def figures(log, names):
    """name = value lines printed by echo or meas, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=[ \t]*(\S*)", log, re.M)
        if len(found) != 1:
            raise SystemExit(f"no single value of {name} in the ngspice output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SystemExit(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise SystemExit(f"{name} = {found[0]} is not finite")
    return values


def _columns(path, names):
    try:
        return measure.read_wrdata(path, names)
    except ValueError as error:
        raise SystemExit(str(error)) from None


def _pump_grid(point):
    return np.round(np.linspace(0.3, point.vdd - 0.3, PUMP_POINTS), 6)


# ------------------------------------------------------------------------------
# Blocks wired by port name
# ------------------------------------------------------------------------------
# The pump and bias mirror are placed from the port lists in the cell netlist,
# so the decks follow a change of their pins. A pump whose reference copies
# the line's starving current reads vbp, and then gets a real line_bias on the
# same vctrl.

LOOP_NETS = {
    "enable": "enable", "ibias_amp": "ibias_amp", "vpreset": "vpreset", "vlow": "vlow", "vhigh": "vhigh",
    "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vctrl": "vctrl", "hold": "hold", "vbn": "vbn",
    "vbp": "vbp", "vdd": "vdd", "vss": "0",
}
CODE_PINS = tuple(f"code{bit}" for bit in range(3))
MIRROR_OUTPUTS = ("ibias_amp",)
SHARED_NETS = ("0", "vdd", "enable", *CODE_PINS)


def cell_ports(point, cell):
    """Port names of a leaf cell from the point's cell netlist."""
    try:
        text = point.netlist.read_text()
    except OSError as error:
        raise SystemExit(f"{point.netlist}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    headers = [line.split()[2:] for line in lines
               if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(headers) != 1:
        raise SystemExit(f"the cell netlist holds no single .subckt {cell}")
    return [token for token in headers[0] if "=" not in token]


def place(point, name, cell, nets, suffix=""):
    """Instance line of a leaf cell, each port on its net in nets, with suffix
    on every net but the supplies and enable. A port with no net stops the fit."""
    ports = cell_ports(point, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SystemExit(f"{cell} has ports {missing} that the fit does not wire")
    wired = [nets[port] if nets[port] in SHARED_NETS else nets[port] + suffix for port in ports]
    return f"{name} {' '.join(wired)} {cell}"


def mirror_and_pump(point, line_bias=False, pump=True, suffix="", code=0):
    """bias_mirror, and charge_pump when pump is set, with a line_bias on vctrl
    when the pump reads vbp and the deck has none. A mirror output that no
    pump reads is loaded by an NMOS diode like the pump's input. The preset
    code pins sit on the rails for code, or with code None on nets code0 to
    code2 that the deck drives."""
    mirror = cell_ports(point, "bias_mirror")
    if not set(CODE_PINS) <= set(mirror):
        raise SystemExit(f"bias_mirror has no preset code pins {', '.join(CODE_PINS)}")
    if code is None:
        codes = {pin: pin for pin in CODE_PINS}
    else:
        codes = {pin: "vdd" if (code >> bit) & 1 else "0" for bit, pin in enumerate(CODE_PINS)}
    lines = [place(point, "Xmirr" + suffix, "bias_mirror", {**LOOP_NETS, **codes}, suffix)]
    read = set()
    if pump:
        ports = cell_ports(point, "charge_pump")
        read = {LOOP_NETS[port] for port in ports if port in LOOP_NETS}
        for port in ports:
            net = LOOP_NETS.get(port)
            if net in MIRROR_OUTPUTS and net not in mirror:
                raise SystemExit(f"charge_pump reads {port}, which bias_mirror does not make")
        lines.append(place(point, "Xpump" + suffix, "charge_pump", LOOP_NETS, suffix))
        if "vbp" in ports and not line_bias:
            lines.append(place(point, "Xlbias" + suffix, "line_bias", LOOP_NETS, suffix))
    for net in MIRROR_OUTPUTS:
        if net in mirror and net not in read:
            lines.append(f"XMload_{net}{suffix} {net}{suffix} {net}{suffix} 0 0 sg13_lv_nmos w=2u l=1u")
    return lines


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

def line_table(point, bands, vctrls, split=None):
    """Tap 0 to tap 8 delay for each band (rows) at each vctrl (columns), from
    the line bench's windows, one transient for each part of the grid.

    vctrl steps downward, as in the line bench's own sweep, and at each vctrl
    the bands run from the slowest to the fastest. A step to a slower band
    stretches the edges already in the line: at typical, band 7 at 0.368 V
    after band 0 spaced tap 5's falls 2.33 ns apart against a 2 ns input, no
    falling edge pair fell inside the window, and the whole sweep ran again
    at three times longer windows.

    Points below split run in a sweep of their own. Band 7 at 0.3 V (and at
    the slow corner already at 0.33 V) holds a stage delay over the line
    bench's window allowance, and the bench then reruns that whole sweep at
    three times longer windows.

    The taps carry the line bench's equivalent loads. Against the receiving
    blocks placed whole they read 0.2 to 0.5 % short at typical over bands 0
    and 7 and six vctrl points, for a third of the CPU time."""
    import line as line_bench

    falling = [float(vctrl) for vctrl in sorted(vctrls, reverse=True)]
    limit = -math.inf if split is None else split
    parts = [[vctrl for vctrl in falling if vctrl >= limit], [vctrl for vctrl in falling if vctrl < limit]]
    delays = {}
    try:
        for index, part in enumerate(parts):
            if part:
                order = [(band, vctrl) for vctrl in part for band in sorted(bands, reverse=True)]
                entries = line_bench.run_order(point, order, name="sweep" if index == 0 else "sweep_low",
                                               loads=line_bench.LOADS, tstep=line_bench.WINDOW_TSTEP)
                delays.update({key: float(entry["delay"]) for key, entry in zip(order, entries)})
    except ValueError as error:
        raise SystemExit(f"line sweep: {error}") from None
    return np.array([[delays[(band, float(vctrl))] for vctrl in sorted(falling)] for band in bands])


def trim_share(table):
    """Stage delay change of one trim LSB as a share of the stage delay,
    estimated from the band step: a band step adds three varactor units on
    each of the stage's two nodes, and a trim LSB adds one unit."""
    ratio = float(np.mean(table[-1] / table[0]))
    return (ratio - 1) / (LINE_BANDS[-1] * 6)


def trim_step(point, vctrl):
    """Stage delay change of one trim LSB as a share of the stage delay, from the
    line bench's run of one extra NAND2 unit on a stage node at vctrl."""
    import line as line_bench

    try:
        step, _, _ = line_bench.varactor_steps(point, vctrl)
        delay = line_bench.line_delay(point, line_bench.STEP_BAND, vctrl=vctrl)["delay"]
    except ValueError as error:
        raise SystemExit(f"varactor step: {error}") from None
    return step / (delay / 8)


# ------------------------------------------------------------------------------
# Pump and bias mirror
# ------------------------------------------------------------------------------

def pump_currents(point, vctrls=None):
    """Up, down, idle and hold currents into vctrl, with bias_mirror's bias, and
    the mirror's window voltages."""
    vctrls = _pump_grid(point) if vctrls is None else np.asarray(vctrls, dtype=float)
    vdd = point.vdd
    lines = [
        f"Vdd    vdd    0  {vdd}",
        *_level("enable", 1, vdd),
        *_level("up", 0, vdd), *_level("upb", 1, vdd), *_level("dn", 0, vdd), *_level("dnb", 1, vdd),
        *_level("hold", 0, vdd),
        *mirror_and_pump(point),
        f"Vforce vctrl  0  {vctrls[0]}",
        ".control",
        "op",
        "echo \"vlow = $&v(vlow)\"",
        "echo \"vhigh = $&v(vhigh)\"",
    ]
    # the sweep is listed value by value, so a grid that does not fall on a step is kept
    cases = {"up": (1, 0, 0), "down": (0, 1, 0), "idle": (0, 0, 0), "hold": (0, 0, 1)}
    for name, (up, down, hold) in cases.items():
        lines += [f"alter vup dc={vdd if up else 0}", f"alter vupb dc={0 if up else vdd}",
                  f"alter vdn dc={vdd if down else 0}", f"alter vdnb dc={0 if down else vdd}",
                  f"alter vhold dc={vdd if hold else 0}"]
        for index, vctrl in enumerate(vctrls):
            lines += [f"alter vforce dc={vctrl:.6f}", "op", f"echo \"{name}_{index} = $&i(vforce)\""]
    lines += [".endc"]
    log = point.ngspice("pump", _deck(point, "pump currents against vctrl", lines))
    names = [f"{name}_{index}" for name in cases for index in range(len(vctrls))]
    values = figures(log, names + ["vlow", "vhigh"])
    result = {name: np.array([values[f"{name}_{index}"] for index in range(len(vctrls))]) for name in cases}
    result["down"] = -result["down"]
    result.update(vctrl=vctrls, vlow=values["vlow"], vhigh=values["vhigh"])
    for name in ("up", "down"):
        if np.any(result[name] <= 0):
            raise SystemExit(f"the pump's {name} current is not positive over 0.3 V to vdd - 0.3 V")
    return result


def bias_settling(point, vctrl):
    """Time from bias_enable until the pump's up current and the line's starving
    current have both settled within 2 %. The line bias is loaded by the
    reference buffer and the line at rest; a probe NMOS on vbn reads its
    current."""
    vdd = point.vdd
    enable_at, stop = 10e-9, 0.4e-6
    band_pins = " ".join(f"band{bit}" for bit in range(6, -1, -1))
    trims = " ".join(f"trim{stage}_{bit}" for stage in range(1, 9) for bit in range(3, -1, -1))
    lines = [
        f"Vdd    vdd    0  {vdd}",
        f"Venable enable_src 0 pwl(0 0 {enable_at} 0 {enable_at + 200e-12} {vdd})",
        "Renable enable_src enable 1k",
        *_level("up", 1, vdd), *_level("upb", 0, vdd), *_level("dn", 0, vdd), *_level("dnb", 1, vdd),
        *_level("hold", 0, vdd), *_level("ref_in", 0, vdd),
        *[line for bit in range(7) for line in _level(f"band{bit}", 0, vdd)],
        *[line for stage in range(1, 9) for bit in range(4) for line in _level(f"trim{stage}_{bit}", bit == 3, vdd)],
        *mirror_and_pump(point, line_bias=True),
        "Xlbias vctrl vbn vbp enable vdd 0 line_bias",
        f"Xref   ref_in tap0 vbn vbp {band_pins} vdd 0 ref_buffer",
        f"Xline  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {band_pins} {trims} vdd 0 delay_line",
        "XMprobe probe vbn 0 0 sg13_lv_nmos w=2u l=0.18u",
        f"Vprobe probe  0  {vdd / 2}",
        f"Vforce vctrl  0  {vctrl:.6f}",
        # trap rule rings on the pump's compensated node at 5 ns steps; gear does not
        ".options method=gear",
        f".tran 5n {stop}",
        ".control",
        "run",
        "let starving = -i(vprobe)",
        "wrdata bias.txt i(vforce) starving",
        ".endc",
    ]
    point.ngspice("bias", _deck(point, "bias settling from enable", lines))
    waves = _columns(point.folder / "bias.txt", ["pump", "line"])
    return max(settling(waves["time"], waves["pump"], enable_at),
               settling(waves["time"], waves["line"], enable_at))


def settling(time, current, start, share=SETTLE_SHARE):
    """Time from start after which the current stays within share of its final
    value, the mean over 90 to 98 % of the record. The stretch from 80 to 98 %
    must be flat to within share, or the record is too short. The last 2 % is
    left out, where ngspice's final step can leave a stray point."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    span = time[-1] - start
    keep = time <= start + 0.98 * span
    time, current = time[keep], current[keep]
    final = float(np.mean(current[time > start + 0.9 * span]))
    tail = current[time > start + 0.8 * span]
    if final <= 0 or np.ptp(tail) > share * final:
        raise SystemExit(f"the current has not settled {span * 1e6:.2f} us after the start")
    outside = np.flatnonzero((np.abs(current - final) > share * final) & (time >= start))
    return float(time[outside[-1] + 1] - start) if outside.size else 0.0


# ------------------------------------------------------------------------------
# Loop capacitor and preset switch
# ------------------------------------------------------------------------------

def capacitance(point, vctrl):
    """Loop filter capacitance from its admittance at 1 MHz."""
    lines = [
        f"Vac    vctrl  0  dc {vctrl:.6f} ac 1",
        "Xcap   vctrl  0  loop_filter",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cap = abs(imag(i(vac)))/(2*pi*1e6)",
        "let loss = abs(real(i(vac)))",
        "echo \"capacitance = $&cap\"",
        "echo \"conductance = $&loss\"",
        ".endc",
    ]
    values = figures(point.ngspice("capacitor", _deck(point, "loop capacitor", lines)),
                      ["capacitance", "conductance"])
    if values["capacitance"] <= 0 or values["conductance"] > 0.1 * 2 * math.pi * 1e6 * values["capacitance"]:
        raise SystemExit("the loop filter does not read as a capacitor at 1 MHz")
    return values["capacitance"]


PRESET_OFFSETS = np.linspace(-0.05, 0.05, 5)    # vctrl forced around each open tap


def preset_line(offsets, currents, tap):
    """Level on vctrl and conductance of the preset path from the current it
    takes out of vctrl at tap + offsets: the zero and the slope of a line."""
    slope, intercept = np.polyfit(np.asarray(offsets, dtype=float), np.asarray(currents, dtype=float), 1)
    if slope <= 0:
        raise SystemExit("the preset switch does not pull vctrl towards its tap")
    return tap - intercept / slope, slope


def preset_levels(point, capacitor):
    """Preset level seen on vctrl at each code, code 0 first, and the slowest
    time constant of switch, code mux and ladder on the loop capacitor."""
    vdd = point.vdd
    lines = [
        f"Vdd    vdd    0  {vdd}",
        *_level("enable", 1, vdd), *_level("preset", 1, vdd),
        *[line for pin in CODE_PINS for line in _level(pin, 0, vdd)],
        *mirror_and_pump(point, pump=False, code=None),
        "Xpre   vctrl  vpreset preset vdd 0 preset_switch",
        "Rforce vctrl  force  1",
        "Vforce force  0  0",
        ".control",
    ]
    # vctrl first floats on the switch to read the level, then is forced around it
    for code in range(PRESET_CODES):
        lines += [f"alter v{pin} dc={vdd if (code >> bit) & 1 else 0}" for bit, pin in enumerate(CODE_PINS)]
        # each op makes a new plot, so the level is kept in a control variable
        lines += ["alter rforce = 1e12", "op", "let tap = v(vctrl)", "set tap = \"$&tap\"",
                  f"echo \"tap_{code} = $tap\"", "alter rforce = 1"]
        for index, offset in enumerate(PRESET_OFFSETS):
            lines += [f"let force = $tap + {offset:.4f}", "alter vforce dc = $&force", "op",
                      f"echo \"preset_{code}_{index} = $&i(vforce)\""]
    lines += [".endc"]
    log = point.ngspice("preset", _deck(point, "preset switch, code mux and ladder", lines))
    names = [f"tap_{code}" for code in range(PRESET_CODES)]
    names += [f"preset_{code}_{index}" for code in range(PRESET_CODES) for index in range(PRESET_OFFSETS.size)]
    values = figures(log, names)
    levels, taus = [], []
    for code in range(PRESET_CODES):
        # i(vforce) is positive into vctrl, so the switch takes -i(vforce) out of it
        current = [-values[f"preset_{code}_{index}"] for index in range(PRESET_OFFSETS.size)]
        level, conductance = preset_line(PRESET_OFFSETS, current, values[f"tap_{code}"])
        levels.append(level)
        taus.append(capacitor / conductance)
    return tuple(levels), max(taus)


# ------------------------------------------------------------------------------
# Phase detector with its pump
# ------------------------------------------------------------------------------

def _detector_deck(point, vctrl, offset, pairs, cycles):
    """Detector driving the pump into a forced vctrl for `cycles` periods. The
    reference gives `pairs` edges then stays low; the feedback runs on, offset
    late."""
    vdd, period = point.vdd, point.period
    start = 1e-9
    stop = start + cycles * period
    reference = ["0 0"]
    for cycle in range(pairs):
        rise = start + cycle * period
        reference += [f"{rise:.5g} 0", f"{rise + EDGE:.5g} {vdd}", f"{rise + period / 2:.5g} {vdd}",
                      f"{rise + period / 2 + EDGE:.5g} 0"]
    lines = [
        f"Vdd    vdd    0  {vdd}",
        *_level("enable", 1, vdd), *_level("hold", 0, vdd),
        f"Vpd    pd_src 0  pwl(0 0 {start - period / 2:.5g} 0 {start - period / 2 + 50e-12:.5g} {vdd})",
        "Rpd    pd_src pd_enable 1k",
        f"Vref   ref_src 0 pwl({' '.join(reference)})",
        f"Vfb    fb_src 0 pulse(0 {vdd} {start + offset:.5g} {EDGE} {EDGE} {period / 2 - EDGE:.5g} {period:.5g})",
        f"Rref   ref_src ref {SOURCE_OHMS}",
        f"Rfb    fb_src  fb  {SOURCE_OHMS}",
        "Xbias  vctrl vbn vbp enable vdd 0 line_bias",
        "Xpfd   ref fb pd_enable up upb dn dnb vbn vbp vdd 0 phase_detector",
        *mirror_and_pump(point, line_bias=True),
        f"Vforce vctrl  0  {vctrl:.6f}",
        f".tran 10p {stop:.5g}",
        ".control",
        "run",
        "wrdata detector.txt i(vforce) v(up) v(dn) v(ref) v(fb) v(xpfd.reset) v(xpfd.reset_dn)",
        ".endc",
    ]
    return lines, start


def _detector_run(point, name, vctrl, offset, pairs=DETECTOR_CYCLES, cycles=DETECTOR_CYCLES):
    lines, start = _detector_deck(point, vctrl, offset, pairs, cycles)
    point.ngspice(name, _deck(point, f"phase detector and pump, {name}", lines))
    (point.folder / f"{name}.txt").write_bytes((point.folder / "detector.txt").read_bytes())
    return _columns(point.folder / f"{name}.txt", ["current", "up", "down", "ref", "fb", "reset", "reset_dn"]), start


def _charge(waves, start, stop):
    """Charge into vctrl between two times; i(vforce) is positive into vctrl."""
    time, current = waves["time"], waves["current"]
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def _widths(waves, signal, level, start, stop):
    rises = measure.edges(waves["time"], waves[signal], level, rising=True)
    falls = measure.edges(waves["time"], waves[signal], level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def rearm_time(waves, level, start, stop, period):
    """Mean time from a pair's later input edge until the later of the two
    latch resets has fallen back through level, over the pairs whose reference
    edge lies between start and stop. The latches' own precharge after the
    reset ends is not included."""
    time = waves["time"]
    references = measure.edges(time, waves["ref"], level, rising=True)
    feedbacks = measure.edges(time, waves["fb"], level, rising=True)
    times = []
    for reference in references[(references >= start) & (references < stop)]:
        near = feedbacks[np.abs(feedbacks - reference) < period / 2]
        if near.size != 1:
            raise SystemExit(f"no single tap 8 edge paired with the reference edge at {reference * 1e9:.3f} ns")
        later = max(reference, float(near[0]))
        ends = []
        for signal in ("reset", "reset_dn"):
            rises = measure.edges(time, waves[signal], level, rising=True)
            rises = rises[(rises > later) & (rises < later + period)]
            if rises.size == 0:
                raise SystemExit(f"{signal} did not rise within a period of the pair at {later * 1e9:.3f} ns")
            falls = measure.edges(time, waves[signal], level, rising=False)
            falls = falls[(falls > rises[0]) & (falls < later + period)]
            if falls.size == 0:
                raise SystemExit(f"{signal} did not end within a period of the pair at {later * 1e9:.3f} ns")
            ends.append(float(falls[0]))
        times.append(max(ends) - later)
    if not times:
        raise SystemExit("no detector pair to read the re-arm time from")
    return float(np.mean(times))


def detector_shape(plus, minus, centre, knee_charge, overlap, up, down):
    """Gain, offset and knee of the detector from the net charge per cycle at
    +GAIN_OFFSET, -GAIN_OFFSET, zero and KNEE_OFFSET of input offset, by the
    model's own equations: the pump mismatch acts over the overlap, and the
    net pulse time over the current of its side."""
    mismatch = (up - down) * overlap

    def net(charge):
        return (charge - mismatch) / (up if charge >= mismatch else down)

    offset = net(centre)
    gain = (net(plus) - net(minus)) / (2 * GAIN_OFFSET)
    found = {"gain": gain, "overlap_s": overlap, "offset_s": offset}
    if knee_charge is not None:
        beyond = net(knee_charge) - offset
        knee = KNEE_OFFSET if abs(gain - 1) < 0.05 else (beyond - KNEE_OFFSET) / (gain - 1)
        found["knee_s"] = min(max(knee, 0.0), KNEE_OFFSET)
    return found


def detector(point, vctrl, currents, cases=("knee", "limit", "unpaired")):
    """Detector parameters in pulse time, from the charge its pulses put through
    the pump into vctrl. currents gives the pump's DC currents at vctrl."""
    period, level = point.period, point.vdd / 2
    up, down, idle = currents
    window = (3.5, DETECTOR_CYCLES - 0.5)    # in periods after the first pair
    cycles = window[1] - window[0]

    def steady(offset, name):
        waves, start = _detector_run(point, name, vctrl, offset)
        first, last = start + window[0] * period, start + window[1] * period
        charge = (_charge(waves, first, last) - idle * (last - first)) / cycles
        return charge, waves, first, last

    plus, _, _, _ = steady(GAIN_OFFSET, "detector_plus")
    minus, _, _, _ = steady(-GAIN_OFFSET, "detector_minus")
    centre, waves, first, last = steady(0.0, "detector_zero")
    widths = np.concatenate([_widths(waves, "up", level, first, last), _widths(waves, "down", level, first, last)])
    if widths.size < 2:
        raise SystemExit("no up and down pulses at zero offset")
    knee_charge = steady(KNEE_OFFSET, "detector_knee")[0] if "knee" in cases else None
    found = detector_shape(plus, minus, centre, knee_charge, float(np.mean(widths)), up, down)
    found["rearm_s"] = rearm_time(waves, level, first, last, period)

    if "limit" in cases:
        offset = min(LIMIT_OFFSET, 0.45 * period)
        _, waves, first, last = steady(offset, "detector_limit")
        limited = _widths(waves, "up", level, first, last)
        if limited.size == 0:
            raise SystemExit("no up pulse at the pulse-limit offset")
        found["pulse_limit_s"] = float(np.mean(limited))
        if not found["pulse_limit_s"] < offset:
            raise SystemExit(f"the up pulse is not limited at {offset * 1e12:.0f} ps of offset")

    if "unpaired" in cases:
        # the pump settles over about two cycles after the unpaired pulse
        pairs, cycles = 5, 8
        waves, start = _detector_run(point, "detector_stop", vctrl, 0.0, pairs, cycles)
        first = start + (pairs - 0.5) * period
        last = start + (cycles - 0.1) * period
        charge = _charge(waves, first, last) - idle * (last - first)
        if charge >= 0:
            raise SystemExit("the unpaired tap 8 edge gave no down charge")
        found["unpaired_pulse_s"] = -charge / down
    return found


# ------------------------------------------------------------------------------
# Monitor
# ------------------------------------------------------------------------------

def monitor_offsets(point, vlow, vhigh):
    """Trip points of both comparators against their thresholds, from a vctrl
    staircase of MONITOR_STEP per hk_clk cycle. Positive: trips above."""
    vdd = point.vdd
    hk, first = 40e-9, 5e-9
    steps = int(round(2 * MONITOR_SPAN / MONITOR_STEP)) + 1
    lines = [f"Vdd    vdd    0  {vdd}", *_level("enable", 1, vdd),
             f"Vhk    hk_src 0  pulse(0 {vdd} {first} 200p 200p 19.8n 40n)",
             f"Rhk    hk_src hk_clk {SOURCE_OHMS}"]
    for name, threshold in (("l", vlow), ("h", vhigh)):
        # vctrl moves half way through the low phase, before both comparators decide again
        points = []
        for step in range(steps):
            value = threshold - MONITOR_SPAN + step * MONITOR_STEP
            at = first + hk / 2 + 5e-9 + step * hk
            points += [f"{at:.5g} {value:.6f}", f"{at + 1e-9:.5g} {value:.6f}"]
        start_value = threshold - MONITOR_SPAN
        lines += [
            f"Vv{name}    vctrl_{name} 0 pwl(0 {start_value:.6f} {' '.join(points[1:])})",
            *mirror_and_pump(point, pump=False, suffix=f"_{name}"),
            f"Xmon{name}  vctrl_{name} vlow_{name} vhigh_{name} hk_clk low_{name} high_{name} vdd 0 vctrl_monitor",
            f"Clow{name}  low_{name}  0 5f",
            f"Chigh{name} high_{name} 0 5f",
        ]
    stop = first + (steps + 1) * hk
    lines += [f".tran 200p {stop:.5g}", ".control", "run",
              "wrdata monitor.txt v(low_l) v(high_h)", ".endc"]
    point.ngspice("monitor", _deck(point, "vctrl monitor trip points", lines))
    waves = _columns(point.folder / "monitor.txt", ["low", "high"])
    offsets = {}
    for name, before in (("low", 1), ("high", 0)):
        # read just before vctrl moves again, after both decisions
        times = [first + hk / 2 + 5e-9 + (step + 1) * hk - 1e-9 for step in range(steps)]
        levels = [int(level > vdd / 2) for level in np.interp(times, waves["time"], waves[name])]
        offsets[name] = trip_offset(levels, before)
    return offsets["low"], offsets["high"]


def trip_offset(levels, before, span=MONITOR_SPAN, step=MONITOR_STEP):
    """Trip point against the threshold from the comparator's levels on a rising
    staircase from threshold - span, the output reading `before` below it.

    Near its threshold a clocked comparator can read either way for a few
    steps, as each decision kicks the threshold node. The trip point is then
    the middle of that band, which may be at most MONITOR_BAND wide."""
    if not levels or levels[0] != before or levels[-1] == before:
        raise SystemExit(f"the comparator does not trip inside +-{span * 1e3:.0f} mV of its threshold")
    first = levels.index(1 - before)
    last = len(levels) - 1 - levels[::-1].index(before)
    if (last - first + 1) * step > MONITOR_BAND:
        raise SystemExit(f"the comparator reads both ways over {(last - first + 1) * step * 1e3:.0f} mV")
    return 0.5 * (first + last) * step - span


# ------------------------------------------------------------------------------
# Spacing detector
# ------------------------------------------------------------------------------

def duty_reading(low_steps, high_steps):
    """Fraction of ones that the sigma-delta settles to: the XOR's fall a per
    cycle over the feedback step b, from vint steps of cycles with det low
    (-a) and high (b - a)."""
    if not low_steps or not high_steps:
        raise SystemExit("det did not take both levels, so the reading cannot be separated")
    fall = -float(np.mean(low_steps))
    feedback = float(np.mean(high_steps)) + fall
    if fall <= 0 or feedback <= fall:
        raise SystemExit(f"integrator steps {fall:.4f} V and {feedback:.4f} V give no reading")
    return fall / feedback


def spacing_reading(point):
    """Gain and offset of the duty reading: fraction of ones against XOR duty.

    Two detectors read pair 1 (tap 1 to tap 2), one SPACING_SKEW wider and one
    narrower than T/8. Only the selected taps toggle, which leaves the reading
    as it is and saves most of the run. The reading is a/b, from the
    integrator steps of cycles that return no charge (a) and that do (b),
    without counting quantisation."""
    vdd, period = point.vdd, point.period
    hk, first = 40e-9, 5e-9
    stop = first + (SPACING_CYCLES + 1.5) * hk
    lines = [f"Vdd    vdd    0  {vdd}", *_level("enable", 1, vdd),
             f"Vhk    hk_src 0  pulse(0 {vdd} {first} 200p 200p 19.8n 40n)",
             f"Rhk    hk_src hk_clk {SOURCE_OHMS}"]
    gaps = {"wide": period / 8 + SPACING_SKEW, "narrow": period / 8 - SPACING_SKEW}
    for name, gap in gaps.items():
        for tap in range(9):
            if tap in (1, 2):
                delay = 1e-9 + (gap if tap == 2 else 0.0)
                lines.append(f"V{name}{tap} {name}{tap}_src 0 pulse(0 {vdd} {delay:.6g} {EDGE} {EDGE} "
                             f"{period / 2 - EDGE:.6g} {period:.6g})")
            else:
                lines.append(f"V{name}{tap} {name}{tap}_src 0 0")
            lines.append(f"R{name}{tap} {name}{tap}_src {name}_tap{tap} {SOURCE_OHMS}")
        taps = " ".join(f"{name}_tap{tap}" for tap in range(8, -1, -1))
        lines += [f"X{name} {taps} 0 0 enable hk_clk enable det_{name} vdd 0 spacing_detector",
                  f"C{name} det_{name} 0 5f"]
    # the integrator starts at its threshold, as after an earlier count, which saves
    # the cycles it would take to come down from its operating point
    log = point.ngspice("spacing_op", _deck(point, "spacing detector threshold",
                                            lines + [".control", "op", "echo \"vref = $&v(xwide.vref)\"", ".endc"]))
    threshold = figures(log, ["vref"])["vref"]
    lines += [f".ic v(xwide.vint)={threshold:.4f} v(xnarrow.vint)={threshold:.4f}",
              f".tran 100p {stop:.5g}", ".control", "run",
              "wrdata spacing.txt v(det_wide) v(xwide.vint) v(det_narrow) v(xnarrow.vint)", ".endc"]
    point.ngspice("spacing", _deck(point, "spacing detector reading", lines))
    waves = _columns(point.folder / "spacing.txt", ["det_wide", "vint_wide", "det_narrow", "vint_narrow"])
    readings = {}
    for name in gaps:
        low_steps, high_steps = [], []
        for cycle in range(2, SPACING_CYCLES + 1):
            edge = first + cycle * hk
            det = np.interp(edge + hk / 4, waves["time"], waves[f"det_{name}"]) > vdd / 2
            before = np.interp(edge - 200e-12, waves["time"], waves[f"vint_{name}"])
            after = np.interp(edge + hk - 200e-12, waves["time"], waves[f"vint_{name}"])
            (high_steps if det else low_steps).append(after - before)
        readings[name] = duty_reading(low_steps, high_steps)
    duty = {name: 2 * gap / period for name, gap in gaps.items()}
    gain = (readings["wide"] - readings["narrow"]) / (duty["wide"] - duty["narrow"])
    return gain, readings["wide"] - gain * duty["wide"]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class NearLock:
    """The parts of the model that a phase step at one operating point needs."""
    source: dict
    line: Line
    pump: Pump
    detector: Detector
    capacitor_f: float
    vdd_v: float


def near_lock(point, band, vctrl):
    """Block runs for a phase step at (band, vctrl): two line runs for K, the
    pump at vctrl, the detector near lock and the capacitor."""
    vctrls = np.array([vctrl - NEAR_LOCK_SPAN, vctrl + NEAR_LOCK_SPAN])
    table = line_table(point, [band], vctrls)
    currents = pump_currents(point, [vctrl - NEAR_LOCK_SPAN, vctrl, vctrl + NEAR_LOCK_SPAN])
    at = [float(currents[name][1]) for name in ("up", "down", "idle")]
    found = detector(point, vctrl, at, cases=())
    # knee, limit and unpaired pulse are not run here, as a phase step stays inside the knee,
    # nor the first-pair range, as it starts in lock and never arms
    shape = Detector(found["gain"], 1e-9, found["offset_s"], found["overlap_s"], 1e-9, 1e-9, found["rearm_s"],
                     math.nan, math.nan, math.nan)
    pump = Pump(currents["vctrl"], currents["up"], currents["down"], currents["idle"], currents["hold"])
    line = Line(vctrls, (band,), table, 0.0)
    source = {"corner": point.corner, "run": f"model.fit.near_lock at band {band}, vctrl {vctrl:.3f} V, "
              f"{point.fref:.0f} MHz", "netlist": NETLIST}
    return NearLock(source, line, pump, shape, capacitance(point, vctrl), point.vdd)


def line_grid(point, currents, presets, full):
    """vctrl of the line table: vlow, the levels of preset codes 7, 5, 3 and 1,
    and vhigh, and for a full fit code 0 and the ends of the pump's range as
    well. Lock points from 400 to 600 MHz and the levels at which the
    sequencer reads the line for arming lie between vlow and code 0, where the
    delay bends most. Points closer than 10 mV are merged."""
    points = [currents["vlow"], *presets[PRESET_CODES - 1::-2], currents["vhigh"]]
    if full:
        points += [presets[0], 0.3, point.vdd - 0.3]
    grid = []
    for value in sorted(round(float(value), 4) for value in points):
        if not grid or value - grid[-1] >= 0.01:
            grid.append(value)
    return np.array(grid)


def fit(point, run, full=True):
    """Block runs at the point's corner, and the parameter set fitted from them.

    full=False leaves out the spacing detector and the varactor step, which
    the model bench's figures do not use, and measures the line at bands 0
    and 7 inside the monitor's window only, to keep the bench's CPU time.
    The detector, pump and capacitor are run at the middle of the window,
    the first-pair range by benches/pairing.py at the point's frequency."""
    import pairing

    currents = pump_currents(point)
    middle = 0.5 * (currents["vlow"] + currents["vhigh"])
    capacitor = capacitance(point, middle)
    presets, tau = preset_levels(point, capacitor)
    bands = FULL_BANDS if full else LINE_BANDS
    vctrls = line_grid(point, currents, presets, full)
    # a separate low sweep starts at vlow, and its first window overran at typical, so the
    # bench's grid stays in one sweep
    table = line_table(point, bands, vctrls, split=presets[-1] - 1e-6 if full else None)
    at = [float(np.interp(middle, currents["vctrl"], currents[name])) for name in ("up", "down", "idle")]
    found = detector(point, middle, at)
    first = pairing.first_pair_range(point, point.folder / "pairing")
    point.cpu += first["cpu_s"]
    print(f"first-pair range {first['low_t']:.3f} to {first['high_t']:.3f} T at {point.fref:.0f} MHz, "
          f"re-arm from lock {first['rearm_charge_fc']:.2f} fC, {first['cpu_s']:.1f} s CPU", file=sys.stderr)
    low_offset, high_offset = monitor_offsets(point, currents["vlow"], currents["vhigh"])
    settle = bias_settling(point, middle)
    source = {"corner": point.corner, "run": run, "netlist": NETLIST}
    if full:
        step = trim_step(point, presets[PRESET_CODES // 2])
        spacing_gain, spacing_offset = spacing_reading(point)
    else:
        step = trim_share(table[[0, -1]])
        spacing_gain, spacing_offset = 2.0, 0.0
        source["run"] += ("; spacing detector and varactor step not run: spacing gain 2, offset 0 and the trim"
                          " step from the band step stand in")

    line = Line(vctrls, bands, table, step)
    pump = Pump(currents["vctrl"], currents["up"], currents["down"], currents["idle"], currents["hold"])
    shape = {name: found[name] for name in
             ("gain", "knee_s", "offset_s", "overlap_s", "pulse_limit_s", "unpaired_pulse_s", "rearm_s")}
    shape.update(pairing_low_t=first["low_t"], pairing_high_t=first["high_t"], pairing_fref_hz=point.fref * 1e6)
    data = {
        "source": source, "line": line.to_dict(), "pump": pump.to_dict(), "detector": shape,
        "preset_v": list(presets), "vdd_v": point.vdd, "capacitor_f": capacitor, "preset_tau_s": tau,
        "vlow_v": currents["vlow"], "vhigh_v": currents["vhigh"], "low_offset_v": low_offset,
        "high_offset_v": high_offset, "spacing_gain": spacing_gain, "spacing_offset": spacing_offset,
        "bias_settle_s": settle,
    }
    return Params.from_dict(data, f"fit at {point.corner}")


def summary(params):
    """A few figures of a set for the log."""
    worst = loop.worst_bandwidth(params)
    lines = [f"capacitor {params.capacitor_f * 1e12:.3f} pF, detector gain {params.detector.gain:.2f}, "
             f"overlap {params.detector.overlap_s * 1e12:.0f} ps, limit {params.detector.pulse_limit_s * 1e12:.0f} ps, "
             f"re-arm {params.detector.rearm_s * 1e12:.0f} ps",
             f"first pair right from {params.detector.pairing_low_t:.3f} to {params.detector.pairing_high_t:.3f} T "
             f"at {params.detector.pairing_fref_hz / 1e6:.0f} MHz",
             "preset codes 0 to 7 at " + ", ".join(f"{level:.3f}" for level in params.preset_v) +
             f" V (time constant {params.preset_tau_s * 1e9:.0f} ns), window {params.vlow_v:.3f} to "
             f"{params.vhigh_v:.3f} V, bias settles in {params.bias_settle_s * 1e9:.0f} ns"]
    if worst:
        lines.append(f"worst bandwidth {worst[0]:.4f} of f_ref in band {worst[1]} at {worst[2] / 1e6:.0f} MHz")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Sets file
# ------------------------------------------------------------------------------

def extremes(sets):
    """Which corner set holds the longest band 0 delay at the last preset code,
    the shortest at code 0, and the highest and lowest worst-case loop
    factor, as text by set name."""
    corners = {name: params for name, params in sets.items() if name != "nominal"}
    longest = {name: loop.line_delay(params, params.preset_v[-1], 0) for name, params in corners.items()}
    shortest = {name: loop.line_delay(params, params.preset_v[0], 0) for name, params in corners.items()}
    factor = {}
    for name, params in corners.items():
        worst = loop.worst_bandwidth(params)
        factor[name] = loop.loop_factor(params, worst[3], worst[1]) if worst else 0.0
    notes = {name: [] for name in corners}
    notes[max(longest, key=longest.get)].append(f"longest delay at preset code {PRESET_CODES - 1}")
    notes[min(shortest, key=shortest.get)].append("shortest delay at preset code 0")
    notes[max(factor, key=factor.get)].append("highest loop gain")
    notes[min(factor, key=factor.get)].append("lowest loop gain")
    return {name: ", ".join(text) + " of the corner sets" for name, text in notes.items() if text}


def write(path, corner, params, command):
    """Put a corner's set into the sets file; the typical corner is also nominal."""
    path = Path(path)
    sets = load_sets(path) if path.is_file() else {}
    sets[corner] = params
    if TYPICAL not in sets:
        raise SystemExit(f"{path} has no typical set to stand as nominal; run the typical corner first")
    notes = extremes(sets)
    for name in sets:
        if name == "nominal":
            continue
        data = sets[name].to_dict()
        data["source"].pop("extremes", None)
        if name in notes:
            data["source"]["extremes"] = notes[name]
        sets[name] = Params.from_dict(data, name)
    # nominal is the typical set as it now stands, with no extremes note of its own
    sets["nominal"] = sets[TYPICAL]
    ordered = {name: sets[name] for name in ["nominal", *sorted(name for name in sets if name != "nominal")]}
    write_sets(path, ordered, f"generated by '{command}' for each corner; do not edit")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=FIT_FREF_MHZ)
    parser.add_argument("--folder")
    parser.add_argument("--reduced", action="store_true", help="leave out the spacing detector and varactor step")
    parser.add_argument("--write", help="sets file to put the fitted set into")
    options = parser.parse_args()
    folder = options.folder or ROOT / "build" / "model" / "fit" / options.corner
    point = Point(options.corner, options.fref, folder)
    command = "python -m model.fit --corner CORNER [--reduced] --write model/sets.json"
    used = f"python -m model.fit --corner {options.corner}{' --reduced' if options.reduced else ''}"
    params = fit(point, f"{used} --write model/sets.json, block runs at {options.fref:.0f} MHz",
                 full=not options.reduced)
    print(json.dumps(params.to_dict(), indent=1))
    print(summary(params), file=sys.stderr)
    print(f"cpu_s = {point.cpu:.1f}", file=sys.stderr)
    if options.write:
        write(options.write, options.corner, params, command)


if __name__ == "__main__":
    main()
