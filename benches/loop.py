#!/usr/bin/env python3
# ==============================================================================
# loop.py : closed DLL loop on transistors from a preset error
# ==============================================================================
"""dll_core on transistors, closed, from power-up with a preset phase error.

Under signoff the corner comes from SIGNOFF_* and the figures go to stdout as
"name = value". Standalone, --corner and --fref choose the point, --band
forces a band (design runs only) and --plot writes the lock transient.

lock_ns
    Time from arming to the first error after which every error stays within
    5 ps of the final one. It counts only when that final error is inside the
    static error limit and vctrl_low and vctrl_high stay low from then on.
    Otherwise the run's length from arming is printed, with the reason on
    stderr.
static_error_ps
    Magnitude of the mean tap 8 to tap 0 rising-edge error over the 30
    cycles before the step.
power_mw
    Supply power over those 30 cycles, both outputs toggling into 150 fF.
step_ps
    Reference period step applied once locked, 4 % of T, small enough for
    the detector to stay inside its linear range.
model_error_pct
    Time for the step response to fall to 10 % of its first error, transistors
    against the model from model.fit.near_lock at the same corner. Printed as
    100 when there is no lock and so no step.
step_overshoot_pct
    Largest excursion of the step response past zero, in percent of its
    first error.
start_error_pct
    First error after arming, in percent of the period.
cpu_s
    CPU seconds of every ngspice run of the point.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import line  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import FAILURE, Point, band_code, levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BANDS = 8
START_ERROR = 0.20        # preset line delay aimed at, above one period, share of T
MIN_START_ERROR = 0.10
MAX_START_ERROR = 0.30
PROBE_STEP = 0.06         # line run away from vpreset for the start voltage
LOCK_BAND = 5e-12         # lock: within 5 ps of the final error
STATIC_LIMIT = 30e-12     # the specification's static phase error
LOCK_LIMIT = 200e-9       # the lock rows' limit; a run not settled by then has failed
FINAL_CYCLES = 30         # static error and power over the last 30 cycles before the step
STEP_SHARE = 0.04         # reference period step, share of T
STEP_CYCLES = 60          # most cycles recorded after the step
SETTLED_CYCLES = 5        # the step response ends 5 cycles after it stays under 10 %
MODEL_CYCLES = 120        # cycles of the model's step response
MODEL_TAIL = 10           # its last errors give its settled value
CHUNK_CYCLES = 5          # the run is checked every 5 cycles
# Largest time step. T/60 at 400 MHz (42 ps) moved the first errors after
# arming by 7 to 11 ps against 20 ps, with vctrl the same to 0.1 mV.
TSTEP = 20e-12
EDGE = 60e-12             # reference edges, 0 to 100 %

# Power-up sequence as the logic runs it: bias first, then the detector once
# the bias has settled. The run starts from zero (uic) with only the loop
# capacitor charged, because a DC solution of the whole core needed gmin
# stepping and failed without an initial vctrl. The bias mirror's start-up
# devices bring every bias up, and nothing is held from outside. preset stays
# open, because vctrl starts from the capacitor's charge at the preset error.
# The first error differs from START_ERROR by several percent of T, because
# the supply step couples 10 to 20 mV into vctrl and line_bias is still settling
# when the detector arms (up to 30 ns at the fast corner).
BIAS_ON = 0.2e-9
ARM = 15e-9

# The monitor's latches power up in either state. The housekeeping clock's
# first rising edge comes once the window thresholds have settled, so both
# flags hold real decisions from 30 ns on.
HK_FIRST = 10e-9

# The kit's cap_cmim has a series resistor, so its inner plate node is preset too.
CAP_PLATE = "xdut.xcap.xcloop.1"

# Positions of the two outputs while the loop runs: command clock at 16, strobe at 40.
CMD_CODE = {"even": 0b0001, "odd": 0b0010, "leg": 0x00}
WRS_CODE = {"even": 0b0100, "odd": 0b0100, "leg": 0xFF}

# A stop condition ends the run with "condition met", a doAnalyses line (after
# the first run it can read "Too many iterations" though the run went on) and
# "simulation interrupted". run_to() checks that the record reached the stop.
PAUSE = re.compile(r"condition met: stop[^\n]*\n(?:[^\n]*\n){0,3}?[^\n]*simulation interrupted")
SIGNALS = ["tap0", "tap8", "vctrl", "supply", "cmd", "wrs", "low", "high", "reference", "vbn", "vbp"]
PROBES = ("v(xdut.tap0) v(xdut.tap8) v(xdut.vctrl) i(vdd) v(cmd_clk) v(wr_strobe) "
          "v(vctrl_low) v(vctrl_high) v(xdut.xmirr.gate_p) v(xdut.vbn) v(xdut.vbp)")

# Start-up check: when the detector arms, the bias mirror's PMOS diode must
# conduct and its gate must have nearly stopped moving, or the run has not
# started from an operating point. At the slow corner the gate still moved
# 2.4 mV in the last 2 ns, 1.6 mV from its final value.
BIAS_SPAN = 2e-9
BIAS_DRIFT = 5e-3
BIAS_HEADROOM = 0.3


# ------------------------------------------------------------------------------
# Line runs
# ------------------------------------------------------------------------------

def line_delay(point, band, vctrl=None):
    """Tap 0 to tap 8 rising delay and vctrl of a line run through benches/line.py,
    every tap loaded as in dll_core: at vctrl from a source, or with vctrl=None
    at vpreset through the preset switch."""
    entry = line.line_delay(point, band, vctrl=vctrl)
    return entry["delay"], entry["vctrl"]


def search(point):
    """Band search at vpreset: one line run with the bands stepped up from band 0,
    stopped at the first band whose delay reaches T. Returns the kept band, the
    delays read and vpreset; with no band reaching T, band 7 is kept and the
    loop runs to show what it reaches."""
    windows = line.plan([(band, 0.0) for band in range(BANDS)])
    deck = line.line_deck(point, windows, preset=True, record="search.txt")
    # the run is driven from here, so the deck's own control block goes
    deck = re.sub(r"^\.control.*?^\.endc\n", "", deck, flags=re.M | re.S)
    taps = [f"tap{k}" for k in range(9)]
    session = Session(point, "search", deck, " ".join(f"v({tap})" for tap in taps) + " v(vctrl)", taps + ["vctrl"])
    delays, vpreset, kept = [], [], None
    for band, window in enumerate(windows):
        waves = session.run_to(window["stop"], first=band == 0)
        start = window["start"] + window["settle"]
        try:
            figures = line.window_figures(waves["time"], [waves[tap] for tap in taps], point.vdd / 2,
                                          start, window["stop"], line.PERIOD)
        except ValueError as error:
            session.close(check=False)
            raise SystemExit(f"band {band} at vpreset: {error}") from None
        inside = waves["time"] >= start
        delays.append(figures["delay"])
        vpreset.append(float(np.mean(waves["vctrl"][inside])))
        print(f"band {band}: {figures['delay'] * 1e12:.0f} ps at vpreset {vpreset[-1]:.3f} V", file=sys.stderr)
        if figures["delay"] >= point.period:
            kept = band
            break
    session.close()
    if kept is None:
        print(f"no band reaches one period at vpreset ({point.period * 1e12:.0f} ps), band 7 kept",
              file=sys.stderr)
        kept = BANDS - 1
    return kept, delays, float(np.mean(vpreset))


def start_voltage(point, band, preset_delay, vpreset):
    """vctrl for a line delay START_ERROR above one period. vpreset serves when
    the kept band's error there lies within START_ERROR to MAX_START_ERROR;
    otherwise one line run PROBE_STEP towards the target, and the delay is
    taken as hyperbolic in vctrl through both points."""
    if (1 + START_ERROR) * point.period <= preset_delay <= (1 + MAX_START_ERROR) * point.period:
        return vpreset
    target = point.period * (1 + START_ERROR)
    toward = -1 if preset_delay < target else 1
    probe = min(max(vpreset + toward * PROBE_STEP, 0.3), point.vdd - 0.3)
    delay, probe = line_delay(point, band, probe)
    print(f"band {band}: {delay * 1e12:.0f} ps at vctrl {probe:.3f} V", file=sys.stderr)
    try:
        vstart = hyperbolic_voltage((vpreset, preset_delay), (probe, delay), target)
    except ValueError as error:
        raise SystemExit(f"band {band}: {error}") from None
    return min(max(vstart, 0.3), point.vdd - 0.3)


def hyperbolic_voltage(first, second, target):
    """vctrl at which D = A / (vctrl - v0), through two (vctrl, delay) points,
    reaches target. A straight line through points 60 mV apart missed the aimed
    delay by 150 ps at 600 MHz, because the delay bends towards low vctrl."""
    (v1, d1), (v2, d2) = first, second
    if not (v2 - v1) * (d2 - d1) < 0:
        raise ValueError(f"the line delay does not fall as vctrl rises ({d1 * 1e12:.0f} ps at {v1:.3f} V, "
                         f"{d2 * 1e12:.0f} ps at {v2:.3f} V)")
    v0 = (d1 * v1 - d2 * v2) / (d1 - d2)
    return v0 + d1 * (v1 - v0) / target


# ------------------------------------------------------------------------------
# Closed loop deck
# ------------------------------------------------------------------------------

def reference(point, delay, period):
    """Pulse parameters of the reference source."""
    return [0, point.vdd, delay, EDGE, EDGE, period / 2 - EDGE, period]


def loop_deck(point, band, vstart, stop):
    vdd = point.vdd
    pins = ["vdd 0", "ref_in hk_clk bias_enable preset pd_enable cp_hold det_enable div_rst",
            "det_select2 det_select1 det_select0",
            " ".join(f"band{bit}" for bit in range(6, -1, -1)),
            " ".join(f"trim{k}_{bit}" for k in range(1, 9) for bit in range(3, -1, -1))]
    controls = levels("det_select", 3, 0) + levels("band", 7, band_code(band))
    controls += [line_ for k in range(1, 9) for line_ in levels(f"trim{k}_", 4, 0b1000)]
    controls += [f"R{name} {name} 0 1k" for name in ("preset", "cp_hold", "det_enable", "div_rst")]
    for prefix, code in (("cmd_", CMD_CODE), ("wrs_", WRS_CODE)):
        pins.append(" ".join(f"{prefix}{field}{bit}" for field, width in (("even", 4), ("odd", 4), ("leg", 8))
                             for bit in range(width - 1, -1, -1)) + f" {prefix}enable")
        controls += levels(prefix + "even", 4, code["even"]) + levels(prefix + "odd", 4, code["odd"])
        controls += levels(prefix + "leg", 8, code["leg"])
        controls += [f"R{prefix}enable {prefix}enable logic 1k", f"R{prefix}req {prefix}req 0 1k"]
    pins += ["cmd_req wrs_req", "cmd_clk wr_strobe", "cmd_ack wrs_ack",
             " ".join(f"sample{k}" for k in range(8, 0, -1)), "det ref_div vctrl_low vctrl_high"]
    pulse = " ".join(f"{value:.6g}" for value in reference(point, point.period / 2, point.period))
    # KLU runs this deck about a fifth faster than the default solver; it runs no .noise
    deck = [
        f"* dll_core closed loop, band {band}",
        point.includes(),
        f"Vdd    vdd    0      {vdd}",
        f"Vlogic logic  0      {vdd}",
        f"Vref   refsrc 0      pulse({pulse})",
        "Rref   refsrc ref_in 50",
        f"Vhk    hksrc  0      pulse(0 {vdd} {HK_FIRST} 200p 200p 19.8n 40n)",
        "Rhk    hksrc  hk_clk 100",
        f"Vbe    besrc  0      pwl(0 0 {BIAS_ON} 0 {BIAS_ON + 100e-12} {vdd})",
        "Rbe    besrc  bias_enable 1k",
        f"Vpd    pdsrc  0      pwl(0 0 {ARM} 0 {ARM + 100e-12} {vdd})",
        "Rpd    pdsrc  pd_enable 1k",
        *controls,
        "Xdut   " + "\n+      ".join(pins) + " dll_core",
        "Ccmd   cmd_clk   0    150f",
        "Cwrs   wr_strobe 0    150f",
        "Cack1  cmd_ack   0    2f",
        "Cack2  wrs_ack   0    2f",
        f".ic v(xdut.vctrl)={vstart:.5f} v({CAP_PLATE})={vstart:.5f}",
        ".options method=trap klu",
        f".tran {TSTEP:.4e} {stop:.4e} uic",
        ".end",
    ]
    return "\n".join(deck) + "\n"


class Session:
    """ngspice in pipe mode, so the run can be stopped, read and resumed.

    Each command is followed by an echo of a token, and output is read up to
    that token. Any ngspice failure stops the bench."""

    def __init__(self, point, name, deck, probes, signals):
        self.point = point
        self.name = name
        self.probes = probes
        self.signals = signals
        (point.folder / f"{name}.sp").write_text(deck)
        self.before = os.times()
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=point.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = []
        self.count = 0
        self.command(f"source {name}.sp")

    def command(self, *lines):
        self.count += 1
        token = f"@@done{self.count}"
        for text in (*lines, f"echo {token}"):
            self.process.stdin.write(text + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.close(check=False)
                raise SystemExit(f"ngspice ended during '{lines[-1]}', see {self.point.folder / self.name}.log")
            if text.strip() == token:
                break
            output.append(text)
        output = "".join(output)
        self.log.append(output)
        if FAILURE.search(PAUSE.sub("", output)):
            self.close(check=False)
            raise SystemExit(f"ngspice failed on {self.name}, see {self.point.folder / self.name}.log")
        return output

    def run_to(self, stop, first=False):
        """Simulate up to stop (seconds) and write the record so far."""
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if first else "resume",
                     f"wrdata {self.name}.txt {self.probes}")
        try:
            waves = measure.read_wrdata(self.point.folder / f"{self.name}.txt", self.signals)
        except ValueError as error:
            self.close(check=False)
            raise SystemExit(str(error)) from None
        if waves["time"][-1] < stop - 1e-12:
            self.close(check=False)
            raise SystemExit(f"{self.name} stopped at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        return waves

    def close(self, check=True):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.log.append(self.process.stdout.read())
            self.process.wait()
        after = os.times()
        self.point.cpu += (after.children_user - self.before.children_user) + \
            (after.children_system - self.before.children_system)
        (self.point.folder / f"{self.name}.log").write_text("".join(self.log))
        if check and self.process.returncode != 0:
            raise SystemExit(f"ngspice failed on {self.name}, see {self.point.folder / self.name}.log")


# ------------------------------------------------------------------------------
# Lock and step measurements
# ------------------------------------------------------------------------------

def drift(time, values, at, span=BIAS_SPAN):
    """Largest distance of values from their value at `at` over the span before it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = (time >= at - span) & (time <= at)
    if np.count_nonzero(inside) < 2 or time[0] > at - span:
        raise ValueError(f"fewer than two samples between {(at - span) * 1e9:.2f} and {at * 1e9:.2f} ns")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("the record holds a value that is not finite")
    return float(np.max(np.abs(values[inside] - np.interp(at, time, values))))


