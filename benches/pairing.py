#!/usr/bin/env python3
# ==============================================================================
# pairing.py : detector first-pair range and re-arm charge
# ==============================================================================
"""Phase detector with its pump, driven by tap 0 and tap 8 clocks, from a
rising enable.

Under signoff the corner comes from SIGNOFF_* and the frequency from
SIGNOFF_FREF_MHZ, and the figures go to stdout as "name = value". Standalone,
--corner, --fref and --folder choose the point.

    build/venv/bin/python benches/pairing.py [--corner C] [--fref F] [--folder DIR]

pairing_low_t, pairing_high_t
    Ends of the line delay range, in periods, over which the first pair after
    a rising enable and every pair after it compare tap0(n+1) with tap8(n),
    the tap 8 edge that tap0(n) launched. Each end is found by six
    bisections between T and the end of the sweep, 0.3 T or 1.8 T, and is the
    last delay that paired right, within 0.011 T (low) or 0.0125 T (high) of
    the true end. A pulse that starts more than 0.2 T after its edge, from a
    latch only partly armed, does not count as paired right.
rearm_charge_fc
    Net charge into vctrl of the first pair after a re-arm from lock, enable
    low for three cycles with tap 8 at T + 20 ps and at T - 20 ps, the one of
    larger magnitude with its sign. Positive charge raises vctrl.
following_charge_fc
    Mean net charge of the pairs after that first one, the one of larger
    magnitude over both runs, for comparison.
cpu_s
    CPU seconds of every ngspice run of the point.

first_pair_range(point, folder) gives the same figures to the model fit and
the loop bench.
"""

import argparse
import copy
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# Tap edges, 20 to 80 %, on straight lines against the stage delay D/8.
# Line runs (benches/interp.py tap_edge) at the three sign-off corners,
# 600 MHz, in band 0 at vhigh and band 7 at vlow, lay within 20 ps of these
# lines over stage delays of 99 to 359 ps. Below that the edge is held at
# 50 ps, about the fastest seen. tap 0 takes the same edges, since
# ref_buffer is starved from the line's bias.
RISE_SLOPE, RISE_OFFSET = 0.58, -8e-12
FALL_SLOPE, FALL_OFFSET = 0.875, -52e-12
FASTEST_EDGE = 50e-12
RAMP_SHARE = 0.6             # 20 to 80 % of a linear 0 to 100 % ramp
SOURCE_OHMS = 100

# Preset code 3, the middle tap of the bias mirror's ladder
CODE = 3
VCTRL_SHARE = 0.50 / 1.2     # vctrl forced at code 3's nominal tap, ratiometric

FIRST_EDGE = 0.5e-9          # first tap 0 rise, after the operating point
SETTLE_CYCLES = 1            # disabled cycle before enable rises
ENABLE_PHASE = 0.7           # enable rises this share of T after a tap 0 rise, with tap 0 low
PAIRS = 4                    # pairs read after enable: the first and three more
STEPS_PER_PERIOD = 80        # largest time step T/80, 21 ps at 600 MHz
LATENCY = 0.2                # latest a clean pulse starts after its edge, share of T; 0.11 to 0.13 seen

SWEEP_LOW, SWEEP_HIGH = 0.3, 1.8
BISECTIONS = 6               # 0.7 T / 2**6 = 0.011 T and 0.8 T / 2**6 = 0.0125 T

REARM_OFFSET = 20e-12        # tap 8 at T + and - this
LOCK_CYCLES = 3              # enabled cycles before the re-arm
OFF_CYCLES = 3               # enable low


# ------------------------------------------------------------------------------
# Pairing decision
# ------------------------------------------------------------------------------

