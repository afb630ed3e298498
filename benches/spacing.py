#!/usr/bin/env python3
# ==============================================================================
# spacing.py : tap spacing under mismatch, before and after trim
# ==============================================================================
"""Tap spacing of one mismatch sample at 600 MHz, untrimmed and trimmed.

The line and the spacing detector run on transistors with the kit's mismatch
models, in one ngspice session, so every reading sees the same draw. The
phase detector is placed whole, and the other blocks of dll_core load the
taps, vbn and vbp through copies of the kit devices they hang on those nets
(line.equivalent_loads). --loads whole places every receiving block whole
for comparison. The detector is the deck's first instance, so that a change
of the line or its loads leaves the detector's mismatch draws as they were.
The bench has no closed loop, so vctrl is stepped until tap 8 lags tap 0 by
one period within 10 ps, and stage delays are then scaled to a line of
exactly one period, as the loop would hold it.

The detector's own offsets come from a second session on nine equal tap
edges with the same header, whose detector is checked to have drawn as the
sample's did.

A full count over N = 1024 hk_clk cycles would take hours of transient, so
each count is derived from simulated charge. The front end (mux, XOR, gate
and integrator) runs for one reference cycle a pair and gives the charge of
its rising-gap pulse. A one returns the feedback current for a whole hk_clk cycle, and that
current is read from the same transient. The count is N times the XOR charge
of an hk_clk cycle over the charge of a one. A first-order sigma-delta count
differs from that by less than one, and the comparator's kickback, common to
every pair, is left out.

The detector swaps the two taps of the selected pair between its legs on
alternate hk_clk cycles, so a count holds both swap states equally. Each
pass is read in one state, an hk_clk pulse toggles the swap, the pass is
read again, and the two charges of each pair are averaged.

The first pass is read on transistors at the start codes. Each stage's
delay per trim step is then measured on the line, and the passes that move
codes are predicted from the first readings, the detector's gain and those
steps. The pass that the prediction says moves nothing, and any pass after
it, is read on transistors again, so the trim ends only on transistor
readings. Under signoff the mismatch comes from the sample header;
standalone, --seed selects the same kit mismatch models with that seed.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import line  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point, band_code  # noqa: E402

# ------------------------------------------------------------------------------
# Trim rule
# ------------------------------------------------------------------------------

STAGES = 8
COUNT_CYCLES = 1024
MARGIN = 3
PASSES = 12
TRIM_START = 8
TRIM_MAX = 15


def trim_pass(counts, codes):
    """One pass of the logic's trim rule.

    Every stage whose count lies more than MARGIN from the mean moves one code
    toward it; a stage that would move past 0 or TRIM_MAX is held there.
    Returns the new codes, the list of stages moved and the list of stages
    held at an end code (0 is stage 1).
    """
    counts = [_whole(count, "count") for count in counts]
    codes = [_whole(code, "trim code") for code in codes]
    if len(counts) != STAGES or len(codes) != STAGES:
        raise ValueError(f"{len(counts)} counts and {len(codes)} codes, {STAGES} of each are needed")
    if any(not 0 <= count <= COUNT_CYCLES for count in counts):
        raise ValueError(f"a count lies outside 0 to {COUNT_CYCLES}: {counts}")
    if any(not 0 <= code <= TRIM_MAX for code in codes):
        raise ValueError(f"a trim code lies outside 0 to {TRIM_MAX}: {codes}")

    mean = sum(counts) // STAGES
    new = list(codes)
    moved, saturated = [], []
    for stage, count in enumerate(counts):
        slow = count > mean + MARGIN
        fast = count < mean - MARGIN
        if (slow and codes[stage] == 0) or (fast and codes[stage] == TRIM_MAX):
            saturated.append(stage)
        elif slow or fast:
            new[stage] = codes[stage] - 1 if slow else codes[stage] + 1
            moved.append(stage)
    return new, moved, saturated


def worst_deviation(counts):
    """Largest |count - mean| of one pass, with the logic's floored mean."""
    mean = sum(counts) // STAGES
    return max(abs(count - mean) for count in counts)


def run_trim(read_counts, start=None, passes=PASSES):
    """Passes of the trim rule until one moves nothing, at most `passes`.

    read_counts(codes) returns the eight counts with those codes applied.
    The trim fails when the worst |count - mean| of the last pass read is
    larger than that of the first; the codes then return to `start`.
    Returns the final codes, the passes used, whether the trim failed, the
    stages held at an end code by the last pass (empty for a failed trim),
    and the counts of each pass.
    """
    if isinstance(passes, bool) or not isinstance(passes, int) or passes < 1:
        raise ValueError(f"passes must be a whole number of at least 1, not {passes!r}")
    start = [TRIM_START] * STAGES if start is None else list(start)
    codes = list(start)
    history = []
    for number in range(1, passes + 1):
        counts = read_counts(list(codes))
        history.append(list(counts))
        codes, moved, saturated = trim_pass(counts, codes)
        if not moved or number == passes:
            break
    if worst_deviation(history[-1]) > worst_deviation(history[0]):
        return list(start), number, True, [], history
    return codes, number, False, saturated, history


