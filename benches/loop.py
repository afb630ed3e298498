#!/usr/bin/env python3
# ==============================================================================
# loop.py : closed DLL loop on transistors from the sequencer's arm
# ==============================================================================
"""dll_core on transistors, closed, from the sequencer's arm.

The block runs at the corner fit the loop model (model.fit, reduced as in the
model bench, with its detector runs and benches/pairing.py at the bench's
frequency), and the RTL on Icarus closed around the fitted plant gives the
band and preset code at which the sequencer arms in a cold start
(benches/model_rtl.py arm_point). dll_core then runs on transistors in that
band and code as the sequencer leaves it: preset high through the bias
start-up, with vctrl and the loop capacitor's inner plate at the code's
measured preset level, preset released on an hk_clk edge with pd_enable high
and cp_hold low on the same edge. Once locked, the reference period is stepped.

Under signoff the corner comes from SIGNOFF_* and the figures go to stdout as
"name = value". Standalone, --corner and --fref choose the point and --plot
writes the lock transient.

band, preset_code
    Where the RTL around the plant armed the detector.
start_delay_t
    Line delay of the first pair the detector compared after arming, in
    periods: the tap 8 rising edge that started the first down pulse, back to
    the tap 0 edge that launched it, on the transistor waveforms.
pairing_low_t, pairing_high_t
    Ends of the detector's first-pair range at the corner and frequency, in
    periods, from benches/pairing.py inside the fit.
lock_ns
    Time from arming to the first error after which every error stays within
    5 ps of the final one. It counts only when that final error is inside the
    static error limit and vctrl_low and vctrl_high stay low from then on.
    Otherwise the run's length from arming is printed, with the reason on
    stderr. When the RTL never arms, the cold start's allowance is printed.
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
cpu_s
    CPU seconds of every ngspice run of the point, the fit's and the
    first-pair runs' among them, and of the Icarus run.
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

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import FAILURE, Point, band_code, levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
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

# Arm sequence as the sequencer runs it: bias_enable and preset high
# together, preset released on an hk_clk rising edge with pd_enable high and
# cp_hold low on the same edge. The run starts from zero (uic) with vctrl and the
# capacitor's inner plate at the code's measured preset level. A DC solution
# of the whole core failed with KLU and took 119 CPU-s without.
HK_PERIOD = 40e-9
LOGIC_DELAY = 200e-12     # the logic's outputs change after the hk_clk edge
LOGIC_EDGE = 100e-12
# The mirror's PMOS gate, started from zero, moved 4.1 mV in the 2 ns before
# 10.2 ns and 0.03 mV before 20 ns at typical (600 MHz). The fit's bias
# settling is 42 ns at slow against 33 ns at typical.
RELEASE = 20e-9           # hk_clk edge at which preset falls
ARM = RELEASE + LOGIC_DELAY

# The sequencer holds preset for ten hk_clk cycles and more before it
# releases it, which the run cannot afford (about 4 CPU-s a ns). Under uic
# every gate starts with no charge (the PSP models' internal gate nodes take
# no .ic), so the start-up drew 32 mV out of vctrl within 5 ns (typical, code
# 2); with the fit's 53 ns time constant of the preset switch and ladder, an
# estimated 95 ns more would bring it back within 5 mV. A switch from a
# source at the code's measured level therefore also holds vctrl until
# HOLD_END, standing in for the preset's long hold, and opens before preset
# falls, so that the release itself is the preset switch's alone.
HOLD_OHMS = 100
HOLD_END = RELEASE - 1e-9
# vctrl at release must lie this close to the code's level, or the run has
# not started where the sequencer leaves it
START_TOLERANCE = 5e-3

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
# Written once after the first stretch, for the first pair, so that the
# record rewritten from the start at every stretch keeps to what lock needs.
START_SIGNALS = ["tap0", "tap2", "tap4", "tap6", "tap8", "vctrl", "up", "upb", "dn", "dnb", "enable"]
START_PROBES = ("v(xdut.tap0) v(xdut.tap2) v(xdut.tap4) v(xdut.tap6) v(xdut.tap8) v(xdut.vctrl) "
                "v(xdut.up) v(xdut.upb) v(xdut.dn) v(xdut.dnb) v(pd_enable)")

# First pair: a detector pulse starts within this share of T after its edge
PAIR_LATENCY = 0.25

# Start-up check: when the detector arms, the bias mirror's PMOS diode must
# conduct and its gate must have nearly stopped moving, or the run has not
# started from an operating point. At the slow corner the gate still moved
# 2.4 mV in the last 2 ns, 1.6 mV from its final value.
BIAS_SPAN = 2e-9
BIAS_DRIFT = 5e-3
BIAS_HEADROOM = 0.3


# ------------------------------------------------------------------------------
# Arm point
# ------------------------------------------------------------------------------

def model_modules():
    """model.fit and benches/model_rtl.py. benches/model.py shares the
    package's name, so the project root goes first on the path."""
    if str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    import model_rtl
    from model import fit as model_fit
    return model_fit, model_rtl