def bias_fault(time, reference, vdd, at):
    """Why the bias mirror is not at an operating point at `at`, or None."""
    moved = drift(time, reference, at)
    if vdd - float(np.interp(at, time, reference)) < BIAS_HEADROOM:
        return f"the bias mirror has not started (its PMOS gate is within {BIAS_HEADROOM} V of vdd)"
    if moved > BIAS_DRIFT:
        return f"the bias mirror's PMOS gate still moves {moved * 1e3:.1f} mV in the {BIAS_SPAN * 1e9:.0f} ns before arming"
    return None


def errors_after(waves, level, start, period):
    """Tap 8 errors against tap 0, rising edges after start."""
    ref = measure.edges(waves["time"], waves["tap0"], level)
    fb = measure.edges(waves["time"], waves["tap8"], level)
    return measure.phase_errors(ref[ref > start], fb[fb > start], period)


def window_flags(time, low, high, level, start, stop):
    """Whether vctrl_low or vctrl_high is above level anywhere in [start, stop]."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no monitor sample inside {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return bool(np.any(np.asarray(low)[inside] > level)), bool(np.any(np.asarray(high)[inside] > level))


def judge_lock(times, errors, flags, start, limit=STATIC_LIMIT, band=LOCK_BAND, count=FINAL_CYCLES):
    """Lock time after start and the static error, or None and the reason.

    A settled error (within band of the mean of the last count errors, for at
    least count errors) counts as lock only with that mean inside limit and
    both monitor flags low over the settled stretch. flags(first) gives the
    (low, high) state from time first to the end."""
    static = measure.static_error(errors, count)
    try:
        settle = measure.settling_time(times, errors, band, count, start=start)
    except ValueError as error:
        return None, static, f"no lock: {error}"
    if static > limit:
        return None, static, (f"no lock: settled {settle * 1e9:.1f} ns after arming with a static error "
                              f"of {static * 1e12:.1f} ps, over the {limit * 1e12:.0f} ps limit")
    low, high = flags(start + settle)
    if low or high:
        side = "vctrl_low" if low else "vctrl_high"
        return None, static, (f"no lock: settled {settle * 1e9:.1f} ns after arming with {side} "
                              f"asserted, vctrl is outside the monitor's window")
    return settle, static, None


def step_response(times, errors, start, final):
    """Errors after start, less final, the error the loop held before the step."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    after = errors[times > start] - float(final)
    if after.size < 2:
        raise ValueError(f"{after.size} errors after the step, at least 2 are needed")
    return after


