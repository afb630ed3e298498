#!/usr/bin/env python3
# ==============================================================================
# loop.py : closed DLL loop on transistors from a preset error
# ==============================================================================
"""Band search from line runs at vpreset, then dll_core from a preset phase error.

Under signoff the corner comes from SIGNOFF_* and the figures go to stdout as
"name = value". Standalone, --corner and --fref choose the point and --plot
writes the lock transient.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point, band_code, figure, levels  # noqa: E402

BANDS = 8
START_ERROR = (0.12, 0.30)  # preset phase error aimed at, share of T
MIN_START_ERROR = 0.10
MAX_PRESET_STEPS = 8
LOCK_BAND = 5e-12       # lock: within 5 ps of the final error
FINAL_CYCLES = 50       # static error over the last 50 cycles
TAIL = 100e-9           # run on for 100 ns past settling
SETTLE_ALLOWANCE = 160e-9

# The dll_core operating point does not converge, so its run starts with uic:
# bias nodes held at their own operating point for the first 3 ns, everything
# else from zero. The detector is armed once the logic has settled, and lock
# is timed from there.
PRECHARGE = 3e-9
ARM = 10e-9

# The kit's cap_cmim has a series resistor, so its inner plate node is preset too.
CAP_PLATE = "xdut.xcap.xcloop.1"
LINE_CYCLES = 8
TSTEP = "20p"            # also the largest step; edges get smaller steps by truncation error

# Positions of the two outputs while the loop runs: command clock at 16, strobe at 40.
CMD_CODE = {"even": 0b0001, "odd": 0b0010, "leg": 0x00}
WRS_CODE = {"even": 0b0100, "odd": 0b0100, "leg": 0xFF}


def stimulus(point):
    """Supplies, reference and housekeeping clock, through real source impedances."""
    period = point.period
    edge = 60e-12
    return "\n".join([
        f"Vdd    vdd    0      {point.vdd}",
        f"Vlogic logic  0      {point.vdd}",
        f"Vref   refsrc 0      pulse(0 {point.vdd} 0 {edge} {edge} {period / 2 - edge} {period})",
        "Rref   refsrc ref_in 50",
        f"Vhk    hksrc  0      pulse(0 {point.vdd} 3n 200p 200p 19.8n 40n)",
        "Rhk    hksrc  hk_clk 100",
    ])


# ------------------------------------------------------------------------------
# Line runs
# ------------------------------------------------------------------------------

def line_delay(point, band, vctrl=None):
    """tap0 to tap8 rising delay of the line alone, at vpreset through the preset
    switch, or at a given vctrl from a source."""
    control = (f"Vset   vctrl  0      {vctrl}" if vctrl is not None else
               "Xpre   vctrl  vpreset logic vdd 0 preset_switch")
    band_pins = " ".join(f"band{bit}" for bit in range(6, -1, -1))
    trims = " ".join(f"trim{k}_{bit}" for k in range(1, 9) for bit in range(3, -1, -1))
    deck = [
        f"* line at band {band}",
        point.includes(),
        stimulus(point),
        *levels("band", 7, band_code(band)),
        *[line for k in range(1, 9) for line in levels(f"trim{k}_", 4, 0b1000)],
        f"Xref   ref_in tap0 vbn vbp {band_pins} vdd 0 ref_buffer",
        f"Xline  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {band_pins} {trims} vdd 0 delay_line",
        "Xbias  vctrl vbn vbp logic vdd 0 line_bias",
        "Xmirr  logic ibias_cp ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
        "Rcp    ibias_cp  0 20k",
        "Ramp   ibias_amp 0 40k",
        control,
        "Xcap   vctrl  0      loop_filter",
        "Cload0 tap0   0      20f",
        "Cload8 tap8   0      20f",
        f".tran 10p {(LINE_CYCLES + 0.5) * point.period}",
        ".control",
        "run",
        f"meas tran delay trig v(tap0) val={point.vdd / 2} rise={LINE_CYCLES - 2} targ v(tap8) val={point.vdd / 2} rise={LINE_CYCLES - 2}",
        "meas tran preset find v(vctrl) at=1n",
        ".endc",
        ".end",
    ]
    log = point.ngspice(f"line_band{band}" + ("" if vctrl is None else f"_{vctrl:.3f}"), "\n".join(deck) + "\n")
    return figure(log, "delay"), figure(log, "preset")


def search(point):
    """First band, stepping up from the shortest delay, whose delay at vpreset reaches T."""
    for band in range(BANDS):
        delay, vpreset = line_delay(point, band)
        print(f"band {band}: {delay * 1e12:.0f} ps at vpreset {vpreset:.3f} V", file=sys.stderr)
        if delay >= point.period:
            break
    else:
        raise SystemExit(f"no band reaches one period at vpreset ({point.period * 1e12:.0f} ps)")

    # The closed loop can only settle if the kept band also reaches T at the top of vctrl.
    shortest, _ = line_delay(point, band, point.vdd - 0.3)
    if shortest > point.period:
        raise SystemExit(f"band {band} is {shortest * 1e12:.0f} ps at vctrl = vdd - 0.3 V,"
                         f" longer than one period ({point.period * 1e12:.0f} ps)")
    return band, delay, vpreset


def preset_voltage(point, band, delay, vpreset):
    """vctrl for a line delay START_ERROR above one period, from vpreset in 50 mV steps."""
    vctrl = vpreset
    for _ in range(MAX_PRESET_STEPS):
        if START_ERROR[0] * point.period <= delay - point.period <= START_ERROR[1] * point.period:
            return vctrl, delay
        vctrl += 0.05 if delay > point.period * (1 + START_ERROR[1]) else -0.05
        if not 0.25 <= vctrl <= point.vdd - 0.25:
            break
        delay, _ = line_delay(point, band, vctrl)
    raise SystemExit(f"no vctrl in band {band} gives a line delay of {1 + START_ERROR[0]:.2f}"
                     f" to {1 + START_ERROR[1]:.2f} periods")


# ------------------------------------------------------------------------------
# Bias operating point
# ------------------------------------------------------------------------------

def bias_point(point, vstart):
    """DC voltages of the bias mirror, the pump and the line bias with vctrl at
    vstart, named as inside dll_core. Started from zero, the pump's input node
    took about 150 ns to settle, so the loop run starts these nodes here."""
    deck = [
        "* bias operating point",
        point.includes(),
        f"Vdd    vdd    0      {point.vdd}",
        f"Vset   vctrl  0      {vstart}",
        ".subckt bias_part vctrl vdd vss",
        "Xmirr  vdd ibias_cp ibias_amp vpreset vlow vhigh vdd vss bias_mirror",
        "Xpump  vss vdd vss vdd ibias_cp ibias_amp vctrl vss vdd vss charge_pump",
        "Xbias  vctrl vbn vbp vdd vdd vss line_bias",
        ".ends bias_part",
        "Xdut   vctrl  vdd    0 bias_part",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    log = point.ngspice("bias", "\n".join(deck) + "\n")
    nodes = {}
    for name, value in re.findall(r"^(xdut\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        if name.count(".") <= 3 and "#" not in name and not name.endswith(".dt"):
            nodes[name] = float(value)
    if not any(name.startswith("xdut.xmirr.") for name in nodes) or "xdut.ibias_cp" not in nodes:
        raise SystemExit("the bias operating point has no bias mirror nodes")
    return nodes


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def precharge(bias):
    """Hold each bias node at its operating point until PRECHARGE, then let go.

    Under uic, .ic did not hold the pump's input node, which is loaded only by
    gates; it started near 0.1 V. The switches are part of the testbench only."""
    lines = [".model release sw(vt=0.5 vh=0.1 ron=10 roff=1e12)",
             f"Vhold  hold_on 0      pwl(0 1 {PRECHARGE} 1 {PRECHARGE + 100e-12} 0)"]
    for index, (name, value) in enumerate(sorted(bias.items())):
        lines += [f"Vpre{index} pre{index} 0 {value:.6g}", f"Spre{index} {name} pre{index} hold_on 0 release"]
    return lines


def loop_deck(point, band, vstart, stop, bias):
    pins = ["ref_in hk_clk logic 0 pd_enable 0 0 0",
            "det_select2 det_select1 det_select0",
            " ".join(f"band{bit}" for bit in range(6, -1, -1)),
            " ".join(f"trim{k}_{bit}" for k in range(1, 9) for bit in range(3, -1, -1))]
    controls = levels("det_select", 3, 0) + levels("band", 7, band_code(band))
    controls += [line for k in range(1, 9) for line in levels(f"trim{k}_", 4, 0b1000)]
    for prefix, code in (("cmd_", CMD_CODE), ("wrs_", WRS_CODE)):
        pins.append(" ".join(f"{prefix}{field}{bit}" for field, width in (("even", 4), ("odd", 4), ("leg", 8))
                             for bit in range(width - 1, -1, -1)) + f" {prefix}enable")
        controls += levels(prefix + "even", 4, code["even"]) + levels(prefix + "odd", 4, code["odd"])
        controls += levels(prefix + "leg", 8, code["leg"]) + [f"R{prefix}enable {prefix}enable logic 1k"]
    pins += ["cmd_clk wr_strobe", " ".join(f"sample{k}" for k in range(8, 0, -1)),
             "det ref_div vctrl_low vctrl_high", "vdd 0"]
    deck = [
        f"* dll_core closed loop, band {band}",
        point.includes(),
        stimulus(point),
        f"Vpd    pdsrc  0      pulse(0 {point.vdd} {ARM} 100p 100p 1 2)",
        "Rpd    pdsrc  pd_enable 1k",
        *controls,
        "Xdut   " + "\n+      ".join(pins) + " dll_core",
        "Ccmd   cmd_clk   0    150f",
        "Cwrs   wr_strobe 0    150f",
        f".ic v(xdut.vctrl)={vstart} v({CAP_PLATE})={vstart}",
        *precharge(bias),
        f".tran {TSTEP} {stop} uic",
        ".control",
        "run",
        "wrdata loop.txt v(xdut.tap0) v(xdut.tap8) v(xdut.vctrl) i(vdd) v(cmd_clk) v(wr_strobe)",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def analyse(point, stop):
    waves = measure.read_wrdata(point.folder / "loop.txt", ["tap0", "tap8", "vctrl", "supply", "cmd", "wrs"])
    level = point.vdd / 2
    ref = measure.edges(waves["time"], waves["tap0"], level)
    fb = measure.edges(waves["time"], waves["tap8"], level)
    times, errors = measure.phase_errors(ref[ref > ARM], fb[fb > ARM], point.period)
    lock = measure.settling_time(times, errors, LOCK_BAND, FINAL_CYCLES, start=ARM)
    if ARM + lock + max(TAIL, FINAL_CYCLES * point.period) > stop * (1 + 1e-9):
        raise SystemExit(f"run too short: settled at {lock * 1e9:.1f} ns of {stop * 1e9:.0f} ns")
    if abs(errors[0]) < MIN_START_ERROR * point.period:
        raise SystemExit(f"the first error after arming is {errors[0] * 1e12:.0f} ps, under"
                         f" {MIN_START_ERROR:.0%} of the period")
    static = measure.static_error(errors, FINAL_CYCLES)
    end = waves["time"][-1]
    window = (end - FINAL_CYCLES * point.period, end)
    power = measure.average_power(waves["time"], waves["supply"], point.vdd, *window, delivering_sign=-1)
    for name in ("cmd", "wrs"):
        if len(measure.edges(waves["time"], waves[name], level)) < FINAL_CYCLES:
            raise SystemExit(f"output {name} is not toggling")
    return waves, times, errors, lock, static, power


def plot(path, point, times, errors, waves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    upper.set_ylabel("tap 8 error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot(waves["time"] * 1e9, waves["vctrl"])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    upper.set_title(f"Lock transient, schematic, {point.corner}, {point.fref:.0f} MHz", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop"))
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    started = time.time()

    band, delay, vpreset = search(point)
    vstart, _ = preset_voltage(point, band, delay, vpreset)
    stop = ARM + SETTLE_ALLOWANCE + max(TAIL, FINAL_CYCLES * point.period)
    bias = bias_point(point, vstart)
    point.ngspice("loop", loop_deck(point, band, vstart, stop, bias))
    waves, times, errors, lock, static, power = analyse(point, stop)

    print(f"band = {band}")
    print(f"vpreset_v = {vpreset:.4f}")
    print(f"vstart_v = {vstart:.4f}")
    print(f"start_error_pct = {errors[0] / point.period * 100:.2f}")
    print(f"lock_ns = {lock * 1e9:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {point.cpu:.1f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    if options.plot and "SIGNOFF_DIR" not in os.environ:
        plot(options.plot, point, times, errors, waves)


if __name__ == "__main__":
    main()
