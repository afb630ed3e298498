#!/usr/bin/env python3
# ==============================================================================
# interp.py : interpolator bench, shortest pulse and DNL
# ==============================================================================
"""Interpolator and output buffer on transistors, fed by taps at the line's edges.

The tap edge at lock comes from a short run of the transistor line at the
corner. Eight sources with that edge drive the taps through a resistance, and
the ngspice control section stands for the control logic, writing each code
step once ack equals req. The run at 48 % input duty sweeps all 64 positions
downward and resets at the even sixteenths of a period, the run at 52 % sweeps
upward, resets at the odd sixteenths and changes the band with the gate
closed. Each sweep stops the taps once low and once high, and every reset is
released onto a different code.

min_pulse_pct is the shortest high or low pulse at the buffer output over both
runs, dnl_lsb the worst DNL from each position's mean edge delay over both
sweeps. Under signoff the point comes from SIGNOFF_*; standalone, --corner,
--fref and --folder choose it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

DUTIES = (0.48, 0.52)
TAP_OHMS = 500           # the line's own node capacitance keeps the kicks small, so a low source
CODE_OHMS = 1000         # logic output and route
ROUTE_FF = 27            # logic to interpolator, 150 um of Metal3 at 0.183 fF/um
LOAD_FF = 150            # strobe pin and route
LOGIC_EDGE = 50e-12      # event edges of the logic outputs, before their route
STEPS_PER_PERIOD = 44    # largest step T/44; T/48 put edges 9 ps late on a T/256 run, alike within 2 ps
SETTLE_CYCLES = 2
STOP_CYCLES = 2
RETURN_ERROR = 0.042     # line delay error after a return, share of T (70 ps at 600 MHz)
RETURN_DECAY = 0.84      # error left after each cycle, 1 - K*I/C
BAND_DROP = 1 / 3        # R3: line delay falls by a third when the band jumps
BAND_DECAY = 0.4
BAND_CYCLES = 5
RESETS = 16
RESET_HOLD = 2.0         # reset to release: the gate closes, then code 0 goes in
RESET_CYCLES = 6         # reset to reset: the gate reopens up to 3 T after a release
SWEEP_MARGIN = 3         # periods beyond one a step for the time-boxed sweep
EXCLUDE_AFTER_RETURN = 10  # periods after a return left out of the DNL
GUARD = 0.2              # share of T after a code is applied in which its edges are left out
LINE_START = 0.5e-9      # the bias starts at its operating point, and every edge is paired with its own stage delay
LINE_FAST = 3e-9         # fastest band at vhigh: a whole tap 0 pulse after the first edges
LINE_SETTLE = 1.5e-9     # vctrl's step to vlow, the same pairing
LINE_SLOW = 4e-9         # slowest band at vlow, while vctrl still settles

# ------------------------------------------------------------------------------
# Position code
# ------------------------------------------------------------------------------


def position_code(p):
    """Even, odd and leg code of position p = 8k + m, as the logic writes it.

    The edge lies between tap a = k + 1 and tap b = k + 2 (tap 9 is tap 1 of the
    next period) with m legs on b. Odd bit i selects tap 2i + 1, even bit i tap
    2i + 2, and leg bit j is 1 when leg j is on the even mux. At m = 0 the idle
    mux still holds tap k, the tap that a held in the interval before.
    """
    if isinstance(p, bool) or int(p) != p or not 0 <= p < 64:
        raise ValueError(f"position must be a whole number from 0 to 63, not {p}")
    k, m = divmod(int(p), 8)
    a = k + 1
    return _code((a, a + 1 if m else k), a, m)


def _code(taps, a, m):
    """Code with the muxes on two taps (9 is tap 1, 0 is tap 8) and m legs moved off tap a."""
    even = odd = 0
    for tap in taps:
        tap = (tap - 1) % 8 + 1
        if tap % 2:
            odd |= 1 << ((tap - 1) // 2)
        else:
            even |= 1 << ((tap - 2) // 2)
    a_even = a % 2 == 0
    on_b = (1 << m) - 1
    leg = (0xFF & ~on_b) if a_even else on_b
    return even, odd, leg


def step_codes(p, direction):
    """Codes written for one step from position p, in order; the last is the new position.

    Upward from p = 8k the idle mux first takes tap k + 2 beside tap k, then
    lets tap k go, then leg 0 moves. Downward onto p = 8k the leg moves first,
    then the idle mux takes tap k back beside tap k + 2 and lets tap k + 2 go.
    Every code differs from the one before in one wire, and no code leaves a
    mux without a select.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction}")
    position_code(p)
    target = (p + direction) % 64
    if direction == 1 and p % 8 == 0:
        return [_both(p), _reselected(p), position_code(target)]
    if direction == -1 and target % 8 == 0:
        return [_reselected(target), _both(target), position_code(target)]
    return [position_code(target)]