def _whole(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{label} must be a whole number, not {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Spacing from tap edges
# ------------------------------------------------------------------------------


def stage_delays(tap_edges, period, start, stop):
    """Mean delay of each stage from the tap edges that leave its input in [start, stop).

    tap_edges holds the crossing times of taps 0 to 8, all rising or all
    falling. An edge of tap k is paired with the next edge of tap k + 1, which
    must follow within half a period. Returns the eight mean delays and the
    number of edges behind each.
    """
    if len(tap_edges) != STAGES + 1:
        raise ValueError(f"{len(tap_edges)} taps, {STAGES + 1} are needed")
    period = float(period)
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    if not start < stop:
        raise ValueError(f"empty window {start} to {stop}")
    taps = []
    for tap, edges in enumerate(tap_edges):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"tap {tap} edges are not a finite increasing list")
        taps.append(edges)

    delays = np.zeros(STAGES)
    counts = np.zeros(STAGES, dtype=int)
    for stage in range(STAGES):
        launched = taps[stage][(taps[stage] >= start) & (taps[stage] < stop)]
        if launched.size == 0:
            raise ValueError(f"no tap {stage} edge between {start:.4g} and {stop:.4g} s")
        following = np.searchsorted(taps[stage + 1], launched, side="right")
        if following[-1] >= taps[stage + 1].size:
            raise ValueError(f"tap {stage + 1} has no edge after the tap {stage} edge at {launched[-1]:.4g} s")
        gaps = taps[stage + 1][following] - launched
        if np.any(gaps > period / 2):
            raise ValueError(f"stage {stage + 1} takes more than half a period; an edge is missing")
        delays[stage] = gaps.mean()
        counts[stage] = gaps.size
    return delays, counts


def spacing_error(spacings, period):
    """Worst |spacing - T/8| over the stages, with its stage (0 is stage 1)."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (STAGES,) or not np.all(np.isfinite(spacings)):
        raise ValueError(f"{STAGES} finite spacings are needed")
    errors = np.abs(spacings - float(period) / STAGES)
    stage = int(np.argmax(errors))
    return float(errors[stage]), stage


def scaled_to_period(spacings, period):
    """Stage delays scaled so that they add up to one period, as the loop holds the line."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (STAGES,) or not np.all(np.isfinite(spacings)) or np.any(spacings <= 0):
        raise ValueError(f"{STAGES} finite positive stage delays are needed")
    return spacings * float(period) / spacings.sum()


# ------------------------------------------------------------------------------
# Detector counts from charge
# ------------------------------------------------------------------------------


def window_charge(time, current, start, stop):
    """Charge of a current over [start, stop], trapezoidal on the simulator's points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def derived_count(xor_charge, one_charge, cycles_per_hk, count_cycles=COUNT_CYCLES):
    """Count of ones over count_cycles hk_clk cycles, from charges into the integrator.

    xor_charge is the XOR's charge of one reference cycle (negative, it pulls
    the integrator down) and one_charge the charge that a one returns
    (positive). Returns the count and the unrounded fraction of ones.
    """
    for value, label in ((xor_charge, "XOR charge"), (one_charge, "charge of a one")):
        if not math.isfinite(value):
            raise ValueError(f"the {label} is not finite")
    if one_charge <= 0:
        raise ValueError(f"the charge of a one must be positive, not {one_charge:.4g} C")
    if xor_charge >= 0:
        raise ValueError(f"the XOR charge must pull the integrator down, not {xor_charge:.4g} C")
    ratio = -xor_charge * cycles_per_hk / one_charge
    return int(min(max(round(count_cycles * ratio), 0), count_cycles)), ratio


def detector_gain(xor_current, feedback_current, period, count_cycles=COUNT_CYCLES):
    """Counts per second of rising-edge gap.

    A gap longer by dt widens the one pulse of a reference cycle that reaches
    the integrator by dt, so its charge grows by dt times the XOR current, and
    a one returns the feedback current for a whole hk_clk cycle.
    """
    for value, label in ((xor_current, "XOR current"), (feedback_current, "feedback current"), (period, "period")):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {label} must be positive, not {value}")
    return count_cycles * xor_current / (feedback_current * period)


def trim_response(before, after, codes_before, codes_after):
    """Stage delay per trim step, from stage delays at two sets of codes.

    Both sets of delays must already be scaled to the same line length. Every
    stage must change its code, and a larger code must give a longer delay.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    steps = np.asarray(codes_after, dtype=float) - np.asarray(codes_before, dtype=float)
    if before.shape != (STAGES,) or after.shape != (STAGES,) or steps.shape != (STAGES,):
        raise ValueError(f"{STAGES} delays and codes of each set are needed")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("a stage delay is not finite")
    if np.any(steps == 0):
        raise ValueError("every stage must change its code")
    response = (after - before) / steps
    if np.any(response <= 0):
        stage = int(np.argmin(response)) + 1
        raise ValueError(f"stage {stage} does not slow down as its code rises ({response[stage - 1]:.3g} s a step)")
    return response


def predicted_counts(counts, spacings, response, codes_read, codes, gain):
    """Counts at new codes, predicted from counts read at other codes.

    Each stage moves by its response times its change of code, the line is
    then scaled back to its length, as the loop would do, and each count
    moves by the gain times the change of its stage's delay.
    """
    counts = np.asarray([_whole(count, "count") for count in counts], dtype=float)
    spacings = np.asarray(spacings, dtype=float)
    response = np.asarray(response, dtype=float)
    steps = np.asarray(codes, dtype=float) - np.asarray(codes_read, dtype=float)
    if not all(array.shape == (STAGES,) for array in (counts, spacings, response, steps)):
        raise ValueError(f"{STAGES} counts, delays, responses and codes are needed")
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"the detector gain must be positive, not {gain}")
    moved = spacings + response * steps
    moved *= spacings.sum() / moved.sum()
    new = counts + gain * (moved - spacings)
    return [int(min(max(round(value), 0), COUNT_CYCLES)) for value in new]


def pair_window(xor_rising, xor_falling, after, period):
    """One-period window of an XOR pulse pair, both ends in the quiet between pulses.

    The window starts 3T/16 before the first rising XOR edge at or after
    `after`, so it holds the rising-gap and the falling-gap pulse of the pair
    and nothing of the pairs on either side.
    """
    rising = np.asarray(xor_rising, dtype=float)
    falling = np.asarray(xor_falling, dtype=float)
    candidates = rising[rising >= after]
    if candidates.size == 0:
        raise ValueError(f"no XOR pulse after {after:.4g} s")
    start = candidates[0] - 3 * period / 16
    stop = start + period
    inside_rising = rising[(rising > start) & (rising < stop)]
    inside_falling = falling[(falling > start) & (falling < stop)]
    if inside_rising.size != 2 or inside_falling.size != 2:
        raise ValueError(f"{inside_rising.size} rising and {inside_falling.size} falling XOR edges in the"
                         f" window at {start:.4g} s, 2 of each are needed")
    edges = np.concatenate((rising, falling))
    if np.min(np.abs(np.concatenate((edges - start, edges - stop)))) < period / 16:
        raise ValueError(f"an XOR edge lies within T/16 of the window at {start:.4g} s")
    return start, stop