def _times(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{label} must be a list of finite times")
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{label} are not in rising order")
    return array


def _source(start, edges, period, label):
    """The latest edge before start, or None when that edge lies more than
    LATENCY * T before it: a latch only partly armed at its edge sets late, if
    at all, and such a pair is not a clean one. A pulse with no edge within a
    period before it is refused."""
    index = np.searchsorted(edges, start, side="right") - 1
    if index < 0 or start - edges[index] > period:
        raise ValueError(f"the {label} pulse at {start * 1e9:.3f} ns has no input edge within a period before it")
    if start - edges[index] > LATENCY * period:
        return None
    return float(edges[index])


def pair_offsets(ref_edges, fb_edges, up_starts, down_starts, period, delay, count=PAIRS):
    """Offset from the right pairing of each of the first `count` pairs.

    Pair k is the k-th up pulse and the k-th down pulse after enable: each
    latch sets once between resets. The up pulse's edge is tap0(m), the latest
    tap 0 rise before it; the down pulse's edge is the latest tap 8 rise
    before it, launched by tap0(j) one delay earlier. The offset is m - j - 1:
    0 for tap0(n+1) against tap8(n), -1 for tap8(n+1) and +1 for tap8(n-1),
    and None for a pulse that starts more than LATENCY * T after its edge.
    A pulse with no edge within a period before it, a tap 8 edge that is not a
    tap 0 edge plus delay, or fewer than count pulses of either kind is
    refused.
    """
    ref = _times(ref_edges, "tap 0 edges")
    fb = _times(fb_edges, "tap 8 edges")
    ups = _times(up_starts, "up pulse starts")
    downs = _times(down_starts, "down pulse starts")
    period, delay = float(period), float(delay)
    if not (np.isfinite(period) and period > 0 and np.isfinite(delay) and delay > 0):
        raise ValueError(f"period {period} and delay {delay} must be positive")
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, not {count}")
    count = int(count)
    if ref.size < 2 or fb.size < 1:
        raise ValueError(f"{ref.size} tap 0 and {fb.size} tap 8 edges, too few to pair")
    if ups.size < count or downs.size < count:
        raise ValueError(f"{ups.size} up and {downs.size} down pulses after enable, {count} pairs are needed")

    def index(time):
        cycles = (time - ref[0]) / period
        if abs(cycles - round(cycles)) > 0.25:
            raise ValueError(f"an edge at {time * 1e9:.3f} ns is {cycles:.2f} periods from the first "
                             "tap 0 edge, off the tap 0 grid")
        return int(round(cycles))

    offsets = []
    for up, down in zip(ups[:count], downs[:count]):
        reference = _source(up, ref, period, "up")
        feedback = _source(down, fb, period, "down")
        if reference is None or feedback is None:
            offsets.append(None)
        else:
            offsets.append(index(reference) - index(feedback - delay) - 1)
    return offsets


def pulse_starts(time, signal, complement, after):
    """Times where signal rises through its complement, after a time."""
    difference = np.asarray(signal) - np.asarray(complement)
    rises = measure.edges(time, difference, 0.0)
    return rises[rises > after]


def waveform_offsets(waves, period, delay, vdd, after, count=PAIRS):
    """pair_offsets of a run's waveforms, counting pulses that start after `after`."""
    time = waves["time"]
    return pair_offsets(measure.edges(time, waves["ref"], vdd / 2),
                        measure.edges(time, waves["fb"], vdd / 2),
                        pulse_starts(time, waves["up"], waves["upb"], after),
                        pulse_starts(time, waves["dn"], waves["dnb"], after),
                        period, delay, count)


def pair_charges(waves, period, after, idle, count):
    """Net charge into vctrl of each of the first count pairs after `after`.

    Each pair's window opens a tenth of a period before its earlier pulse and
    lasts one period. idle is the current with both switches off."""
    time = waves["time"]
    ups = pulse_starts(time, waves["up"], waves["upb"], after)
    downs = pulse_starts(time, waves["dn"], waves["dnb"], after)
    if ups.size < count or downs.size < count:
        raise ValueError(f"{ups.size} up and {downs.size} down pulses after the re-arm, {count} are needed")
    charges = []
    for up, down in zip(ups[:count], downs[:count]):
        first = min(up, down) - 0.1 * period
        last = first + period
        if last > time[-1]:
            raise ValueError(f"the pair at {first * 1e9:.3f} ns runs past the end of the record")
        grid = np.concatenate([[first], time[(time > first) & (time < last)], [last]])
        current = np.interp(grid, time, waves["current"]) - idle
        charges.append(float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
    return charges


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def tap_edges(delay):
    """0 to 100 % rise and fall of a tap at a line delay."""
    stage = delay / 8
    rise = max(RISE_SLOPE * stage + RISE_OFFSET, FASTEST_EDGE)
    fall = max(FALL_SLOPE * stage + FALL_OFFSET, FASTEST_EDGE)
    return rise / RAMP_SHARE, fall / RAMP_SHARE


def tap_source(name, vdd, period, delay, first):
    """A tap clock of 50 % duty at mid-swing, with the line's edges at a line
    delay `delay`, its first rise at `first`."""
    rise, fall = tap_edges(delay)
    high = period / 2 - (rise + fall) / 2
    return f"V{name} {name}_src 0 pulse(0 {vdd} {first:.6g} {rise:.6g} {fall:.6g} {high:.6g} {period:.6g})"


def enable_source(vdd, edges):
    """pd_enable from (time, level) steps of 50 ps."""
    points = ["0 0"]
    level = 0
    for time, new in edges:
        points += [f"{time:.6g} {level * vdd}", f"{time + 50e-12:.6g} {new * vdd}"]
        level = new
    return [f"Vpd    pd_src 0 pwl({' '.join(points)})", "Rpd    pd_src pd_enable 1k"]


def deck(point, title, delay, enable_edges, stop):
    """Detector, pump, bias mirror at a fixed code, line_bias and loop capacitor,
    vctrl forced. tap 0 carries the input gates of stage 1 as gate capacitors:
    the detector already loads tap 8 as a stage input, and a whole extracted
    stage on tap 0 made each run half as long again."""
    vdd, period = point.vdd, point.period
    code = [f"Rcode{bit} code{bit} {'vdd' if (CODE >> bit) & 1 else '0'} 1k" for bit in (2, 1, 0)]
    lines = [
        f"* {title}",
        point.includes(),
        ".options method=trap",
        f"Vdd    vdd    0      {vdd}",
        f"Ven    en_src 0      {vdd}",
        "Ren    en_src enable 1k",
        *code,
        "Xmirr  enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd 0 bias_mirror",
        "Xbias  vctrl  vbn vbp enable vdd 0 line_bias",
        "Xcap   vctrl  0      loop_filter",
        f"Vforce vctrl  0      {VCTRL_SHARE * vdd:.4f}",
        "Vhold  hold   0      0",
        tap_source("ref", vdd, period, delay, FIRST_EDGE),
        tap_source("fb", vdd, period, delay, FIRST_EDGE + delay % period),
        f"Rref   ref_src ref   {SOURCE_OHMS}",
        f"Rfb    fb_src  fb    {SOURCE_OHMS}",
        *enable_source(vdd, enable_edges),
        "XMstn  0      ref    0      0    sg13_lv_nmos w=6u  l=0.13u ng=2  $ stage 1 NMOS switch gate",
        "XMstp  vdd    ref    vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=3  $ stage 1 PMOS switch gate",
        "Xpfd   ref fb pd_enable up upb dn dnb vbn vbp vdd 0 phase_detector",
        "Xpump  up upb dn dnb vbp ibias_amp vctrl hold vdd 0 charge_pump",
        f".tran {period / STEPS_PER_PERIOD:.4g} {stop:.6g}",
        ".control",
        "run",
        "wrdata pairing.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vforce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path):
    """A run's waveforms; an unreadable file stops the bench."""
    try:
        return measure.read_wrdata(path, ["ref", "fb", "up", "upb", "dn", "dnb", "current"])
    except ValueError as error:
        raise SystemExit(str(error)) from None


def simulate(run, name, delay, enable_edges, stop):
    run.ngspice(name, deck(run, name, delay, enable_edges, stop))
    path = run.folder / f"{name}.txt"
    path.write_bytes((run.folder / "pairing.txt").read_bytes())
    return read(path)


# ------------------------------------------------------------------------------
# First pair from a rising enable
# ------------------------------------------------------------------------------

def pairs_right(run, delay_t):
    """Whether every pair after a rising enable is tap0(n+1) against tap8(n)
    at a line delay of delay_t periods."""
    period = run.period
    delay = delay_t * period
    enable = FIRST_EDGE + (SETTLE_CYCLES + ENABLE_PHASE) * period
    stop = enable + (PAIRS + 2) * period
    waves = simulate(run, f"first_{delay_t:.4f}", delay, [(enable, 1)], stop)
    try:
        offsets = waveform_offsets(waves, period, delay, run.vdd, enable)
    except ValueError as error:
        raise SystemExit(f"{run.corner}, {delay_t:.4f} T: {error}") from None
    print(f"{delay_t:.4f} T: pair offsets {offsets}", file=sys.stderr)
    return all(offset == 0 for offset in offsets)


def bisect(run, right, wrong):
    """Last delay that pairs right between a delay that does and one that
    does not, after BISECTIONS halvings."""
    for _ in range(BISECTIONS):
        middle = 0.5 * (right + wrong)
        if pairs_right(run, middle):
            right = middle
        else:
            wrong = middle
    return right


def pairing_range(run):
    """Both ends of the first-pair range in periods. A sweep end that pairs
    right is approached to within one bisection step."""
    if not pairs_right(run, 1.0):
        print("a line delay of one period does not pair right; both ends printed as 1", file=sys.stderr)
        return 1.0, 1.0
    return bisect(run, 1.0, SWEEP_LOW), bisect(run, 1.0, SWEEP_HIGH)


# ------------------------------------------------------------------------------
# Re-arm from lock
# ------------------------------------------------------------------------------

def rearm(run, offset):
    """Charges of the pairs after a re-arm with tap 8 at T + offset: the first
    and the mean of the rest, in coulombs, and the pair offsets."""
    period = run.period
    delay = period + offset
    enable = FIRST_EDGE + ENABLE_PHASE * period
    off = enable + LOCK_CYCLES * period
    again = off + OFF_CYCLES * period
    stop = again + (PAIRS + 2) * period
    name = f"rearm_{'plus' if offset > 0 else 'minus'}{abs(offset) * 1e12:.0f}ps"
    waves = simulate(run, name, delay, [(enable, 1), (off, 0), (again, 1)], stop)

    # idle current over the last of the disabled cycles
    time = waves["time"]
    quiet = (time > again - period) & (time < again)
    if np.count_nonzero(quiet) < 2:
        raise SystemExit(f"{name}: no samples while disabled")
    idle = float(np.mean(waves["current"][quiet]))
    try:
        offsets = waveform_offsets(waves, period, delay, run.vdd, again)
        charges = pair_charges(waves, period, again, idle, PAIRS)
    except ValueError as error:
        raise SystemExit(f"{run.corner}, {name}: {error}") from None
    print(f"{name}: pair offsets {offsets}, charges " + " ".join(f"{c * 1e15:.3f}" for c in charges) + " fC",
          file=sys.stderr)
    return charges[0], float(np.mean(charges[1:])), offsets


# ------------------------------------------------------------------------------
# Point
# ------------------------------------------------------------------------------

def worst_charges(firsts, following):
    """The first-pair charge and the following pairs' mean charge of larger
    magnitude over the re-arm runs, with their signs, in fC."""
    return (measure.worst(np.asarray(firsts) * 1e15, "magnitude"),
            measure.worst(np.asarray(following) * 1e15, "magnitude"))


def measure_point(run):
    low, high = pairing_range(run)
    firsts, following = [], []
    for offset in (REARM_OFFSET, -REARM_OFFSET):
        first, rest, _ = rearm(run, offset)
        firsts.append(first)
        following.append(rest)
    rearm_charge, following_charge = worst_charges(firsts, following)
    return dict(low_t=low, high_t=high, rearm_charge_fc=rearm_charge, following_charge_fc=following_charge,
                rearm_plus_fc=firsts[0] * 1e15, rearm_minus_fc=firsts[1] * 1e15,
                following_plus_fc=following[0] * 1e15, following_minus_fc=following[1] * 1e15,
                cpu_s=run.cpu)


def first_pair_range(point, folder):
    """First-pair range ends in periods, re-arm charge in fC and CPU seconds at
    the point's corner and frequency, with every run in folder. The CPU
    seconds are returned, not added to point.cpu."""
    if not point.period:
        raise SystemExit("the point has no reference frequency")
    run = copy.copy(point)
    run.folder = Path(folder).resolve()
    run.folder.mkdir(parents=True, exist_ok=True)
    spice_env.write_init(run.folder)
    run.cpu = 0.0
    found = measure_point(run)
    return {key: found[key] for key in ("low_t", "high_t", "rearm_charge_fc", "cpu_s")}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "pairing" / "run"))
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    if not point.period:
        raise SystemExit("no reference frequency")

    found = measure_point(point)
    print(f"pairing_low_t = {found['low_t']:.4f}")
    print(f"pairing_high_t = {found['high_t']:.4f}")
    print(f"rearm_charge_fc = {found['rearm_charge_fc']:.3f}")
    print(f"following_charge_fc = {found['following_charge_fc']:.3f}")
    for sign in ("plus", "minus"):
        print(f"rearm_{sign}20_fc = {found[f'rearm_{sign}_fc']:.3f}")
        print(f"following_{sign}20_fc = {found[f'following_{sign}_fc']:.3f}")
    print(f"cpu_s = {point.cpu:.1f}")


if __name__ == "__main__":
    main()