def step_settled(response, count=SETTLED_CYCLES):
    """Whether the response has stayed under 10 % of its first error for count errors."""
    response = np.asarray(response, dtype=float)
    if response.size <= count:
        return False
    return bool(np.all(np.abs(response[-count:]) < 0.1 * abs(response[0])))


def overshoot(response):
    """Largest excursion past zero, against the first error's sign, as a share
    of the first error's magnitude (0 when the response never crosses)."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)) or response[0] == 0:
        raise ValueError("the response needs at least two finite errors and a first error that is not zero")
    beyond = -np.sign(response[0]) * response
    return float(max(0.0, beyond.max()) / abs(response[0]))


def time_to_tenth(response, period):
    """Time from the first error of a response until its magnitude stays under
    10 % of that first error, linear between cycles."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the response needs at least two finite errors")
    bound = 0.1 * abs(response[0])
    if bound == 0:
        raise ValueError("the response starts at zero")
    size = np.abs(response)
    last = np.flatnonzero(size > bound)[-1]
    if last == size.size - 1:
        raise ValueError("the response is still above 10 % of its first error at the end")
    share = (size[last] - bound) / (size[last] - size[last + 1])
    return (last + share) * period


def model_step(point, band, vctrl, step):
    """The same step through the loop model fitted at this corner from block runs."""
    # benches/model.py shares the package's name, so the project root goes first
    if str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    from model import fit as model_fit
    from model import loop as model_loop

    params = model_fit.near_lock(point, band, vctrl)
    errors = model_loop.phase_step(params, point.fref * 1e6, band, vctrl, step, MODEL_CYCLES, kind="period")
    response = errors - np.mean(errors[-MODEL_TAIL:])
    return time_to_tenth(response, point.period - step), params