def drift_corrected(times, charges, repeat_time, repeat_charge):
    """Charges with the linear drift between the first reading and its repeat removed.

    The first of charges is read again at repeat_time; the difference of the
    two readings over the time between them is the drift rate, and each charge
    is moved back to the time of the first reading.
    """
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if times.ndim != 1 or times.shape != charges.shape or times.size < 2:
        raise ValueError("times and charges must be equal lists of at least two readings")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(charges))
            and math.isfinite(repeat_time) and math.isfinite(repeat_charge)):
        raise ValueError("a time or a charge is not finite")
    if np.any(np.diff(times) <= 0) or repeat_time <= times[-1]:
        raise ValueError("the readings and the repeat must follow each other in time")
    rate = (repeat_charge - charges[0]) / (repeat_time - times[0])
    return list(charges - rate * (times - times[0]))


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

HK_PERIOD     = 40e-9
REF_EDGE      = 60e-12
TSTEP         = "10p"
TOLERANCE     = 10e-12      # line within 10 ps of T, and stage delays are scaled for the rest
SEARCH_STEPS  = 12
FIRST_SLOPE   = -3.3e-9     # s/V, line delay against vctrl near one period at typical, first step only
VCTRL_MARGIN  = 0.3         # pump output range, vdd - 0.3 V at the top
VINT_ABOVE    = 0.025       # integrator start above vref
START_PERIODS = 4           # the first edges from the operating point run fast for about four periods
BIAS_TAU      = 1.2         # periods, the line's response to a vctrl step (vbp, about 2 ns)
RESIDUE       = 0.25e-12    # what may be left of a step when the line is timed
TRIM_SETTLE   = 1           # periods after a code change
LINE_PERIODS  = 2
SELECT_SETTLE = 1           # half periods between a select change and its window
SWAP_SETTLE   = 2           # periods after the swap's hk_clk pulse, the swap waits for the pair's taps
PROBE_STEP    = 4           # trim response run, odd stages up and even stages down
BANDS         = 8
PLANT_NODE    = "tap{stage}"

# Starting band and vctrl of the search, near one period at the start codes
STARTS = {
    "typ_1p20V_25C":   (0, 0.521),
    "slow_1p14V_125C": (0, 0.605),
    "fast_1p26V_m40C": (0, 0.489),
}
VCTRL_START = 0.6


def settle_periods(step):
    """Whole periods to wait after a vctrl step that moves the line by `step`."""
    if step <= RESIDUE:
        return 1
    return min(max(math.ceil(BIAS_TAU * math.log(step / RESIDUE)), 2), 8)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

TAPS  = " ".join(f"tap{k}" for k in range(STAGES, -1, -1))
LOADS = ("equivalent", "whole")

# The tap 8 dummy of phase_detector loads its own node with MOS capacitors
# whose gates sit on that node. line.equivalent_loads() leaves them out, and
# stage 8 then ran 3.6 ps short of the whole blocks (typical, seed 1), so the
# phase detector is placed whole. It costs no measurable CPU.
WHOLE = ("Xpfd",)


def pin(name, value, resistance="1k"):
    """A control pin driven from an alterable source through the logic's output resistance."""
    return [f"V{name} {name}_src 0 dc {value:.6g}", f"R{name} {name}_src {name} {resistance}"]


def line_part():
    """Reference buffer, line, bias and loop capacitor."""
    bands, trims = line.band_pins(), line.trim_pins()
    return [
        f"Xref   ref_in tap0 vbn vbp {bands} vdd 0 ref_buffer",
        f"Xline  {' '.join(line.TAPS)} vbn vbp {bands} {trims} vdd 0 delay_line",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        "Xcap   vctrl  0      loop_filter",
    ]


def line_loads(point, loads="equivalent", whole=WHOLE):
    """What dll_core's other blocks hang on the taps, vbn and vbp, the detector left out.

    "equivalent" places the copied kit devices of line.equivalent_loads(),
    except for the dll_core instances named in whole, which are placed whole.
    "whole" places every block that reads a tap whole, and the equivalent
    loads of the rest (the pump's copy of vbp)."""
    readers = [name for name, nets, cell in line.core_instances()[0]
               if set(nets) & set(line.TAPS) and name != "Xspace"]
    if loads == "whole":
        whole = readers
    elif loads != "equivalent":
        raise ValueError(f"unknown kind of line load {loads!r}")
    unknown = sorted(set(whole) - set(readers))
    if unknown:
        raise ValueError(f"{unknown} can't be placed whole as a tap load")
    lines = []
    if whole:
        lines += line.tap_loads(skip=[name for name in readers if name not in whole] + ["Xspace"])
    return lines + line.equivalent_loads(point.netlist, skip=(*whole, "Xspace"), allow_empty=bool(whole))


def detector_part(vdd):
    """The detector with its controls, hk_clk parked low so that det holds 0 through a pass."""
    return [
        "Vhk    hk_src 0      dc 0",
        "Rhk    hk_src hk_clk 100",
        *[line for bit in range(3) for line in pin(f"select{bit}", 0)],
        *[f"Cselect{bit} select{bit} 0 10f" for bit in range(3)],
        f"Vdet_enable det_enable_src 0 dc {vdd}",
        "Rdet_enable det_enable_src det_enable 1k",
        f"Xdet   {TAPS} select2 select1 select0 hk_clk det_enable det vdd 0 spacing_detector",
        "Cdet   det    0      5f",
        # KLU solves this deck about 1.4 times faster than the default solver; the
        # bench runs no .noise, which KLU would break.
        ".options method=trap rshunt=1e9 klu",
        ".param vint_start = 0.5",
        ".ic v(xdet.vint)={vint_start}",
        f".ic v(det)=0 v(xdet.det_b)={vdd}",
    ]