def children_cpu():
    now = os.times()
    return now.children_user + now.children_system


def arm_point(point):
    """Block runs and model fit at the point, and where the RTL around the
    fitted plant arms the detector in a cold start. Returns the fitted set and
    the arm of model_rtl.arm_point (band and preset_code None when it never
    arms). Every ngspice run of the fit, the first-pair runs among them, and
    the Icarus run count into point.cpu."""
    model_fit, model_rtl = model_modules()
    before, counted = children_cpu(), point.cpu
    params = model_fit.fit(point, f"benches/loop.py at {point.corner}, block runs at {point.fref:.0f} MHz",
                           full=False)
    print(model_fit.summary(params), file=sys.stderr)
    try:
        arm = model_rtl.arm_point(params, point.fref * 1e6, point.folder / "arm")
    except RuntimeError as error:
        raise SystemExit(f"arm point: {error}") from None
    point.cpu = counted + children_cpu() - before
    print(f"fit and arm: {point.cpu:.1f} s CPU, {point.cache_note()}", file=sys.stderr)
    missing = [key for key in ("band", "preset_code", "start_delay_t", "locked") if key not in arm]
    if missing:
        raise SystemExit(f"arm point: the RTL run returned no {', '.join(missing)}")
    for key, count in (("band", 8), ("preset_code", len(params.preset_v))):
        if arm[key] is not None and arm[key] not in range(count):
            raise SystemExit(f"arm point: {key} {arm[key]!r} is not one of 0 to {count - 1}")
    return params, arm


# ------------------------------------------------------------------------------
# Closed loop deck
# ------------------------------------------------------------------------------

def reference(point, delay, period):
    """Pulse parameters of the reference source."""
    return [0, point.vdd, delay, EDGE, EDGE, period / 2 - EDGE, period]


def ramp(before, after, at):
    """PWL of a logic output that moves from before to after at `at`."""
    return f"pwl(0 {before:.6g} {at:.6e} {before:.6g} {at + LOGIC_EDGE:.6e} {after:.6g})"