# ------------------------------------------------------------------------------
# Closed loop run
# ------------------------------------------------------------------------------

def settle(session, point):
    """Run from power-up, checked every CHUNK_CYCLES, until the tap 8 error has
    settled for FINAL_CYCLES or the lock limit is reached. Returns the record,
    the errors and the lock result."""
    period = point.period
    level = point.vdd / 2
    settle_cap = ARM + LOCK_LIMIT + FINAL_CYCLES * period
    now = ARM + (FINAL_CYCLES + 15) * period
    waves = session.run_to(now, first=True)
    try:
        moved = {name: drift(waves["time"], waves[name], ARM) for name in ("reference", "vbn", "vbp")}
        fault = bias_fault(waves["time"], waves["reference"], point.vdd, ARM)
    except ValueError as error:
        session.close(check=False)
        raise SystemExit(f"start-up check: {error}") from None
    print("bias drift over the 2 ns before arming: " +
          ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in moved.items()), file=sys.stderr)
    if fault:
        session.close(check=False)
        raise SystemExit(f"start-up check: {fault}, so the core has not reached its operating point")

    while True:
        times, errors = errors_after(waves, level, ARM, period)
        lock, static, reason = judge_lock(times, errors, flag_reader(waves, level), ARM)
        if lock is not None or now >= settle_cap:
            return waves, errors, (lock, static, reason)
        now = min(now + CHUNK_CYCLES * period, settle_cap)
        waves = session.run_to(now)