def sample_deck(point, plant=None, loads="equivalent", whole=WHOLE):
    """The line, its loads and the detector with every control on an alterable source."""
    vdd = point.vdd
    lines = [
        f"* spacing sample, {point.corner}",
        point.includes(),
        f"Vdd    vdd    0      {vdd}",
        f"Vlogic logic  0      {vdd}",
        "Vref   ref_src 0     pulse(0 0 0 60p 60p 1n 2n)",
        "Rref   ref_src ref_in 50",
        *pin("vctrl", 0.6, "100"),
        *[line for bit in range(7) for line in pin(f"band{bit}", 0)],
        *[line for k in range(1, STAGES + 1) for bit in range(4) for line in
          pin(f"trim{k}_{bit}", vdd if (TRIM_START >> bit) & 1 else 0)],
        *detector_part(vdd),
        *line_part(),
        *line_loads(point, loads, whole),
    ]
    if plant is not None:
        stage, farad = plant
        lines.append(f"Cplant {PLANT_NODE.format(stage=stage)} 0 {farad:.4g}")
    return "\n".join(lines) + "\n.end\n"


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

MARK = "@@spacing-done@@"


class Session:
    """One interactive ngspice for a whole sample, so that every transient sees
    the same mismatch draw and the netlist is expanded once."""

    def __init__(self, point, name, deck):
        self.point = point
        self.name = name
        path = point.folder / f"{name}.cir"
        path.write_text(deck)
        self.log = (point.folder / f"{name}.log").open("w")
        self.before = os.times()
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=point.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, text):
        """Send one command and return its output; any ngspice complaint stops the bench."""
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SystemExit(f"ngspice ended during '{text}', see {self.point.folder / self.name}.log")
            self.log.write(line)
            if line.strip() == MARK:
                break
            output.append(line)
        text_out = "".join(output)
        if failed(text_out):
            self.close()
            raise SystemExit(f"ngspice failed on '{text}', see {self.point.folder / self.name}.log")
        return text_out

    def value(self, expression):
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", self.command(f"print {expression}"), re.M)
        if len(found) != 1:
            raise SystemExit(f"no single value of {expression} from ngspice")
        return float(found[0])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.communicate()
        after = os.times()
        self.point.cpu += (after.children_user - self.before.children_user) + \
            (after.children_system - self.before.children_system)
        self.log.close()


FAILURE = re.compile(r"^.*(?:^\s*Error|error:|no such|simulation interrupted by|Transient solution failed|"
                     r"Timestep too small|stepping failed|no convergence|singular matrix|can't find|cannot).*$",
                     re.I | re.M)


def failed(text):
    """True when ngspice output holds a complaint.

    KLU finds the operating point's first matrix singular at a node that
    changes from run to run and then converges by gmin stepping, so a
    singular matrix followed by completed gmin stepping is no failure.
    """
    recovered = re.search(r"gmin stepping completed", text, re.I) is not None
    return any(not (recovered and "singular matrix" in line.lower()) for line in FAILURE.findall(text))


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

SAVED = [f"tap{k}" for k in range(STAGES + 1)] + ["xor", "icap", "det", "swap", "ixor", "ifeedback"]
VECTORS = " ".join([f"v(tap{k})" for k in range(STAGES + 1)] +
                   ["v(xdet.xor)", "@r.xdet.xci.r1[i]", "v(det)", "v(xdet.swap)",
                    "@n.xdet.xmi1.nsg13_lv_nmos[ids]", "@n.xdet.xmi6.nsg13_lv_pmos[ids]"])
TSTOP = 1e-6