def _reselected(p):
    """Code of position p = 8k with the idle mux already on tap k + 2."""
    a = p // 8 + 1
    return _code((a, a + 1), a, 0)


def _both(p):
    """Code of position p = 8k with the idle mux on taps k and k + 2 at once."""
    a = p // 8 + 1
    return _code((a, a - 1, a + 1), a, 0)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def pulse_widths(time_, v, level, start=None):
    """High and low pulse widths of v, complete pulses only, after start."""
    rises = measure.edges(time_, v, level, rising=True)
    falls = measure.edges(time_, v, level, rising=False)
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    highs, lows = [], []
    for (t0, kind0), (t1, kind1) in zip(events, events[1:]):
        if kind0 == kind1:
            raise ValueError(f"two {'rising' if kind0 else 'falling'} crossings in a row at"
                             f" {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
        (highs if kind0 else lows).append(t1 - t0)
    return np.array(highs), np.array(lows)


def shortest_pulse(highs, lows):
    """The shortest of all high and low pulses, with its kind."""
    values = np.concatenate([np.asarray(highs, float), np.asarray(lows, float)])
    if values.size == 0:
        raise ValueError("no complete pulse to measure")
    shortest = measure.worst(values, "min")
    kind = "high" if np.asarray(highs, float).size and shortest in np.asarray(highs, float) else "low"
    return shortest, kind


def dnl(delays, period):
    """DNL in LSB of 64 positions from their mean edge delays, LSB = T/64.

    delays[p] is the edge delay of position p; a step is taken modulo the period
    into -T/2 to T/2, so the step from 63 back to 0 counts as one LSB.
    """
    delays = np.asarray(delays, dtype=float)
    period = float(period)
    if delays.shape != (64,):
        raise ValueError(f"64 position delays are needed, not {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a position delay is not finite")
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    steps = np.diff(np.concatenate([delays, delays[:1] + period]))
    steps = (steps + period / 2) % period - period / 2
    return steps / (period / 64) - 1


def circular_mean(values, period):
    """Mean of delays taken modulo period, each unwrapped to within half a period of the first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need at least one finite delay")
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    unwrapped = values[0] + (values - values[0] + period / 2) % period - period / 2
    return float(np.mean(unwrapped) % period)


def _times(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{label} must be finite times in rising order")
    return array


def attribute_edges(edges, applied, positions):
    """Edges of each position, taken while its code was in place.

    applied are the times at which codes took effect, positions the position of
    each, both in order. An edge belongs to the code applied last before it.
    """
    edges = _times(edges, "edges")
    applied = _times(applied, "application times")
    if len(positions) != applied.size:
        raise ValueError(f"{applied.size} application times for {len(positions)} positions")
    index = np.searchsorted(applied, edges, side="right") - 1
    found = {}
    for edge, code in zip(edges, index):
        if code >= 0:
            found.setdefault(positions[code], []).append(edge)
    return found


def handshake_errors(req_edges, ack_edges):
    """Count of handshake faults: each ack must follow its req, and each req its last ack."""
    req = _times(req_edges, "req edges")
    ack = _times(ack_edges, "ack edges")
    faults = abs(req.size - ack.size)
    for index in range(min(req.size, ack.size)):
        if ack[index] <= req[index]:
            faults += 1
        if index + 1 < req.size and req[index + 1] <= ack[index]:
            faults += 1
    return faults


def edge_time_20_80(time_, v, vdd, rising=True):
    """Median 20 to 80 % time of the edges of v."""
    low = measure.edges(time_, v, 0.2 * vdd, rising)
    high = measure.edges(time_, v, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    times = []
    for t in first:
        after = second[second > t]
        if after.size:
            times.append(after[0] - t)
    if not times:
        raise ValueError("no complete edge")
    return float(np.median(times))


# ------------------------------------------------------------------------------
# Line edge
# ------------------------------------------------------------------------------


def tap_edge(point):
    """20 to 80 % rise and fall of the taps at lock, from one short line run.

    The run (benches/line.py) holds the reference buffer, the eight stages and
    line_bias with every tap loaded as in dll_core, first in the fastest band
    at vhigh and then in the slowest at vlow. At the typical corner, runs at
    three settings across bands and vctrl gave edges on one straight line
    against the stage delay (within 3 ps), so the line through the two
    measured points is read at T/8, the stage delay at lock. The bias need not
    have settled in the second window, since each edge is paired with the
    stage delay it passed at.
    """
    import line

    levels_ = line.thresholds(point)
    first = LINE_START + LINE_FAST
    windows = [{"start": 0.0, "stop": first, "settle": LINE_START, "band": 0, "vctrl": levels_["vhigh"]},
               {"start": first, "stop": first + LINE_SETTLE + LINE_SLOW, "settle": LINE_SETTLE,
                "band": line.BANDS - 1, "vctrl": levels_["vlow"]}]
    entries = line.run_windows(point, "line_edge", windows)
    waves = measure.read_wrdata(point.folder / "line_edge.txt", line.TAPS + ["vctrl"])
    stages, rises, falls = [], [], []
    for window, entry in zip(windows, entries):
        inside = (waves["time"] >= window["start"] + window["settle"]) & (waves["time"] <= window["stop"])
        time_ = waves["time"][inside]
        stages.append(float(np.mean(entry["stages"])))
        rises.append(np.mean([edge_time_20_80(time_, waves[tap][inside], point.vdd, True) for tap in line.TAPS[1:]]))
        falls.append(np.mean([edge_time_20_80(time_, waves[tap][inside], point.vdd, False) for tap in line.TAPS[1:]]))
        print(f"line run: band {window['band']}, vctrl {window['vctrl']:.3f} V, stage delay {stages[-1] * 1e12:.1f} ps,"
              f" tap edges {rises[-1] * 1e12:.1f} ps rise, {falls[-1] * 1e12:.1f} ps fall", file=sys.stderr)
    return edge_at(stages, rises, point.period / 8), edge_at(stages, falls, point.period / 8)


def edge_at(stages, edges, stage):
    """Edge time at a stage delay, on the straight line through two measured points."""
    (s0, s1), (e0, e1) = stages, edges
    if not all(math.isfinite(value) and value > 0 for value in (s0, s1, e0, e1, stage)) or s1 <= s0:
        raise ValueError(f"need two stage delays in rising order with their edges, not {stages}, {edges}")
    edge = e0 + (e1 - e0) * (stage - s0) / (s1 - s0)
    if edge <= 0:
        raise ValueError(f"the edge at a stage delay of {stage * 1e12:.1f} ps comes out at {edge * 1e12:.1f} ps")
    return edge


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------


class Taps:
    """Reference edges launched into the line and their times at the eight taps."""

    def __init__(self, period, duty, start):
        self.period = period
        self.duty = duty
        self.launches = []      # (time, rising, line delay)
        self.grid = start       # next rising launch
        self.events = []

    def run(self, cycles, delay=None):
        delay = delay or (lambda cycle: self.period)
        for cycle in range(int(cycles)):
            d = delay(cycle)
            self.launches.append((self.grid, True, d))
            self.launches.append((self.grid + self.duty * self.period, False, d))
            self.grid += self.period

    def stop(self, level, cycles, phase, error):
        """Stop the reference low or high for cycles and return at a new phase."""
        period = self.period
        if level == "high":
            self.launches.append((self.grid, True, period))
            stopped = self.grid
            back = self.grid + (cycles + phase) * period
            self.events.append(("stop_high", stopped, back))
            self.launches.append((back, False, period * (1 + error)))
            self.grid = back + (1 - self.duty) * period
        else:
            stopped = self.grid - (1 - self.duty) * period
            back = self.grid + (cycles + phase) * period
            self.events.append(("stop_low", stopped, back))
            self.grid = back
        return back

    def tap_times(self, tap):
        rises, falls = [], []
        for t, rising, d in self.launches:
            (rises if rising else falls).append(t + tap * d / 8)
        return np.array(rises), np.array(falls)

    def phase(self, tap, stop):
        """Knots of a phase whose sine crosses the duty level at each edge of the tap.

        Around every edge the phase runs at 2 pi / T for a ramp on each side,
        and between edges it stays where the tanh below is saturated, so a
        stop holds the tap at its rail.
        """
        rises, falls = self.tap_times(tap)
        edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
        omega = 2 * math.pi / self.period
        cross = math.asin(duty_level(self.duty))
        span = self.period / (2 * math.pi)
        knots = [(0.0, -math.pi / 2)]
        turn, level = 0, False
        for index, (t, rising) in enumerate(edges):
            if rising == level:
                raise ValueError(f"tap {tap}: two {'rising' if rising else 'falling'} edges in a row")
            if t >= stop:
                break
            before = t - edges[index - 1][0] if index else span * 4
            after = edges[index + 1][0] - t if index + 1 < len(edges) else span * 4
            half = min(span, 0.45 * before, 0.45 * after)
            angle = 2 * math.pi * turn + (cross if rising else math.pi - cross)
            if t - half <= knots[-1][0]:
                raise ValueError(f"tap {tap}: edges too close at {t * 1e9:.3f} ns")
            knots.append((t - half, angle - omega * half))
            knots.append((t + half, angle + omega * half))
            turn += 0 if rising else 1
            level = rising
        knots.append((2 * stop, knots[-1][1]))
        return knots

    def source(self, tap, vdd, rise, fall, stop):
        """Lines of one tap: its phase, and tanh edges of the given 20 to 80 % times."""
        knots = self.phase(tap, stop)
        s0 = duty_level(self.duty)
        slope = math.cos(math.asin(s0)) * 2 * math.pi / self.period
        a_rise, a_fall = math.log(4) / (slope * rise), math.log(4) / (slope * fall)
        pairs = [f"{t:.6e},{angle:.6f}" for t, angle in knots]
        rows = [",".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        lines = [f"Bph{tap}     ph{tap}      0      V=pwl(time,"]
        lines += [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"]
        lines.append(f"Btap{tap}    tap{tap}_s   0      V={vdd / 2:g}*(1+tanh((cos(v(ph{tap}))>0 ? {a_rise:.5f} : {a_fall:.5f})"
                     f"*(sin(v(ph{tap}))-{s0:.6f})))")
        return lines


def duty_level(duty):
    """Sine level crossed at the edges of a waveform high for duty of each turn."""
    return math.sin(math.pi * (0.5 - duty))


# ------------------------------------------------------------------------------
# Bench logic
# ------------------------------------------------------------------------------

OUTPUTS = ([f"even{bit}" for bit in (3, 2, 1, 0)] + [f"odd{bit}" for bit in (3, 2, 1, 0)]
           + [f"leg{bit}" for bit in range(7, -1, -1)] + ["req", "enable"])


def pin_levels(code, req, enable):
    """Level (0 or 1) of each logic output, in OUTPUTS order."""
    even, odd, leg = code
    bits = [(even >> b) & 1 for b in (3, 2, 1, 0)] + [(odd >> b) & 1 for b in (3, 2, 1, 0)]
    return bits + [(leg >> b) & 1 for b in range(7, -1, -1)] + [req, enable]


class Logic:
    """What the control logic writes: code steps under the handshake, then events.

    A step toggles req and is written as soon as ack equals the req before it;
    the ngspice control section waits for that ack. An event is written at a
    set time, whatever ack does.
    """

    def __init__(self, code):
        self.initial = pin_levels(code, 0, 1)
        self.steps = []
        self.events = []
        self.req = 0

    def step(self, code):
        self.req ^= 1
        self.steps.append(pin_levels(code, self.req, 1))

    def event(self, time_, code, enable, req):
        self.req = req
        self.events.append((time_, pin_levels(code, req, enable)))

    def sources(self, vdd, handover):
        """Source lines per pin: a DC source the control section alters during
        the steps, handed over to a time schedule of the events at handover.
        A pwl() in a B-source runs on in a straight line past its last point,
        so every one ends on a flat point at 1 s."""
        final = self.steps[-1] if self.steps else self.initial
        lines = []
        for index, pin in enumerate(OUTPUTS):
            schedule = [f"0,{final[index] * vdd:g}"]
            level = final[index]
            for time_, levels_ in self.events:
                if levels_[index] != level:
                    schedule += [f"{time_:.6e},{level * vdd:g}", f"{time_ + LOGIC_EDGE:.6e},{levels_[index] * vdd:g}"]
                    level = levels_[index]
            schedule.append(f"1,{level * vdd:g}")
            after = f"{handover:.6e},{{0}},{handover + LOGIC_EDGE:.6e},{{1}},1,{{1}}"
            lines.append(f"Vs_{pin:<8}s_{pin:<8}0      dc {self.initial[index] * vdd:g}")
            lines.append(f"B{pin:<9}a_{pin:<8}0      V=pwl(time,0,1,{after.format(1, 0)})*v(s_{pin})"
                         f"+pwl(time,0,0,{after.format(0, 1)})*pwl(time,{','.join(schedule)})")
        return lines

    def control(self, start, vdd):
        """Control lines that write each step once ack equals the last req."""
        lines = [f"stop when time > {start:.6e}", "run"]
        previous = self.initial
        for levels_ in self.steps:
            lines.append("delete all")
            lines += [f"alter vs_{pin} dc = {level * vdd:g}"
                      for pin, level, old in zip(OUTPUTS, levels_, previous) if level != old]
            req = levels_[OUTPUTS.index("req")]
            lines += [f"stop when v(ack) {'>' if req else '<'} {vdd / 2:g}", "resume"]
            previous = levels_
        lines += ["delete all", "resume"]
        return lines


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------


def sweep_codes(start, direction):
    """Codes of a sweep over all 64 positions from start, with the position each one gives."""
    codes, positions = [], []
    p = start
    for _ in range(64):
        step = step_codes(p, direction)
        target = (p + direction) % 64
        for index, code in enumerate(step):
            last = index == len(step) - 1
            codes.append(code)
            positions.append(target if last or direction == -1 else p)
        p = target
    return codes, positions


def release_positions(count, first):
    """Positions released onto after each reset, never 0 and never the one before."""
    return [(first + 23 * index) % 63 + 1 for index in range(count)]


class Plan:
    """One run: tap timing, the logic's steps and events, and the positions written."""

    def __init__(self, period, duty, direction, reset_phases, first_release, band_change):
        T = period
        self.period = period
        self.duty = duty
        self.taps = Taps(T, duty, start=T / 4)
        self.logic = Logic(position_code(0))
        self.positions = [0]
        self.resets = []
        self.excluded = []

        # Sweep over all positions, the taps stopped once low and once high in it
        self.taps.run(SETTLE_CYCLES)
        sweep_start = self.taps.grid
        codes, positions = sweep_codes(0, direction)
        for code in codes:
            self.logic.step(code)
        self.positions += positions
        self.sweep_steps = len(codes)
        first, second = ("low", "high") if direction == -1 else ("high", "low")
        ran = 0
        for level, before, phase in ((first, 22, 0.37), (second, 26, 0.61)):
            self.taps.run(before)
            error = RETURN_ERROR if level == "low" else -RETURN_ERROR
            back = self.taps.stop(level, STOP_CYCLES, phase, error)
            self._return_error(back, error)
            ran += before + EXCLUDE_AFTER_RETURN
        self.taps.run(max(self.sweep_steps + SWEEP_MARGIN - ran, 4))
        self.sweep = (sweep_start, self.taps.grid)

        # Resets at their phases, each released onto a different code (R2, DR6).
        # With band_change the last reset also jumps the band while the gate is
        # closed and releases once the line has relocked (R3).
        self.taps.run(1)
        self.band_change = None
        targets = release_positions(len(reset_phases), first_release)
        for index, (phase, target) in enumerate(zip(reset_phases, targets)):
            t_reset = self.taps.grid + phase * T / 16
            self._event(t_reset, position_code(0), 0, 0)
            if band_change and index == len(reset_phases) - 1:
                self.taps.run(2)
                t_jump = self.taps.grid
                self.taps.run(BAND_CYCLES, lambda cycle: T * (1 - BAND_DROP * BAND_DECAY ** cycle))
                t_release = self.taps.grid + phase * T / 16
                self.band_change = (t_reset, t_jump, t_release)
                hold = RESET_CYCLES - 2
            else:
                t_release = t_reset + RESET_HOLD * T
                hold = RESET_CYCLES
            self._event(t_release, position_code(target), 1, 1)
            self.resets.append((t_reset, t_release, phase, target))
            self.taps.run(hold)
        self.taps.run(1)
        self.stop_time = self.taps.grid

    def _event(self, t, code, enable, req):
        self.logic.event(t, code, enable, req)

    def _return_error(self, back, error):
        """Line delay off by error after a return, corrected by the loop each cycle."""
        self.taps.run(EXCLUDE_AFTER_RETURN, lambda cycle: self.period * (1 + error * RETURN_DECAY ** (cycle + 1)))
        self.excluded.append((back - self.period, self.taps.grid + self.period))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def initial_nodes(code, enable, vdd):
    """Latch and gate flop nodes of the interpolator at the starting code."""
    even, odd, leg = code
    bits = {f"even{b}": (even >> b) & 1 for b in range(4)}
    bits.update({f"odd{b}": (odd >> b) & 1 for b in range(4)})
    bits.update({f"leg{b}": (leg >> b) & 1 for b in range(8)})
    bits.update({"req": 0, "enable": enable})
    nodes = []
    for name, bit in bits.items():
        out = {"req": "req_q", "enable": "enable_q"}.get(name, f"{name}_even" if name.startswith("leg") else f"{name}_q")
        nodes += [(f"{name}_m", bit), (f"{name}_mb", 1 - bit), (f"{name}_s", 1 - bit), (out, bit)]
    nodes += [("gate", enable), ("gateb", 1 - enable), ("masterb", enable), ("master", 1 - enable)]
    return " ".join(f"v(xinterp.{node})={vdd * bit:g}" for node, bit in nodes)


def deck(point, plan, edge, name):
    T = point.period
    vdd = point.vdd
    rise, fall = edge
    stop = plan.stop_time
    lines = [
        f"* interpolator bench, {point.corner}, {point.fref:.0f} MHz, duty {plan.duty:.2f}",
        point.includes(),
        f"Vdd      vdd      0      {vdd}",
        "Vinterp  vdd      vddi   0",
        "",
        "* Taps through a source resistance, tap8 on the tap0 edge",
    ]
    for tap in range(8, 0, -1):
        lines += plan.taps.source(tap, vdd, rise, fall, stop)
        lines.append(f"Rtap{tap}    tap{tap}_s   tap{tap}   {TAP_OHMS}")
    lines += ["", "* Logic outputs: altered by the control section while stepping, then events"]
    lines += plan.logic.sources(vdd, plan.sweep[1])
    for pin in OUTPUTS:
        lines.append(f"R{pin:<9}a_{pin:<8}{pin:<9}{CODE_OHMS}")
        lines.append(f"Cw_{pin:<7}{pin:<9}0        {ROUTE_FF}f")
    lines += [
        "",
        "* Interpolator, buffer, strobe load and the ack route",
        "Xinterp  tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1",
        "+        even3 even2 even1 even0 odd3 odd2 odd1 odd0",
        "+        leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 req enable gated ack vddi 0 interpolator",
        "Xbuffer  gated    out      vdd    0  output_buffer",
        f"Cload    out      0        {LOAD_FF}f",
        f"Cw_ack   ack      0        {ROUTE_FF + 2}f                  $ route and the synchroniser flop",
        "",
        f".ic {initial_nodes(position_code(0), 1, vdd)}",
        f".tran {T / STEPS_PER_PERIOD:.4e} {stop:.6e}",
        ".control",
        *plan.logic.control(plan.sweep[0] + 0.1 * T, vdd),
        f"wrdata {name}.txt v(out) v(ack) v(req) v(enable) v(xinterp.mix) v(xinterp.pulse) v(tap8) v(tap4)",
        "meas tran iinterp avg i(vinterp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

FAILED = re.compile(r"^\s*Error|Transient solution failed|Timestep too small", re.I | re.M)
INTERRUPTED = re.compile(r"simulation interrupted")
CONDITION_MET = re.compile(r"condition met: stop\s+when", re.M)


def run_deck(point, name, text):
    """Run a deck whose control section stops and resumes, counting CPU as
    Point.ngspice does. ngspice reports every met stop condition as an
    interruption, so only an interruption without one is a failure."""
    path = point.folder / f"{name}.sp"
    path.write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=point.folder, capture_output=True, text=True)
    after = os.times()
    point.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    log = result.stdout + result.stderr
    (point.folder / f"{name}.log").write_text(log)
    if run_failed(log, result.returncode):
        raise SystemExit(f"ngspice failed on {name}, see {point.folder / (name + '.log')}")
    return log


def run_failed(log, returncode):
    """True for a failed run: an error, a non-zero exit, or an interruption
    without a met stop condition of its own."""
    met, interrupted = len(CONDITION_MET.findall(log)), len(INTERRUPTED.findall(log))
    return returncode != 0 or bool(FAILED.search(log)) or interrupted != met


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

SIGNALS = ["out", "ack", "req", "enable", "mix", "pulse", "tap8", "tap4"]


def analyse(point, plan, name):
    T = point.period
    vdd = point.vdd
    level = vdd / 2
    waves = measure.read_wrdata(point.folder / f"{name}.txt", SIGNALS)
    t = waves["time"]
    settle = SETTLE_CYCLES * T
    result = {}

    # Pulses at the buffer output
    highs, lows = pulse_widths(t, waves["out"], level, start=settle)
    shortest, kind = shortest_pulse(highs, lows)
    at = _pulse_time(t, waves["out"], level, settle, shortest)
    result["shortest"] = shortest
    print(f"{name}: shortest {kind} pulse {shortest / T * 100:.2f} % of T at {at * 1e9:.2f} ns,"
          f" {highs.size} high and {lows.size} low pulses", file=sys.stderr)

    # Handshake over the sweep, and no ack while the taps are stopped (R4)
    req = toggles(t, waves["req"], level)
    ack = toggles(t, waves["ack"], level)
    lo, hi = plan.sweep
    req_sweep = req[(req > lo) & (req < hi)]
    ack_sweep = ack[(ack > lo) & (ack < hi)]
    if ack_sweep.size != plan.sweep_steps or req_sweep.size != plan.sweep_steps:
        raise SystemExit(f"{name}: {req_sweep.size} steps issued and {ack_sweep.size} acknowledged in the"
                         f" sweep of {plan.sweep_steps}; the sweep did not finish in its time")
    faults = handshake_errors(req_sweep, ack_sweep)
    if faults:
        raise SystemExit(f"{name}: {faults} handshake faults in the sweep")
    result["steps"] = ack_sweep.size
    for kind_, stopped, back in plan.taps.events:
        quiet = stopped + 1.5 * T
        during = ack[(ack > quiet) & (ack < back)]
        if during.size:
            raise SystemExit(f"{name}: ack moved while the taps were {kind_.replace('_', ' ')}")
        last_ack = ack[ack < back][-1]
        pending = req[(req > last_ack) & (req < back)]
        after = ack[(ack > back) & (ack < back + 4 * T)]
        gaps = np.diff(after) / T if after.size > 1 else np.array([np.inf])
        first = (after[0] - back) / T if after.size else float("nan")
        print(f"{name}: {kind_.replace('_', ' ')} for {(back - stopped) * 1e9:.1f} ns: {pending.size} step pending"
              f" across it, no ack while stopped, first ack {first:.2f} T after the return, then"
              f" {after.size - 1} more in 4 periods, at least {gaps.min():.2f} T apart", file=sys.stderr)
        if pending.size > 1:
            raise SystemExit(f"{name}: {pending.size} steps issued without an ack across the stop")
        result["stops"] = result.get("stops", 0) + 1

    # Resets: the output ran before each reset and again after its release
    rises = measure.edges(t, waves["out"], level, rising=True)
    resets = [entry[0] for entry in plan.resets] + [plan.stop_time]
    running = sum(1 for t_reset, _, _, _ in plan.resets if np.any((rises > t_reset - 1.2 * T) & (rises < t_reset)))
    reopened = sum(1 for (_, t_release, _, _), t_next in zip(plan.resets, resets[1:])
                   if np.any((rises > t_release) & (rises < t_next)))
    print(f"{name}: {len(plan.resets)} resets, output running before {running} of them and running again"
          f" after {reopened} releases", file=sys.stderr)
    if plan.band_change:
        t_reset, t_jump, t_release = plan.band_change
        closed = rises[(rises > t_jump) & (rises < t_release)]
        after = rises[rises > t_release]
        print(f"{name}: band change under a closed gate: {closed.size} output edges between the jump and the"
              f" release, output again {(after[0] - t_release) / T:.2f} T after the release" if after.size else
              f"{name}: band change under a closed gate: the output did not start again", file=sys.stderr)
        if not after.size:
            raise SystemExit(f"{name}: the output did not start again after the band change")
    if running < len(plan.resets) or reopened < len(plan.resets):
        raise SystemExit(f"{name}: the output did not run around every reset, so not every phase was tried")

    # Application time of each sweep code: the slave pulse that carried its ack
    pulses = measure.edges(t, waves["pulse"], level, rising=True)
    applied = [lo - T]
    for edge in ack_sweep:
        before = pulses[pulses < edge]
        if before.size == 0:
            raise SystemExit(f"{name}: ack at {edge * 1e9:.3f} ns without a slave pulse before it")
        applied.append(before[-1])
    applied.append(hi)

    # Interpolated edges: the common node falling through mid-swing, away from
    # returns and from codes applied less than GUARD before, so each edge is
    # made by one code alone. The common node's edge is slower than the
    # output's, so its crossing is read more finely between time points.
    mix = measure.edges(t, waves["mix"], level, rising=False)
    tap8 = measure.edges(t, waves["tap8"], level, rising=True)
    clean = (mix > lo) & (mix < hi)
    for start, end in plan.excluded:
        clean &= ~((mix > start) & (mix < end))
    applied = np.array(applied)
    for time_ in applied:
        clean &= ~((mix >= time_) & (mix < time_ + GUARD * T))
    found = attribute_edges(mix[clean], applied, plan.positions[:plan.sweep_steps + 1] + [None])
    found.pop(None, None)
    delays = {}
    for position, times in found.items():
        values = [(edge - tap8[tap8 < edge][-1]) % T for edge in times if np.any(tap8 < edge)]
        if values:
            delays[position] = values
    result["delays"] = delays
    result["tap_rise"] = edge_time_20_80(t, waves["tap4"], vdd, True)
    result["tap_fall"] = edge_time_20_80(t, waves["tap4"], vdd, False)
    return result


def toggles(t, v, level):
    return np.sort(np.concatenate([measure.edges(t, v, level, True), measure.edges(t, v, level, False)]))


def _pulse_time(t, v, level, start, width):
    rises = measure.edges(t, v, level, True)
    falls = measure.edges(t, v, level, False)
    for first, second in ((rises, falls), (falls, rises)):
        for edge in first[first >= start]:
            after = second[second > edge]
            if after.size and abs(after[0] - edge - width) < 1e-15:
                return edge
    return float("nan")


def _closed(closed_ns):
    if closed_ns is None:
        return "gate flop shut from power-up"
    if math.isnan(closed_ns):
        return "gate flop still open when enable rose"
    return f"gate flop shut {closed_ns:.2f} ns after the taps started"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "interp"))
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    started = time.time()

    edge = tap_edge(point)
    print(f"line tap edge: rise {edge[0] * 1e12:.1f} ps, fall {edge[1] * 1e12:.1f} ps", file=sys.stderr)

    phases = list(range(RESETS))
    plans = [Plan(point.period, DUTIES[0], -1, phases[0::2], 39, band_change=False),
             Plan(point.period, DUTIES[1], +1, phases[1::2], 17, band_change=True)]
    shortest = []
    delays = {}
    power = []
    steps = stops = 0
    for plan in plans:
        name = f"interp_{int(plan.duty * 100)}"
        log = run_deck(point, name, deck(point, plan, edge, name))
        current = re.findall(r"^iinterp\s*=\s*([-+0-9.eE]+)", log, re.M)
        if len(current) != 1:
            raise SystemExit(f"{name}: no single supply current of the interpolator in the log")
        power.append(float(current[0]) * point.vdd)
        result = analyse(point, plan, name)
        shortest.append(result["shortest"])
        steps += result["steps"]
        stops += result["stops"]
        for position, values in result["delays"].items():
            delays.setdefault(position, []).extend(values)
        print(f"{name}: tap edge at the interpolator {result['tap_rise'] * 1e12:.1f} ps rise,"
              f" {result['tap_fall'] * 1e12:.1f} ps fall", file=sys.stderr)

    import interp_hang  # imports this module for its deck parts

    start = interp_hang.powerup(point, edge)
    print(f"power-up: {start['edges']} output rising edges in {interp_hang.RUN_CYCLES} periods after the gate was"
          f" opened, the first {start['first_ns']:.2f} ns after enable, {start['while_closed']} while it was shut;"
          f" {_closed(start['closed_ns'])}, ack {'equal to' if start['ack_matches'] else 'not equal to'} req"
          f" before enable", file=sys.stderr)
    held = interp_hang.powerup(point, edge, held=True)
    print(f"power-up from latches held at 1: {held['edges']} output rising edges in {interp_hang.RUN_CYCLES}"
          f" periods after the gate was opened; first latch pulse {held['pulse_ns']:.2f} ns after the taps"
          f" started, {len(held['unsettled'])} latches not settled at the pins' code"
          f" {interp_hang.SETTLE_AFTER * 1e12:.0f} ps after it ({' '.join(held['unsettled']) or 'none'}),"
          f" {len(held['wrong'])} not at it when enable rose ({' '.join(held['wrong']) or 'none'})", file=sys.stderr)

    missing = [p for p in range(64) if p not in delays]
    if missing:
        raise SystemExit(f"no static edge for positions {missing}")
    mean = np.array([circular_mean(delays[p], point.period) for p in range(64)])
    errors = dnl(mean, point.period)
    worst = measure.worst(errors, "magnitude")
    print(f"DNL worst {worst:+.3f} LSB at position {int(np.argmax(np.abs(errors)))}", file=sys.stderr)
    print("DNL by position: " + " ".join(f"{value:+.2f}" for value in errors), file=sys.stderr)

    print(f"tap_rise_ps = {edge[0] * 1e12:.1f}")
    print(f"tap_fall_ps = {edge[1] * 1e12:.1f}")
    print(f"min_pulse_pct = {min(shortest) / point.period * 100:.2f}")
    print(f"interp_power_uw = {np.mean(power) * 1e6:.1f}")
    print(f"handshake_steps = {steps}")
    print(f"stops_without_ack = {stops}")
    print(f"dnl_lsb = {abs(worst):.3f}")
    print(f"powerup_edges = {start['edges']}")
    print(f"powerup_held_edges = {held['edges']}")
    print(f"powerup_held_unsettled = {len(held['unsettled'])}")
    print(f"powerup_held_wrong = {len(held['wrong'])}")
    print(f"cpu_s = {point.cpu:.1f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
