#!/usr/bin/env python3
# ==============================================================================
# pfd_pump.py : detector and pump at zero input offset
# ==============================================================================
"""Phase detector and charge pump driven by two identical edges, with vctrl
held by a source at 0.3 V, vpreset and vdd - 0.3 V. The bias mirror sits at
preset code 3, the middle of its ladder, so vpreset is about 0.5 V at 1.2 V.
The pump's reference comes from a line_bias on the same vctrl, as in
dll_core. Per corner, frequency and mismatch sample it prints the pump
currents, the up and down widths and their overlap where each output crosses
its complement (where the pump's switch pair steers), the net charge into
vctrl per cycle and the phase error that charge is worth, then the worst
error of each corner.

    build/venv/bin/python benches/pfd_pump.py [--corner C ...] [--fref F ...] [--samples N]

A design run, outside CI. Sample 0 is the corner without mismatch, samples 1
to N draw the kit's mismatch models with seeds 1 to N, as signoff does.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

MAIN_CORNERS = ("typ_1p20V_25C", "slow_1p14V_125C", "fast_1p26V_m40C")
EDGE = 200e-12          # 0 to 100 %, about the tap edge of the line
SOURCE_OHMS = 100
SETTLE_CYCLES = 8       # net charge within 0.01 fC of its final value
COUNT_CYCLES = 4        # cycles the net charge is taken over
RANGE_MARGIN = 0.3      # pump output range, from each rail
PRESET_CODE = 3


# ------------------------------------------------------------------------------
# Corner header with mismatch
# ------------------------------------------------------------------------------

def mismatch_header(point, seed):
    """The corner's models with the kit's mismatch sections and a fixed seed, the
    way signoff draws one mismatch sample."""
    process, res, cap, vdd, temp = spice_env.CORNERS[point.corner]
    models = spice_env.kit_folder() / "models"
    lines = [
        f"* {point.corner}, mismatch seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{res}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{cap}_mismatch",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path = point.folder / f"corner_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common(point):
    """Supply, bias mirror, line bias and loop capacitor, with vctrl from a source."""
    code = [f"Rcode{bit} code{bit} {'vdd' if (PRESET_CODE >> bit) & 1 else '0'} 1k" for bit in (2, 1, 0)]
    return [
        point.includes(),
        f"Vdd    vdd    0      {point.vdd}",
        f"Ven    en_src 0      {point.vdd}",
        "Ren    en_src enable 1k",
        *code,
        "Xmirr  enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
        "Xbias  vctrl  vbn vbp enable vdd 0 line_bias",
        "Xcap   vctrl  0      loop_filter",
        "Vforce vctrl  0      0.6",
    ]


def currents_deck(point, vctrls):
    """Static up and down currents into vctrl at each vctrl, and vpreset."""
    vdd = point.vdd
    lines = ["* pump currents", *common(point)]
    for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd), ("hold", 0)):
        lines += [f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {name} 1k"]
    lines += [
        "Xpump  up upb dn dnb vbp ibias_amp vctrl hold vdd 0 charge_pump",
        ".control",
        "op",
        "echo \"vpreset = $&v(vpreset)\"",
    ]
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vforce dc={vctrl:.6f}",
                  f"alter vup dc={vdd}", "alter vupb dc=0", "op",
                  f"echo \"up_{index} = $&i(vforce)\"",
                  "alter vup dc=0", f"alter vupb dc={vdd}",
                  f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
                  f"echo \"down_{index} = $&i(vforce)\"",
                  "alter vdn dc=0", f"alter vdnb dc={vdd}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_deck(point, vctrl, stop):
    """Both detector inputs from one edge shape, one source each, and each
    loaded as its tap is in dll_core."""
    period, vdd = point.period, point.vdd
    high = period / 2 - EDGE
    lines = [
        f"* detector and pump at vctrl {vctrl:.3f} V",
        *common(point),
        f"Vref   ref_src 0     pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {high} {period})",
        f"Vfb    fb_src  0     pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {high} {period})",
        f"Rref   ref_src ref   {SOURCE_OHMS}",
        f"Rfb    fb_src  fb    {SOURCE_OHMS}",
        # enable rises in the middle of the first ref high, clear of the falling edge that releases the latches
        f"Vpd    pd_src  0     pwl(0 0 {0.75 * period} 0 {0.75 * period + 100e-12} {vdd})",
        "Rpd    pd_src  pd_enable 1k",
        "Vhold  hold    0     0",
        # ref carries stage 1 as tap 0 does in dll_core; fb's load is inside the detector
        f"Xstage ref stage_out vbn vbp 0 0 0 0 0 0 0 trim3 0 0 0 vdd 0 delay_stage",
        "Rtrim  trim3   vdd   1k",
        "Xpfd   ref fb pd_enable up upb dn dnb vbn vbp vdd 0 phase_detector",
        "Xpump  up upb dn dnb vbp ibias_amp vctrl hold vdd 0 charge_pump",
        f".tran 5p {stop}",
        ".control",
        f"alter vforce dc={vctrl:.6f}",
        "run",
        "wrdata pulses.txt v(up) v(upb) v(dn) v(dnb) i(vforce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def switch_spans(time, signal, complement, start, stop, count):
    """Start and end of each pulse of signal, where it crosses its complement:
    the span in which a current-steering switch pair sends its current to the
    output. Exactly count pulses must start inside [start, stop)."""
    difference = np.asarray(signal) - np.asarray(complement)
    rises = measure.edges(time, difference, 0.0)
    falls = measure.edges(time, difference, 0.0, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size != count:
        raise ValueError(f"{rises.size} pulses in {count} cycles")
    after = np.searchsorted(falls, rises)
    if np.any(after >= falls.size):
        raise ValueError("a pulse has no end")
    return rises, falls[after]


def pulse_figures(waves, period, start, cycles):
    """Mean up and down widths and their overlap at the switch crossings, and
    the net charge into vctrl per cycle, over `cycles` periods from `start`."""
    time = waves["time"]
    stop = start + cycles * period
    up_on, up_off = switch_spans(time, waves["up"], waves["upb"], start, stop, cycles)
    down_on, down_off = switch_spans(time, waves["dn"], waves["dnb"], start, stop, cycles)
    overlap = np.mean(np.minimum(up_off, down_off) - np.maximum(up_on, down_on))
    # i(vforce) is the current from vctrl into the source, so what the pump delivers
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(waves["current"][inside], time[inside]) / cycles
    return float(np.mean(up_off - up_on)), float(np.mean(down_off - down_on)), float(overlap), float(charge)


def equivalent_error(charge, up_current, down_current):
    """Tap 8 error at which the detector's width difference cancels the net
    charge: net charge into vctrl shortens the line, so the loop settles with
    tap 8 early by charge over the mean pump current."""
    mean = 0.5 * (up_current + down_current)
    if not mean > 0:
        raise ValueError(f"pump currents {up_current} and {down_current} A are not positive")
    return -charge / mean


# ------------------------------------------------------------------------------
# One corner, frequency and sample
# ------------------------------------------------------------------------------

def run_sample(point, seed):
    if seed:
        point.header = mismatch_header(point, seed)
    else:
        point.header = point.folder / "corner.spice"
    vctrls = [RANGE_MARGIN, None, point.vdd - RANGE_MARGIN]

    # vpreset comes from the bias mirror of the same sample
    log = point.ngspice(f"currents_seed{seed}", currents_deck(point, [RANGE_MARGIN]))
    vctrls[1] = parse(log, ["vpreset"])["vpreset"]
    log = point.ngspice(f"currents_seed{seed}", currents_deck(point, vctrls))
    names = [f"{kind}_{index}" for kind in ("up", "down") for index in range(3)]
    static = parse(log, names)

    rows = []
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) * point.period
    for index, vctrl in enumerate(vctrls):
        up_current = static[f"up_{index}"]
        down_current = -static[f"down_{index}"]
        point.ngspice(f"pulses_seed{seed}_{index}", pulse_deck(point, vctrl, stop))
        waves = read(point.folder / "pulses.txt")
        try:
            up, down, overlap, charge = pulse_figures(waves, point.period, (SETTLE_CYCLES + 0.25) * point.period,
                                                      COUNT_CYCLES)
        except ValueError as error:
            raise SystemExit(f"{point.corner}, seed {seed}, vctrl {vctrl:.3f} V: {error}") from None
        error = equivalent_error(charge, up_current, down_current)
        rows.append(dict(vctrl=vctrl, up_ua=up_current * 1e6, down_ua=down_current * 1e6,
                         up_ps=up * 1e12, down_ps=down * 1e12, overlap_ps=overlap * 1e12,
                         charge_fc=charge * 1e15, error_ps=error * 1e12))
    return rows


def worst_errors(errors):
    """Worst equivalent error of each corner, with its sign, and of all corners.
    errors maps a corner to the errors of its rows."""
    by_corner = {corner: measure.worst(values, "magnitude") for corner, values in errors.items()}
    if not by_corner:
        raise ValueError("no corner has an error")
    return by_corner, measure.worst(list(by_corner.values()), "magnitude")


def parse(log, names):
    values = {}
    for name in names:
        found = [line.split("=", 1)[1].split()[0] for line in log.splitlines()
                 if "=" in line and line.split("=", 1)[0].strip() == name]
        if len(found) != 1:
            raise SystemExit(f"no single value of {name} in the ngspice output")
        values[name] = float(found[0])
        if not np.isfinite(values[name]):
            raise SystemExit(f"{name} is not finite")
    return values


def read(path):
    try:
        return measure.read_wrdata(path, ["up", "upb", "dn", "dnb", "current"])
    except ValueError as error:
        raise SystemExit(str(error)) from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", nargs="+", default=list(MAIN_CORNERS), choices=spice_env.CORNERS)
    parser.add_argument("--fref", nargs="+", type=float, default=[600.0])
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "pump" / "pfd_pump"))
    options = parser.parse_args()
    if options.samples < 0:
        parser.error("--samples must not be negative")

    cpu = 0.0
    worst = {}
    print("corner             fref  seed  vctrl   up_ua   dn_ua  up_ps  dn_ps  overlap_ps  net_fc  error_ps")
    for corner in options.corner:
        for fref in options.fref:
            point = Point(corner, fref, Path(options.folder) / f"{corner}_{fref:.0f}")
            for seed in range(options.samples + 1):
                for row in run_sample(point, seed):
                    print(f"{corner:18s} {fref:4.0f}  {seed:4d}  {row['vctrl']:.3f}  {row['up_ua']:6.2f}  "
                          f"{row['down_ua']:6.2f}  {row['up_ps']:5.1f}  {row['down_ps']:5.1f}  "
                          f"{row['overlap_ps']:10.1f}  {row['charge_fc']:6.3f}  {row['error_ps']:8.2f}", flush=True)
                    worst.setdefault(corner, []).append(row["error_ps"])
            cpu += point.cpu
    by_corner, overall = worst_errors(worst)
    for corner, error in by_corner.items():
        print(f"worst_error_ps_{corner} = {error:.2f}")
    print(f"worst_error_ps = {overall:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