class Sample:
    """Line and detector of one mismatch sample in one ngspice session.

    The taps run in one transient from the first line setting to the last
    pass, with vctrl, the trims and the select stepped by alter, because the
    line takes several periods to settle after its operating point."""

    def __init__(self, point, deck, name="sample"):
        self.point = point
        self.period = point.period
        self.level = point.vdd / 2
        self.spice = Session(point, name, deck)
        self.band, self.vctrl = STARTS.get(point.corner, (0, VCTRL_START))
        self.history = []
        self.codes = [TRIM_START] * STAGES
        self.select = 0
        self.time = 0.0
        self.running = False
        self.reads = 0
        self.vref = None
        self.draws = None

    # --------------------------------------------------------------------------
    # Sources
    # --------------------------------------------------------------------------

    def level_of(self, bit):
        return self.point.vdd if bit else 0.0

    def apply(self):
        alter = self.spice.command
        alter(f"alter vvctrl dc = {self.vctrl:.6f}")
        for bit in range(7):
            alter(f"alter vband{bit} dc = {self.level_of((band_code(self.band) >> bit) & 1)}")
        self.set_codes(self.codes)
        self.set_select(self.select)

    def set_codes(self, codes):
        for stage, code in enumerate(codes, 1):
            for bit in range(4):
                self.spice.command(f"alter vtrim{stage}_{bit} dc = {self.level_of((code >> bit) & 1)}")
        self.codes = list(codes)

    def set_select(self, code):
        for bit in range(3):
            self.spice.command(f"alter vselect{bit} dc = {self.level_of((code >> bit) & 1)}")
        self.select = code

    def clock(self):
        vdd = self.point.vdd
        self.spice.command(f"alter @vref[pulse] [ 0 {vdd} 0 {REF_EDGE:.4g} {REF_EDGE:.4g}"
                           f" {self.period / 2 - REF_EDGE:.6g} {self.period:.6g} ]")

    # --------------------------------------------------------------------------
    # Transient control
    # --------------------------------------------------------------------------

    def advance(self, until):
        """Run the present transient on to `until`."""
        # delete all would drop the saves too, so only the old stops go
        for number in re.findall(r"^\s*(\d+)\s+stop\b", self.spice.command("status"), re.M):
            self.spice.command(f"delete {number}")
        self.spice.command(f"stop when time > {until:.12e}")
        if self.running:
            self.spice.command("resume")
        else:
            self.spice.command("destroy all")
            self.spice.command(f"tran {TSTEP} {TSTOP:.4g}")
            self.running = True
        # print gives seven digits, so a run that went past `until` can read
        # up to half a unit of the seventh digit short of it
        reached = self.spice.value("time[length(time)-1]")
        if reached < until * (1 - 1e-6):
            raise SystemExit(f"the transient stopped at {reached:.4g} s, short of {until:.4g} s")
        self.time = reached

    def wait(self, periods):
        self.advance(self.time + periods * self.period)

    def waves(self):
        self.reads += 1
        name = f"record{self.reads}.txt"
        self.spice.command(f"wrdata {name} {VECTORS}")
        waves = measure.read_wrdata(self.point.folder / name, SAVED)
        (self.point.folder / name).unlink()
        return waves

    def edges(self, waves, name, rising=True):
        return measure.edges(waves["time"], waves[name], self.level, rising)

    # --------------------------------------------------------------------------
    # Line
    # --------------------------------------------------------------------------

    def start(self):
        """Operating point, then the main transient, run on until the line has left it."""
        self.spice.command("op")
        self.draws = detector_draws(self.spice)
        self.vref = self.spice.value("v(xdet.vref)")
        self.spice.command(f"alterparam vint_start = {self.vref + VINT_ABOVE:.5f}")
        self.spice.command("reset")
        self.spice.command("save " + VECTORS)
        self.apply()
        self.clock()
        self.running = False
        self.advance(START_PERIODS * self.period)

    def time_line(self, start, stop, waves=None, rising=True):
        waves = self.waves() if waves is None else waves
        taps = [self.edges(waves, f"tap{k}", rising) for k in range(STAGES + 1)]
        delays, _ = stage_delays(taps, self.period, start, stop)
        return delays

    def line_now(self):
        """Line delay over the next period."""
        start = self.time
        self.advance(start + 1.25 * self.period)
        return self.time_line(start, start + self.period).sum()

    def set_line(self):
        """Step vctrl, and the band if needed, until tap 8 lags tap 0 by T within
        the tolerance. Each step waits for the bias to settle."""
        vdd = self.point.vdd
        low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
        for _ in range(SEARCH_STEPS):
            line = self.line_now()
            self.history.append((self.band, self.vctrl, line))
            error = line - self.period
            print(f"  {self.time * 1e9:7.2f} ns  band {self.band} vctrl {self.vctrl:.4f} V:"
                  f" line {line * 1e12:.2f} ps", file=sys.stderr)
            if abs(error) <= TOLERANCE:
                return line
            if (self.vctrl >= high and error > 0) or (self.vctrl <= low and error < 0):
                self.band += -1 if error > 0 else 1
                if not 0 <= self.band < BANDS:
                    raise SystemExit(f"no band sets the line to one period ({line * 1e12:.1f} ps at the end)")
                self.vctrl = (low + high) / 2
            else:
                slope = None
                for band, v0, d0 in reversed(self.history[:-1]):
                    if band == self.band and v0 != self.vctrl:
                        slope = (line - d0) / (self.vctrl - v0)
                        break
                if slope is None or slope >= 0:
                    slope = FIRST_SLOPE
                step = -error / slope
                self.vctrl = min(max(self.vctrl + step, low), high)
            self.apply()
            self.wait(settle_periods(abs(error)))
        raise SystemExit(f"vctrl search did not reach one period in {SEARCH_STEPS} steps")

    def line_result(self, waves, start, stop):
        rising = self.time_line(start, stop, waves)
        falling = self.time_line(start, stop, waves, rising=False)
        return {"vctrl": self.vctrl, "band": self.band, "rising": rising, "falling": falling,
                "length": rising.sum()}

    def measure_line(self, codes, search=True):
        """Line with these codes, set to one period unless search is off, timed over LINE_PERIODS."""
        if list(codes) != self.codes:
            self.set_codes(codes)
            self.wait(TRIM_SETTLE)
        if search:
            self.set_line()
        start = self.time
        self.advance(start + (LINE_PERIODS + 0.25) * self.period)
        return self.line_result(self.waves(), start, start + LINE_PERIODS * self.period)

    # --------------------------------------------------------------------------
    # One pass
    # --------------------------------------------------------------------------

    def pair_charges(self):
        """XOR charge of each pair over one reference cycle, drift removed.

        Each select change falls where the two pairs' XOR pulses are both
        quiet, so the taps on either side of the mux are at one level and the
        change draws no pulse. Each pair is held for 9T/8, which keeps the
        pulses of every pair at the same phase, so the changes are timed from
        pair 0 and the record is read once. Pair 0 is read again after pair 7,
        and the linear drift between its two readings (the integrator runs
        down through the pass) is taken out of every pair. Returns the
        charges, the mean XOR and feedback currents with the swap state
        (0 or 1), and the line timed over the pass."""
        if self.select != 0:
            raise SystemExit("a pass must start with pair 0 selected")
        first = self.time + 3 * self.period / 16
        # The two XOR pulses of a period are T/2 apart only at 50 % tap duty; in
        # the line at seed 2 they came 0.98 and 0.69 ns apart, so a whole period is searched.
        self.advance(first + self.period)
        waves = self.waves()
        xor = self.edges(waves, "xor")
        if not np.any(xor >= first):
            raise SystemExit(f"no XOR pulse of pair 0 after {first:.4g} s")
        marker = xor[xor >= first][0]
        taps = np.concatenate((self.edges(waves, "tap0"), self.edges(waves, "tap0", rising=False)))
        delay = marker - taps[taps < marker].max()

        hold = 9 * self.period / 8 + SELECT_SETTLE * self.period / 2
        afters = [first]
        for number in range(1, STAGES + 1):
            change = marker + (number - 1) * hold + 7 * self.period / 8 - delay
            self.advance(change)
            self.set_select(number % STAGES)
            afters.append(change + delay + self.period / 8 + SELECT_SETTLE * self.period / 2)
        self.advance(marker + STAGES * hold + 15 * self.period / 16)
        waves = self.waves()
        rising, falling = self.edges(waves, "xor"), self.edges(waves, "xor", rising=False)
        charges, centres, windows = [], [], []
        for after in afters:
            window = pair_window(rising, falling, after, self.period)
            charges.append(window_charge(waves["time"], waves["icap"], *window))
            centres.append(sum(window) / 2)
            windows.append(window)

        duration = windows[-1][1] - windows[0][0]
        currents = {name: abs(window_charge(waves["time"], waves[name], windows[0][0], windows[-1][1])) / duration
                    for name in ("ixor", "ifeedback")}

        # det and swap hold through a pass, hk_clk being parked
        span = (waves["time"] >= windows[0][0]) & (waves["time"] <= windows[-1][1])
        for name in ("det", "swap"):
            high = waves[name][span] > self.level
            if np.any(high) and not np.all(high):
                raise SystemExit(f"{name} changed during a pass")
        currents["swap"] = int(waves["swap"][span][0] > self.level)

        # A det left high by the swap's hk_clk pulse steers the feedback current into the integrator
        if waves["det"][span][0] > self.level:
            charges = [charge - abs(window_charge(waves["time"], waves["ifeedback"], *window))
                       for charge, window in zip(charges, windows)]

        corrected = drift_corrected(centres[:-1], charges[:-1], centres[-1], charges[-1])
        line = self.line_result(waves, first, window[1] - self.period / 4)
        return corrected, currents, line

    def toggle_swap(self):
        """One hk_clk pulse, which toggles the detector's swap state.

        The comparator decides on the same edge, and with the integrator run
        down by the passes before, det may rise and hold."""
        self.spice.command(f"alter vhk dc = {self.point.vdd}")
        self.wait(0.5)
        self.spice.command("alter vhk dc = 0")
        self.wait(SWAP_SETTLE)

    def swapped_charges(self):
        """Pair charges in both swap states, averaged as a count over an even
        number of hk_clk cycles takes them. Returns as pair_charges does."""
        first, currents, line = self.pair_charges()
        self.toggle_swap()
        second, other, _ = self.pair_charges()
        if other["swap"] == currents["swap"]:
            raise SystemExit("the hk_clk pulse left the swap state as it was")
        charges = [(one + two) / 2 for one, two in zip(first, second)]
        mean = {name: (currents[name] + other[name]) / 2 for name in ("ixor", "ifeedback")}
        return charges, mean, line

    def read_pass(self, codes):
        """Trims applied, line set to one period, then the eight counts."""
        if list(codes) != self.codes:
            self.set_codes(codes)
            self.wait(TRIM_SETTLE)
        self.set_line()
        charges, currents, line = self.swapped_charges()
        one = currents["ifeedback"] * HK_PERIOD
        counts = [derived_count(charge, one, HK_PERIOD / self.period)[0] for charge in charges]
        gain = detector_gain(currents["ixor"], currents["ifeedback"], self.period)
        return {"codes": list(codes), "counts": counts, "line": line, "charges": charges, "one": one,
                "gain": gain, "read": "transistors"}