def flag_reader(waves, level):
    """Window flags of a record from a given time to its end."""
    end = waves["time"][-1]
    return lambda first: window_flags(waves["time"], waves["low"], waves["high"], level, first, end)


def closed_loop(point, band, vstart, monitor):
    """Run dll_core from power-up until it has settled for FINAL_CYCLES, then step
    the reference period and run on until the error has stayed under 10 % of
    the step for SETTLED_CYCLES (at most STEP_CYCLES). Returns the record, the
    time of the first stepped pair, the step, the new period, the lock result
    and the mean error before the step. Without lock the run ends there."""
    period = point.period
    level = point.vdd / 2
    settle_cap = ARM + LOCK_LIMIT + FINAL_CYCLES * period
    stop_cap = settle_cap + (STEP_CYCLES + SETTLED_CYCLES + 2) * period
    session = Session(point, "loop", loop_deck(point, band, vstart, stop_cap), PROBES, SIGNALS)

    waves, errors, (lock, static, reason) = settle(session, point)
    if lock is None:
        session.close()
        return waves, waves["time"][-1], 0.0, period, (lock, static, reason), None

    # The new period starts after a falling edge of the reference, which
    # launches tap 0, so every pair from the next one on starts late by the
    # step. The source is altered in the middle of a high phase.
    step = STEP_SHARE * period
    recent = waves["time"] > waves["time"][-1] - FINAL_CYCLES * period
    if float(np.mean(waves["vctrl"][recent])) < 0.5 * sum(monitor):
        step = -step   # a longer period lowers vctrl, so the step moves vctrl toward the middle
    delay = period / 2
    cycle = int(np.ceil((waves["time"][-1] - delay) / period))
    at = delay + cycle * period + period / 4
    session.run_to(at)
    shorter = period - step
    moved = delay + (cycle + 0.5) * step
    values = " ".join(f"{value:.6g}" for value in reference(point, moved, shorter))
    session.command(f"alter @vref[pulse] = [ {values} ]")
    first = at + period / 4 + 0.75 * shorter
    held = float(np.mean(errors[-FINAL_CYCLES:]))
    now = at + (SETTLED_CYCLES + 2) * shorter
    while True:
        waves = session.run_to(now)
        times, errors = errors_after(waves, level, ARM, period)
        if step_settled(step_response(times, errors, first, held)) or now > at + STEP_CYCLES * shorter:
            break
        now += SETTLED_CYCLES * shorter
    session.close()
    return waves, first, step, shorter, (lock, static, reason), held


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, point, times, errors, waves, step_at):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    upper.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axvline(step_at * 1e9, color="grey", linewidth=0.8)
    upper.set_ylabel("tap 8 error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot(waves["time"] * 1e9, waves["vctrl"])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    upper.set_title(f"loop bench, dll_core schematic, {point.corner}, {point.fref:.0f} MHz, "
                    f"period step at the grey line", fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop" / "run"))
    parser.add_argument("--band", type=int, choices=range(BANDS), help="force a band (design runs)")
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    started = time.time()

    # band and operating points from line runs
    thresholds = line.thresholds(point)
    monitor = (thresholds["vlow"], thresholds["vhigh"])
    band, presets, vpreset = search(point)
    if options.band is not None and "SIGNOFF_DIR" not in os.environ:
        band = options.band
    preset_delay = presets[band] if band < len(presets) else line_delay(point, band)[0]
    vstart = start_voltage(point, band, preset_delay, vpreset)

    # closed loop
    waves, step_at, step, period, (lock, static, reason), held = closed_loop(point, band, vstart, monitor)
    level = point.vdd / 2
    times, errors = errors_after(waves, level, ARM, point.period)
    settled = step_at - ARM if lock is None else None
    window = (step_at - FINAL_CYCLES * point.period, step_at) if lock is not None else \
        (waves["time"][-1] - FINAL_CYCLES * point.period, waves["time"][-1])
    power = measure.average_power(waves["time"], waves["supply"], point.vdd, *window, delivering_sign=-1)
    for name in ("cmd", "wrs"):
        if len(measure.edges(waves["time"], waves[name], level)) < FINAL_CYCLES:
            raise SystemExit(f"output {name} is not toggling")
    start_error = errors[0] / point.period
    if abs(start_error) < MIN_START_ERROR:
        print(f"the first error after arming is {start_error:.1%} of the period, under {MIN_START_ERROR:.0%}",
              file=sys.stderr)

    # step, transistors against the model
    inside = (waves["time"] > window[0]) & (waves["time"] < window[1])
    vsettled = float(np.mean(waves["vctrl"][inside]))
    if lock is not None:
        response = step_response(times, errors, step_at, held)
        transistor_t10 = time_to_tenth(response, period)
        passed = overshoot(response)
        print("step response (ps): " + " ".join(f"{value * 1e12:.1f}" for value in response), file=sys.stderr)
        model_t10, _ = model_step(point, band, vsettled, step)
        model_error = 100 * abs(transistor_t10 - model_t10) / model_t10
        print(f"step of {step * 1e12:.1f} ps: transistors {transistor_t10 * 1e9:.2f} ns, "
              f"model {model_t10 * 1e9:.2f} ns to 10 %", file=sys.stderr)
    else:
        print(reason, file=sys.stderr)
        passed = None
        model_error = 100.0
        print("no step response without lock, model_error_pct is printed as 100", file=sys.stderr)

    print(f"band = {band}")
    print(f"vpreset_v = {vpreset:.4f}")
    print(f"vstart_v = {vstart:.4f}")
    print(f"vlock_v = {vsettled:.4f}")
    print(f"start_error_pct = {start_error * 100:.2f}")
    print(f"lock_ns = {(lock if lock is not None else settled) * 1e9:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    if passed is not None:
        print(f"step_overshoot_pct = {passed * 100:.2f}")
    print(f"cpu_s = {point.cpu:.1f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    if options.plot and "SIGNOFF_DIR" not in os.environ:
        plot(options.plot, point, times, errors, waves, step_at)


if __name__ == "__main__":
    main()