def loop_deck(point, band, code, vstart, stop):
    """dll_core with the sequencer's arm at band and preset code: vctrl and the
    capacitor's plate at vstart and held there through HOLD_OHMS until
    HOLD_END, preset high until RELEASE and the detector armed at ARM."""
    vdd = point.vdd
    pins = ["vdd 0", "ref_in hk_clk bias_enable preset preset_code2 preset_code1 preset_code0",
            "pd_enable cp_hold det_enable div_rst", "det_select2 det_select1 det_select0",
            " ".join(f"band{bit}" for bit in range(6, -1, -1)),
            " ".join(f"trim{k}_{bit}" for k in range(1, 9) for bit in range(3, -1, -1))]
    controls = levels("preset_code", 3, code) + levels("det_select", 3, 0) + levels("band", 7, band_code(band))
    controls += [line_ for k in range(1, 9) for line_ in levels(f"trim{k}_", 4, 0b1000)]
    controls += [f"R{name} {name} 0 1k" for name in ("det_enable", "div_rst")]
    for prefix, position in (("cmd_", CMD_CODE), ("wrs_", WRS_CODE)):
        pins.append(" ".join(f"{prefix}{field}{bit}" for field, width in (("even", 4), ("odd", 4), ("leg", 8))
                             for bit in range(width - 1, -1, -1)) + f" {prefix}enable")
        controls += levels(prefix + "even", 4, position["even"]) + levels(prefix + "odd", 4, position["odd"])
        controls += levels(prefix + "leg", 8, position["leg"])
        controls += [f"R{prefix}enable {prefix}enable logic 1k", f"R{prefix}req {prefix}req 0 1k"]
    pins += ["cmd_req wrs_req", "cmd_clk wr_strobe", "cmd_ack wrs_ack",
             " ".join(f"sample{k}" for k in range(8, 0, -1)), "det ref_div vctrl_low vctrl_high"]
    pulse = " ".join(f"{value:.6g}" for value in reference(point, point.period / 2, point.period))
    # KLU runs this deck about a fifth faster than the default solver; it runs no .noise
    deck = [
        f"* dll_core closed loop, band {band}, preset code {code}",
        point.includes(),
        f"Vdd    vdd    0      {vdd}",
        f"Vlogic logic  0      {vdd}",
        f"Vref   refsrc 0      pulse({pulse})",
        "Rref   refsrc ref_in 50",
        f"Vhk    hksrc  0      pulse(0 {vdd} {RELEASE:.6e} 200p 200p {HK_PERIOD / 2 - 200e-12:.6e} {HK_PERIOD:.6e})",
        "Rhk    hksrc  hk_clk 100",
        f"Vbe    besrc  0      {vdd}",
        "Rbe    besrc  bias_enable 1k",
        f"Vpre   presrc 0      {ramp(vdd, 0, RELEASE + LOGIC_DELAY)}",
        "Rpre   presrc preset 1k",
        f"Vpd    pdsrc  0      {ramp(0, vdd, ARM)}",
        "Rpd    pdsrc  pd_enable 1k",
        f"Vcph   cphsrc 0      {ramp(vdd, 0, ARM)}",
        "Rcp_hold cphsrc cp_hold 1k",
        f"Vhold  holdsrc 0     {vstart:.6f}",
        f"Vholdc holdctl 0     {ramp(vdd, 0, HOLD_END)}",
        "Shold  holdsrc xdut.vctrl holdctl 0 held",
        f".model held sw vt={vdd / 2:.4g} vh=0.1 ron={HOLD_OHMS} roff=1e12",
        *controls,
        "Xdut   " + "\n+      ".join(pins) + " dll_core",
        "Ccmd   cmd_clk   0    150f",
        "Cwrs   wr_strobe 0    150f",
        "Cack1  cmd_ack   0    2f",
        "Cack2  wrs_ack   0    2f",
        f".ic v(xdut.vctrl)={vstart:.6f} v({CAP_PLATE})={vstart:.6f}",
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
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if first else "resume")
        waves = self.record(self.name, self.probes, self.signals)
        if waves["time"][-1] < stop - 1e-12:
            self.close(check=False)
            raise SystemExit(f"{self.name} stopped at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        return waves

    def record(self, name, probes, signals):
        """Write probes from the start of the run to name.txt and read them back."""
        self.command(f"wrdata {name}.txt {probes}")
        try:
            return measure.read_wrdata(self.point.folder / f"{name}.txt", signals)
        except ValueError as error:
            self.close(check=False)
            raise SystemExit(str(error)) from None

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
    model_fit, _ = model_modules()
    from model import loop as model_loop

    params = model_fit.near_lock(point, band, vctrl)
    errors = model_loop.phase_step(params, point.fref * 1e6, band, vctrl, step, MODEL_CYCLES, kind="period")
    response = errors - np.mean(errors[-MODEL_TAIL:])
    return time_to_tenth(response, point.period - step), params


# ------------------------------------------------------------------------------
# First pair after arming
# ------------------------------------------------------------------------------

def latest_before(edges, time, period, label):
    """The latest edge at or before time, which must lie within a period of it."""
    index = int(np.searchsorted(edges, time, side="right")) - 1
    if index < 0 or time - edges[index] > period:
        raise ValueError(f"no {label} rising edge within a period before {time * 1e9:.3f} ns")
    return float(edges[index])


def pulses(time, signal, complement, after):
    """Start and end of each pulse of a differential pump drive after a time:
    signal rising through its complement, and the next fall."""
    difference = np.asarray(signal, dtype=float) - np.asarray(complement, dtype=float)
    rises = measure.edges(time, difference, 0.0)
    falls = measure.edges(time, difference, 0.0, rising=False)
    found = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def first_pair(waves, level, period):
    """The first pair the detector compares after pd_enable rises.

    The first up and down pulses after the enable start at the pair's tap 0
    and tap 8 edges, the latest rising edge of each before its pulse. The tap 8
    edge is traced back through taps 6, 4 and 2 to the tap 0 edge that
    launched it, which holds while two stages take less than a period.
    Returns None when no up or no down pulse follows the enable, else a dict
    of the edge times ref, fb and launch, delay_t ((fb - launch) / T), offset
    (as in benches/pairing.py: 0 for tap0(n+1) against tap8(n), -1 for
    tap8(n+1), +1 for tap8(n-1)), latency (the later pulse's start after its
    edge, in periods), up_s and down_s (the two pulse widths) and vctrl_v
    (the move of vctrl across the pair)."""
    time = waves["time"]
    risen = measure.edges(time, waves["enable"], level)
    if risen.size == 0:
        raise ValueError("pd_enable never rises")
    enable = float(risen[0])
    ups = pulses(time, waves["up"], waves["upb"], enable)
    downs = pulses(time, waves["dn"], waves["dnb"], enable)
    if not ups or not downs:
        return None
    (up_start, up_end), (down_start, down_end) = ups[0], downs[0]
    taps = {name: measure.edges(time, waves[name], level) for name in ("tap0", "tap2", "tap4", "tap6", "tap8")}
    ref = latest_before(taps["tap0"], up_start, period, "tap 0")
    fb = latest_before(taps["tap8"], down_start, period, "tap 8")
    edge = fb
    for name, label in (("tap6", "tap 6"), ("tap4", "tap 4"), ("tap2", "tap 2"), ("tap0", "tap 0")):
        edge = latest_before(taps[name], edge, period, label)
    launch = edge
    cycles = (ref - launch) / period
    if abs(cycles - round(cycles)) > 0.25:
        raise ValueError(f"the pair's tap 0 edge lies {cycles:.2f} periods after the launching one, "
                         "off the tap 0 grid")
    before = min(up_start, down_start) - 0.05 * period
    after = max(up_end, down_end) + 0.05 * period
    if after > time[-1]:
        raise ValueError("the first pair runs past the end of the record")
    moved = float(np.interp(after, time, waves["vctrl"]) - np.interp(before, time, waves["vctrl"]))
    return {"enable": enable, "ref": ref, "fb": fb, "launch": launch, "delay_t": (fb - launch) / period,
            "offset": int(round(cycles)) - 1, "latency": max(up_start - ref, down_start - fb) / period,
            "up_s": up_end - up_start, "down_s": down_end - down_start, "vctrl_v": moved}


def describe_pair(pair, period):
    """The first pair in words, for the log."""
    if pair is None:
        return "the detector compared no pair after arming (no up or no down pulse)"
    names = {0: "tap0(n+1) against tap8(n), right", -1: "tap0(n) against the tap8(n) it launched",
             1: "tap0(n+2) against tap8(n)"}
    kind = names.get(pair["offset"], f"{pair['offset']:+d} periods off the right pair")
    toward = "up (vctrl rises, the line shortens)" if pair["up_s"] > pair["down_s"] else \
        "down (vctrl falls, the line lengthens)"
    text = (f"first pair at {pair['ref'] * 1e9:.3f} ns: line delay {pair['delay_t']:.3f} T, {kind}; "
            f"up {pair['up_s'] * 1e12:.0f} ps, down {pair['down_s'] * 1e12:.0f} ps, pump {toward}, "
            f"vctrl moved {pair['vctrl_v'] * 1e3:+.2f} mV")
    if pair["latency"] > PAIR_LATENCY:
        text += f"; a pulse started {pair['latency']:.2f} T after its edge, from a partly armed latch"
    return text


# ------------------------------------------------------------------------------
# Closed loop run
# ------------------------------------------------------------------------------

def settle(session, point, vstart):
    """Run from power-up, checked every CHUNK_CYCLES, until the tap 8 error has
    settled for FINAL_CYCLES or the lock limit is reached. Returns the record,
    the errors, the lock result and the START_PROBES record of the first
    stretch. vctrl at release must lie within START_TOLERANCE of vstart and
    the bias must have settled at arming."""
    period = point.period
    level = point.vdd / 2
    settle_cap = ARM + LOCK_LIMIT + FINAL_CYCLES * period
    now = ARM + (FINAL_CYCLES + 15) * period
    waves = session.run_to(now, first=True)
    start = session.record("start", START_PROBES, START_SIGNALS)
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
    released = float(np.interp(RELEASE + LOGIC_DELAY, waves["time"], waves["vctrl"]))
    armed = float(np.interp(ARM, waves["time"], waves["vctrl"]))
    print(f"vctrl {released:.4f} V at release and {armed:.4f} V at arming, the code's level {vstart:.4f} V",
          file=sys.stderr)
    if abs(released - vstart) > START_TOLERANCE:
        session.close(check=False)
        raise SystemExit(f"start-up check: vctrl at release lies {(released - vstart) * 1e3:+.1f} mV from the "
                         f"code's level, more than {START_TOLERANCE * 1e3:.0f} mV")

    while True:
        times, errors = errors_after(waves, level, ARM, period)
        lock, static, reason = judge_lock(times, errors, flag_reader(waves, level), ARM)
        if lock is not None or now >= settle_cap:
            return waves, errors, (lock, static, reason), start
        now = min(now + CHUNK_CYCLES * period, settle_cap)
        waves = session.run_to(now)


def flag_reader(waves, level):
    """Window flags of a record from a given time to its end."""
    end = waves["time"][-1]
    return lambda first: window_flags(waves["time"], waves["low"], waves["high"], level, first, end)


def closed_loop(point, band, code, vstart, monitor):
    """Run dll_core from power-up until it has settled for FINAL_CYCLES, then step
    the reference period and run on until the error has stayed under 10 % of
    the step for SETTLED_CYCLES (at most STEP_CYCLES). Returns the record, the
    time of the first stepped pair, the step, the new period, the lock result,
    the mean error before the step and the record of the first stretch for
    the first pair. Without lock the run ends at the lock limit."""
    period = point.period
    level = point.vdd / 2
    settle_cap = ARM + LOCK_LIMIT + FINAL_CYCLES * period
    stop_cap = settle_cap + (STEP_CYCLES + SETTLED_CYCLES + 2) * period
    session = Session(point, "loop", loop_deck(point, band, code, vstart, stop_cap), PROBES, SIGNALS)

    waves, errors, (lock, static, reason), start = settle(session, point, vstart)
    if lock is None:
        session.close()
        return waves, waves["time"][-1], 0.0, period, (lock, static, reason), None, start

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
    return waves, first, step, shorter, (lock, static, reason), held, start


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
    upper.set_title(f"loop bench, dll_core with the stage extracted, {point.corner}, {point.fref:.0f} MHz, "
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
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    started = time.time()

    # model fit and the sequencer's arm
    params, arm = arm_point(point)
    shape = params.detector
    if abs(shape.pairing_fref_hz - point.fref * 1e6) > 1.0:
        raise SystemExit(f"the fit's first-pair runs are at {shape.pairing_fref_hz / 1e6:.1f} MHz, "
                         f"not {point.fref:.1f} MHz")
    if arm["band"] is None or arm["preset_code"] is None:
        _, model_rtl = model_modules()
        allowance = model_rtl.COLD_CYCLES * HK_PERIOD
        print(f"the RTL around the plant did not arm the detector within {model_rtl.COLD_CYCLES} hk_clk "
              f"cycles, so dll_core has no arm to start from; lock_ns is printed as that allowance",
              file=sys.stderr)
        print(f"pairing_low_t = {shape.pairing_low_t:.4f}")
        print(f"pairing_high_t = {shape.pairing_high_t:.4f}")
        print(f"lock_ns = {allowance * 1e9:.2f}")
        print("model_error_pct = 100.00")
        print(f"cpu_s = {point.cpu:.1f}")
        return
    band, code = arm["band"], arm["preset_code"]
    vstart = params.preset_v[code]
    model_start = "no pair" if arm["start_delay_t"] is None else f"its first pair at {arm['start_delay_t']:.3f} T"
    print(f"RTL arm: band {band}, preset code {code} at {vstart:.4f} V; in the model {model_start}, "
          f"{'locked' if arm['locked'] else 'no lock'}", file=sys.stderr)

    # closed loop
    monitor = (params.vlow_v, params.vhigh_v)
    waves, step_at, step, period, (lock, static, reason), held, start = \
        closed_loop(point, band, code, vstart, monitor)
    level = point.vdd / 2
    try:
        pair = first_pair(start, level, point.period)
    except ValueError as error:
        raise SystemExit(f"first pair: {error}") from None
    print(describe_pair(pair, point.period), file=sys.stderr)
    times, errors = errors_after(waves, level, ARM, point.period)
    settled = step_at - ARM if lock is None else None
    window = (step_at - FINAL_CYCLES * point.period, step_at) if lock is not None else \
        (waves["time"][-1] - FINAL_CYCLES * point.period, waves["time"][-1])
    power = measure.average_power(waves["time"], waves["supply"], point.vdd, *window, delivering_sign=-1)
    for name in ("cmd", "wrs"):
        if len(measure.edges(waves["time"], waves[name], level)) < FINAL_CYCLES:
            raise SystemExit(f"output {name} is not toggling")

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
    print(f"preset_code = {code}")
    print(f"vstart_v = {vstart:.4f}")
    print(f"vlock_v = {vsettled:.4f}")
    if pair is not None:
        print(f"start_delay_t = {pair['delay_t']:.4f}")
        print(f"start_pair_offset = {pair['offset']}")
    print(f"pairing_low_t = {shape.pairing_low_t:.4f}")
    print(f"pairing_high_t = {shape.pairing_high_t:.4f}")
    print(f"lock_ns = {(lock if lock is not None else settled) * 1e9:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    if passed is not None:
        print(f"step_overshoot_pct = {passed * 100:.2f}")
    print(f"cpu_s = {point.cpu:.1f}")
    print(f"wall time {time.time() - started:.0f} s, {point.cache_note()}", file=sys.stderr)
    if options.plot and "SIGNOFF_DIR" not in os.environ:
        plot(options.plot, point, times, errors, waves, step_at)


if __name__ == "__main__":
    main()