# ------------------------------------------------------------------------------
# Detector alone
# ------------------------------------------------------------------------------

# Tap offsets (ps) of the detector's own run, so the eight pairs read gaps of
# -20 to +10 ps about T/8
TAP_OFFSETS = (0, -20, -10, 0, 10, 20, 5, -5, 0)
TAP_START = 2e-9
TAP_RISE = 200e-12          # 0 to 100 %, about the line's 20 to 80 % edges through the tap load
TAP_FALL = 150e-12
TAP_LOAD = 30e-15


def detector_deck(point, offsets=TAP_OFFSETS):
    """The detector on nine tap sources through 100 ohm, with the controls of a sample.

    The detector is the deck's first instance, as in sample_deck, so that a
    header with a seed gives its devices the draws they have in the sample."""
    vdd = point.vdd
    lines = [
        f"* spacing detector alone, {point.corner}",
        point.includes(),
        f"Vdd    vdd    0      {vdd}",
        f"Vlogic logic  0      {vdd}",
        *detector_part(vdd),
    ]
    for tap, offset in enumerate(offsets):
        delay = TAP_START + tap * point.period / STAGES + offset * 1e-12
        width = point.period / 2 - (TAP_RISE + TAP_FALL) / 2
        lines += [f"Vtap{tap} tap{tap}_src 0 pulse(0 {vdd} {delay:.6g} {TAP_RISE:.4g} {TAP_FALL:.4g}"
                  f" {width:.6g} {point.period:.6g})",
                  f"Rtap{tap} tap{tap}_src tap{tap} 100",
                  f"Ctap{tap} tap{tap} 0 {TAP_LOAD:.4g}"]
    return "\n".join(lines) + "\n.end\n"


class DetectorAlone(Sample):
    """The detector on tap sources, read as a sample reads it."""

    def apply(self):
        self.set_select(self.select)

    def clock(self):
        pass


def detector_figures(point):
    """Gain and linearity of the detector from the eight planted pair gaps."""
    detector = DetectorAlone(point, detector_deck(point), "detector")
    try:
        detector.start()
        charges, currents, _ = detector.swapped_charges()
    finally:
        detector.spice.close()
    one = currents["ifeedback"] * HK_PERIOD
    gaps = np.array([TAP_OFFSETS[k + 1] - TAP_OFFSETS[k] for k in range(STAGES)], dtype=float)
    readings = np.array([COUNT_CYCLES * derived_count(charge, one, HK_PERIOD / point.period)[1]
                         for charge in charges])
    gain, offset = np.polyfit(gaps, readings, 1)
    residual = (readings - (gain * gaps + offset)) / gain
    expected = detector_gain(currents["ixor"], currents["ifeedback"], point.period) * 1e-12
    return {"gain": gain, "offset": offset, "residual": residual, "readings": readings, "one": one,
            "expected": expected}


# Detector devices whose threshold shifts tell two sessions' draws apart
DRAW_PROBES = ("xmt0p.nsg13_lv_pmos", "xma7pi.nsg13_lv_pmos", "xml10.nsg13_lv_nmos")


def detector_draws(spice):
    """Threshold shifts of a few detector devices, which name the session's mismatch draw."""
    return [spice.value(f"@n.xdet.{device}[delvto]") for device in DRAW_PROBES]


def pair_offsets(readings, gain):
    """Each pair's reading less the mean of the eight, in seconds of gap.

    The trim compares each count with the mean count, so an offset common to
    every pair moves no code and is left out.
    """
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (STAGES,) or not np.all(np.isfinite(readings)):
        raise ValueError(f"{STAGES} finite readings are needed")
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"the detector gain must be positive, not {gain}")
    return (readings - readings.mean()) / gain


def detector_offsets(point, draws=None):
    """The detector's own offset of each pair, read on nine equal tap edges.

    draws are the sample's detector draws; the run stops when this session
    drew otherwise. Returns the offsets in seconds, the unrounded readings and
    the gain in counts per second.
    """
    detector = DetectorAlone(point, detector_deck(point, (0,) * (STAGES + 1)), "equal_edges")
    try:
        detector.start()
        charges, currents, _ = detector.swapped_charges()
    finally:
        detector.spice.close()
    if draws is not None and not np.allclose(detector.draws, draws, rtol=1e-9, atol=0):
        raise SystemExit(f"the equal-edge detector drew {detector.draws}, the sample's detector {draws}")
    one = currents["ifeedback"] * HK_PERIOD
    readings = np.array([COUNT_CYCLES * derived_count(charge, one, HK_PERIOD / point.period)[1]
                         for charge in charges])
    gain = detector_gain(currents["ixor"], currents["ifeedback"], point.period)
    return pair_offsets(readings, gain), readings, gain


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def mismatch_header(point, seed):
    """The kit's mismatch corners with a fixed seed, as a sign-off sample has them."""
    process, res, cap, vdd, temp = spice_env.CORNERS[point.corner]
    models = spice_env.kit_folder() / "models"
    lines = [
        f"* {point.corner} seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{res}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{cap}_mismatch",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    point.header.write_text("\n".join(lines) + "\n")


def report_line(label, line, period):
    rising = (scaled_to_period(line["rising"], period) - period / STAGES) * 1e12
    falling = (scaled_to_period(line["falling"], period) - period / STAGES) * 1e12
    print(f"{label}: band {line['band']}, vctrl {line['vctrl']:.4f} V, line {line['length'] * 1e12:.2f} ps",
          file=sys.stderr)
    print("  rising error (ps)  " + " ".join(f"{value:7.2f}" for value in rising), file=sys.stderr)
    print("  falling error (ps) " + " ".join(f"{value:7.2f}" for value in falling), file=sys.stderr)


def read_spacing(line, period):
    """Rising-edge stage delays scaled to one period, as the detector reads them."""
    return scaled_to_period(line["rising"], period)


def run_sample(point, plant=None, passes=PASSES, loads="equivalent", whole=WHOLE):
    sample = Sample(point, sample_deck(point, plant, loads, whole))
    period = point.period
    start = [TRIM_START] * STAGES
    try:
        sample.start()
        first = sample.read_pass(start)
        report_line("pass 1 on transistors", first["line"], period)

        # Trim response, odd stages up and even stages down so the line keeps its length
        probe = [TRIM_START + (PROBE_STEP if stage % 2 == 0 else -PROBE_STEP) for stage in range(STAGES)]
        probed = sample.measure_line(probe, search=False)
        response = trim_response(read_spacing(first["line"], period), read_spacing(probed, period), start, probe)
        print("  trim step (ps)     " + " ".join(f"{value * 1e12:7.3f}" for value in response), file=sys.stderr)

        records = []
        state = {"predicting": True}

        def read_counts(codes):
            if not records:
                record = first
            else:
                record = None
                if state["predicting"]:
                    counts = predicted_counts(first["counts"], read_spacing(first["line"], period) * 1e12,
                                              response * 1e12, start, codes, first["gain"] * 1e-12)
                    _, moved, _ = trim_pass(counts, codes)
                    if moved:
                        record = {"codes": list(codes), "counts": counts, "read": "predicted"}
                    else:
                        state["predicting"] = False
                if record is None:
                    record = sample.read_pass(codes)
                    report_line(f"pass {len(records) + 1} on transistors, codes {codes}", record["line"], period)
            records.append(record)
            print(f"  pass {len(records):2d} {record['read']:11s} codes "
                  + " ".join(f"{code:2d}" for code in codes) + "  counts "
                  + " ".join(f"{count:4d}" for count in record["counts"]), file=sys.stderr)
            return record["counts"]

        final, used, failed, saturated, _ = run_trim(read_counts, passes=passes)
        last = records[-1]
        if failed:
            # The trims return to the start codes, which the first pass measured.
            trimmed = first["line"]
        elif last["read"] == "transistors" and last["codes"] == final:
            trimmed = last["line"]
        else:
            trimmed = sample.measure_line(final)
            report_line(f"final codes {final}", trimmed, period)
    finally:
        sample.spice.close()
    return {"untrimmed": first["line"], "trimmed": trimmed, "codes": final, "passes": used, "failed": failed,
            "saturated": saturated,
            "records": records, "gain": first["gain"], "one": first["one"], "response": response,
            "draws": sample.draws}


def detector_main(options):
    folder = options.folder or ROOT / "build" / "spacing" / f"detector_{options.corner}"
    point = Point(options.corner, 600.0, folder)
    if point.standalone and "--seed" in sys.argv:
        mismatch_header(point, options.seed)
    figures = detector_figures(point)
    print("readings: derived from the simulated XOR charge and feedback current over"
          f" {COUNT_CYCLES} hk_clk cycles, unrounded")
    print("gaps_ps: " + " ".join(f"{TAP_OFFSETS[k + 1] - TAP_OFFSETS[k]:+d}" for k in range(STAGES)))
    print("readings: " + " ".join(f"{value:.1f}" for value in figures["readings"]))
    print("residual_ps: " + " ".join(f"{value:+.2f}" for value in figures["residual"]))
    print(f"gain_counts_per_ps = {figures['gain']:.3f}")
    print(f"gain_from_currents_counts_per_ps = {figures['expected']:.3f}")
    print(f"count_at_eighth = {figures['offset']:.1f}")
    print(f"worst_residual_ps = {np.max(np.abs(figures['residual'])):.2f}")
    print(f"one_fc = {figures['one'] * 1e15:.3f}")
    print(f"cpu_s = {point.cpu:.1f}")


def report_offsets(offsets, readings):
    for pair, offset in enumerate(offsets):
        print(f"detector_offset_pair{pair}_ps = {offset * 1e12:+.2f}")
    print(f"detector_offset_ps = {np.max(np.abs(offsets)) * 1e12:.2f}")
    print(f"detector_offset_worst_pair = {int(np.argmax(np.abs(offsets)))}")
    print(f"detector_equal_count = {np.mean(readings):.1f}")


def offsets_main(options):
    folder = options.folder or ROOT / "build" / "spacing" / f"offsets_{options.corner}_seed{options.seed}"
    point = Point(options.corner, 600.0, folder)
    if point.standalone and not options.nominal:
        mismatch_header(point, options.seed)
    offsets, readings, gain = detector_offsets(point)
    print("detector_offset: the detector alone on nine equal tap edges, each pair's reading less the mean"
          " of the eight, over the gain from its currents")
    if point.standalone and options.nominal:
        print("mismatch: none, the corner header alone")
    else:
        print(f"seed = {point.seed if not point.standalone else options.seed}")
    report_offsets(offsets, readings)
    print(f"detector_gain_counts_per_ps = {gain * 1e-12:.3f}")
    print(f"cpu_s = {point.cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of a standalone run")
    parser.add_argument("--folder", help="run folder, build/spacing/CORNER_seedN by default")
    parser.add_argument("--plant", type=int, metavar="TAP", help="extra capacitor on this tap node (1 to 8)")
    parser.add_argument("--plant-ff", type=float, default=10.0, help="its value in fF")
    parser.add_argument("--passes", type=int, default=PASSES, help="stop the trim after this many passes")
    parser.add_argument("--loads", default="equivalent", choices=LOADS,
                        help="tap, vbn and vbp loads: copied kit devices, or the receiving blocks whole")
    parser.add_argument("--whole", default=",".join(WHOLE), metavar="NAMES",
                        help="dll_core instances placed whole with equivalent loads, comma separated")
    parser.add_argument("--nominal", action="store_true",
                        help="standalone without mismatch: the corner header alone, --seed unused")
    parser.add_argument("--detector", action="store_true",
                        help="the detector alone on tap sources: gain and linearity, no seed unless given")
    parser.add_argument("--offsets", action="store_true",
                        help="the detector alone on equal tap edges: each pair's own offset")
    options = parser.parse_args()
    if options.offsets:
        offsets_main(options)
        return
    if options.detector:
        detector_main(options)
        return
    if options.plant is not None and not 1 <= options.plant <= STAGES:
        parser.error("--plant takes a tap from 1 to 8")

    folder = options.folder or ROOT / "build" / "spacing" / f"{options.corner}_seed{options.seed}"
    point = Point(options.corner, 600.0, folder)
    if point.standalone and not options.nominal:
        mismatch_header(point, options.seed)
    plant = None if options.plant is None else (options.plant, options.plant_ff * 1e-15)

    whole = tuple(name for name in options.whole.split(",") if name)
    result = run_sample(point, plant, options.passes, options.loads, whole)
    offsets, readings, _ = detector_offsets(point, result["draws"])
    period = point.period
    untrimmed, stage_untrimmed = spacing_error(scaled_to_period(result["untrimmed"]["rising"], period), period)
    trimmed, stage_trimmed = spacing_error(scaled_to_period(result["trimmed"]["rising"], period), period)
    kinds = [record["read"] for record in result["records"]]

    print("counts: each derived from the simulated XOR charge and feedback current over"
          f" {COUNT_CYCLES} hk_clk cycles, not counted; passes that move codes predicted from"
          " the first readings and the measured trim steps, the last pass read on transistors")
    print("spacing: rising edges, stage delays scaled to a line of exactly one period")
    print(f"loads: {options.loads}" + (f", {' '.join(whole)} whole" if options.loads == "equivalent" and whole else ""))
    if point.standalone and options.nominal:
        print("mismatch: none, the corner header alone")
    else:
        print(f"seed = {point.seed if not point.standalone else options.seed}")
    print(f"band = {result['trimmed']['band']}")
    print(f"vctrl_v = {result['trimmed']['vctrl']:.4f}")
    print(f"untrimmed_error_ps = {untrimmed * 1e12:.2f}")
    print(f"untrimmed_worst_stage = {stage_untrimmed + 1}")
    print(f"trimmed_error_ps = {trimmed * 1e12:.2f}")
    print(f"trimmed_worst_stage = {stage_trimmed + 1}")
    for label in ("untrimmed", "trimmed"):
        errors = (scaled_to_period(result[label]["rising"], period) - period / STAGES) * 1e12
        for stage, error in enumerate(errors, 1):
            print(f"{label}_stage{stage}_ps = {error:+.2f}")
    print(f"passes = {result['passes']}")
    print(f"passes_on_transistors = {kinds.count('transistors')}")
    print(f"trim_failed = {int(result['failed'])}")
    print(f"trim_saturated = {int(bool(result['saturated']))}")
    print(f"trim_saturated_stages = {len(result['saturated'])}")
    for stage, code in enumerate(result["codes"], 1):
        print(f"trim_code_{stage} = {code}")
    print(f"detector_gain_counts_per_ps = {result['gain'] * 1e-12:.3f}")
    print(f"trim_step_mean_ps = {np.mean(result['response']) * 1e12:.3f}")
    print(f"one_fc = {result['one'] * 1e15:.3f}")
    print("detector_offset: the sample's detector on nine equal tap edges, each pair's reading less"
          " the mean of the eight, over the gain from its currents")
    report_offsets(offsets, readings)
    print(f"cpu_s = {point.cpu:.1f}")


if __name__ == "__main__":
    main()
