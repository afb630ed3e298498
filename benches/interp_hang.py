#!/usr/bin/env python3
# ==============================================================================
# interp_hang.py : interpolator power-up and idle-mux move runs
# ==============================================================================
"""Two runs of the interpolator that look for latches which lose their clock.

The power-up run starts with every node at 0 V and ramps the supply, with
the code pins following it. In the logic's order the close request toggles,
the reference reaches the line and the taps run, and the output gate is then
opened. It counts the output's rising edges after the gate was opened. The
held power-up steps the supply instead, with every select and leg latch,
master and slave, held at 1 and the gate flop closed, a state a chip may
power up in; it also counts the latches that are not settled at the pins'
code just after the first tap 8 pulse, or do not hold it when the gate is
opened.

The idle-move run starts in position 8 with the gate open and walks the idle
mux from tap 1 to tap 3 and back with the codes of step_codes, each step
issued at its own instant of the tap period. The instants of each kind of
step, as they reach the pins, cover the period at most T/40 apart. A step
counts as unacknowledged when ack has not taken the new req level three
periods after the step. This run is the idle bench; interp.py runs the
power-up at each of its points.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import interp  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RAMP = 20e-9              # supply from 0 V
REQ_AT = 22e-9            # close request toggled with the gate closed
TAPS_AT = 24e-9           # bias enabled, the taps start
OPEN_CYCLES = 10          # taps running before the gate is opened
RUN_CYCLES = 6            # after the gate is opened
INSTANTS = 44             # per kind of step over one period, inside T/40 with the pins' spread
ACK_CYCLES = 3            # ack allowed this many periods
START_POSITION = 8        # idle odd mux on tap 1, legs on tap 2
SETTLE_CYCLES = 3
EDGE_TAU = 36e-12         # 50 ps 20-80 % logic edge, before the pin's route
LARGEST_GAP = 1 / 40      # between the instants of one kind, as reached at the pins
SETTLE_AFTER = 200e-12    # a slave latch written by its pulse has settled this long after it
SETTLED = 0.2             # within this share of the supply from its rail


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def rising_after(time_, v, level, start):
    """Rising crossings of level by v after start."""
    rises = measure.edges(time_, v, level, rising=True)
    return rises[rises > start]


def unacknowledged(req, ack, period, cycles=ACK_CYCLES):
    """Steps whose req toggle has no ack toggle after it within cycles periods.

    req and ack are toggle times in rising order. Each ack toggle answers the
    oldest req toggle still open before it.
    """
    req = _times(req, "req toggles")
    ack = _times(ack, "ack toggles")
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    missed, next_ack = 0, 0
    for index, issued in enumerate(req):
        while next_ack < ack.size and ack[next_ack] <= issued:
            next_ack += 1
        limit = issued + cycles * period
        if index + 1 < req.size:
            limit = min(limit, req[index + 1])
        if next_ack < ack.size and ack[next_ack] <= limit:
            next_ack += 1
        else:
            missed += 1
    return missed


def largest_gap(phases):
    """Largest gap between phases on a circle of one period (phases in 0 to 1)."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("need at least one finite phase")
    gaps = np.diff(np.concatenate([phases, phases[:1] + 1.0]))
    return float(gaps.max())


def unsettled_latches(time_, waves, code, vdd, start):
    """The first latch pulse after start, and the latches of LATCHES not
    within SETTLED * vdd of their code level SETTLE_AFTER after it ends."""
    level = vdd / 2
    starts = rising_after(time_, waves["pulse"], level, start)
    if starts.size == 0:
        raise ValueError("no latch pulse after the taps started")
    ends = measure.edges(time_, waves["pulse"], level, rising=False)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise ValueError("the first latch pulse did not end")
    at = ends[0] + SETTLE_AFTER
    if at > time_[-1]:
        raise ValueError("the run ended before the latches were read")
    unsettled = [out for out, bit in zip(LATCHES, code)
                 if abs(np.interp(at, time_, waves[out]) - bit * vdd) > SETTLED * vdd]
    return float(starts[0]), unsettled


def _times(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{label} must be finite times in rising order")
    return array


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------


def _taps(taps, vdd, edge, stop):
    lines = []
    for tap in range(8, 0, -1):
        lines += taps.source(tap, vdd, edge[0], edge[1], stop)
        lines.append(f"Rtap{tap}    tap{tap}_s   tap{tap}   {interp.TAP_OHMS}")
    return lines


def _core(vdd_node):
    lines = []
    for pin in interp.OUTPUTS:
        lines.append(f"R{pin:<9}a_{pin:<8}{pin:<9}{interp.CODE_OHMS}")
        lines.append(f"Cw_{pin:<7}{pin:<9}0        {interp.ROUTE_FF}f")
    return lines + [
        "Xinterp  tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1",
        "+        even3 even2 even1 even0 odd3 odd2 odd1 odd0",
        f"+        leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 req enable gated ack {vdd_node} 0 interpolator",
        f"Xbuffer  gated    out      {vdd_node}    0  output_buffer",
        f"Cload    out      0        {interp.LOAD_FF}f",
        f"Cw_ack   ack      0        {interp.ROUTE_FF + 2}f",
    ]


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------


# Outputs of the select and leg latches, in the order of the code pins
LATCHES = [f"{pin}_even" if pin.startswith("leg") else f"{pin}_q" for pin in interp.OUTPUTS[:16]]
POWERUP_CODE = interp.pin_levels(interp.position_code(0), 0, 0)   # the levels por_n leaves on the pins
HELD_CODE = (0b1111, 0b1111, 0xFF)                                 # every select and leg latch at 1


def powerup_deck(point, edge, name, held=False):
    T, vdd = point.period, point.vdd
    open_at = TAPS_AT + OPEN_CYCLES * T
    stop = open_at + RUN_CYCLES * T
    taps = interp.Taps(T, 0.5, start=TAPS_AT)
    taps.run(math.ceil((stop - TAPS_AT) / T) + 1)
    if held:
        supply = [f"* interpolator power-up from latches held at 1, {point.corner}, {point.fref:.0f} MHz",
                  point.includes(), f"Vdd      vdd      0      {vdd}"]
    else:
        supply = [f"* interpolator power-up, {point.corner}, {point.fref:.0f} MHz",
                  point.includes(), f"Vdd      vdd      0      pwl(0 0 {RAMP:.4e} {vdd})"]
    lines = [
        *supply,
        "",
        "* Taps, low until the bias starts",
        *_taps(taps, vdd, edge, stop),
        "",
        "* Logic outputs follow the supply; req, then enable, in the logic's order",
    ]
    for pin, level in zip(interp.OUTPUTS, POWERUP_CODE):
        if pin == "req":
            lines.append(f"B{pin:<9}a_{pin:<8}0      V=v(vdd)*pwl(time,0,0,{REQ_AT:.4e},0,"
                         f"{REQ_AT + interp.LOGIC_EDGE:.4e},1,1,1)")
        elif pin == "enable":
            lines.append(f"B{pin:<9}a_{pin:<8}0      V=v(vdd)*pwl(time,0,0,{open_at:.4e},0,"
                         f"{open_at + interp.LOGIC_EDGE:.4e},1,1,1)")
        else:
            lines.append(f"B{pin:<9}a_{pin:<8}0      V={level}*v(vdd)")
    lines += ["", "* Interpolator, buffer and loads", *_core("vdd"), ""]
    if held:
        lines.append(f".ic {interp.initial_nodes(HELD_CODE, 0, vdd)}")
    latches = " ".join(f"v(xinterp.{out})" for out in LATCHES)
    lines += [f".tran {T / interp.STEPS_PER_PERIOD:.4e} {stop:.6e} uic",
              ".control", "run",
              f"wrdata {name}.txt v(out) v(ack) v(req) v(xinterp.gate) v(xinterp.pulse) {latches}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", open_at, stop


def powerup(point, edge, held=False):
    """Output rising edges after the gate is opened, edges while it was shut,
    when the gate flop last closed before that, whether ack answered the
    close request by then, the select and leg latches not settled at the pins'
    code SETTLE_AFTER after the first latch pulse that tap 8 gives, and those
    that did not hold the pins' code when enable rose."""
    name = f"powerup_{'held_' if held else ''}{point.fref:.0f}"
    text, open_at, stop = powerup_deck(point, edge, name, held)
    interp.run_deck(point, name, text)
    waves = measure.read_wrdata(point.folder / f"{name}.txt", ["out", "ack", "req", "gate", "pulse", *LATCHES])
    t, level = waves["time"], point.vdd / 2
    if t[-1] < stop * (1 - 1e-6):
        raise SystemExit(f"{name}: the run ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    edges = rising_after(t, waves["out"], level, open_at)
    before = rising_after(t, waves["out"], level, TAPS_AT)
    before = before[before < open_at]
    # Last fall of the gate flop before enable rises; none if it never opened
    shut = t < open_at
    falls = measure.edges(t[shut], waves["gate"][shut], level, rising=False)
    if waves["gate"][shut][-1] > level:
        closed_at = float("nan")
    else:
        closed_at = falls[-1] if falls.size else None
    ack = waves["ack"][shut][-1] > level
    wrong = [out for out, pin_level in zip(LATCHES, POWERUP_CODE) if (waves[out][shut][-1] > level) != bool(pin_level)]
    try:
        pulse_at, unsettled = unsettled_latches(t, waves, POWERUP_CODE, point.vdd, TAPS_AT)
    except ValueError as error:
        raise SystemExit(f"{name}: {error}") from None
    return {"edges": int(edges.size), "while_closed": int(before.size),
            "first_ns": (edges[0] - open_at) * 1e9 if edges.size else float("nan"),
            "closed_ns": None if closed_at is None else (closed_at - TAPS_AT) * 1e9, "ack_matches": bool(ack),
            "wrong": wrong, "unsettled": unsettled, "pulse_ns": (pulse_at - TAPS_AT) * 1e9}


# ------------------------------------------------------------------------------
# Idle-mux moves
# ------------------------------------------------------------------------------


def idle_codes():
    """Codes of the idle mux's walk up from START_POSITION and back, one per step."""
    up = interp.step_codes(START_POSITION, 1)[:-1]
    down = interp.step_codes(START_POSITION + 1, -1)[1:]
    return up + down


def idle_plan(kinds):
    """Phase of each step, so every kind of step meets INSTANTS instants T/INSTANTS apart."""
    steps = kinds * INSTANTS
    return [(index // kinds) / INSTANTS + (index % kinds) / (kinds * INSTANTS) for index in range(steps)]


def idle_deck(point, edge, name):
    T, vdd = point.period, point.vdd
    codes = idle_codes()
    phases = idle_plan(len(codes))
    start = T / 4
    stop = start + (SETTLE_CYCLES + len(phases) * (ACK_CYCLES + 2)) * T
    taps = interp.Taps(T, 0.5, start=start)
    taps.run(math.ceil(stop / T) + 1)
    levels_ = interp.pin_levels(interp.position_code(START_POSITION), 0, 1)
    lines = [
        f"* interpolator idle-mux moves, {point.corner}, {point.fref:.0f} MHz",
        point.includes(),
        f"Vdd      vdd      0      {vdd}",
        "Vinterp  vdd      vddi   0",
        "",
        "* Taps through a source resistance",
        *_taps(taps, vdd, edge, stop),
        "",
        "* Logic outputs: each pin moves from its old to its new level at the",
        "* time held on node when, so a step lands on its instant whatever the",
        "* time step at which the control section wrote it",
        "Vwhen    when     0      dc 0",
    ]
    for pin, level in zip(interp.OUTPUTS, levels_):
        lines += [f"Vo_{pin:<7}o_{pin:<8}0      dc {level * vdd:g}",
                  f"Vn_{pin:<7}n_{pin:<8}0      dc {level * vdd:g}",
                  f"B{pin:<9}a_{pin:<8}0      V=v(o_{pin})+(v(n_{pin})-v(o_{pin}))"
                  f"*0.5*(1+tanh((time-v(when))/{EDGE_TAU:.3e}))"]
    lines += [
        "",
        "* Interpolator, buffer and loads",
        *_core("vddi"),
        "",
        f".ic {interp.initial_nodes(interp.position_code(START_POSITION), 1, vdd)}",
        f".tran {T / interp.STEPS_PER_PERIOD:.4e} {stop:.6e}",
        ".control",
        f"stop when time > {start + SETTLE_CYCLES * T:.6e}",
        "run",
        "let issued = 0",
    ]
    # Each step is written once the last one's ack or deadline has come, and
    # lands at least a period after the last, so a hung interpolator still
    # sees every step apart.
    old, req = list(levels_), 0
    new = list(levels_)
    for index, phase in enumerate(phases):
        req ^= 1
        target = interp.pin_levels(codes[index % len(codes)], req, 1)
        settled = [pin for pin, before, after in zip(interp.OUTPUTS, old, new) if before != after]
        changed = [(pin, level) for pin, level, before in zip(interp.OUTPUTS, target, new) if level != before]
        lines += [
            f"let base = time[length(time)-1] + {T / 10:.6e}",
            f"if base < issued + {T:.6e}",
            f"  let base = issued + {T:.6e}",
            "end",
            f"let next = {start:.6e} + (floor((base - {start:.6e}) / {T:.6e} - {phase:.6f}) + 1 + {phase:.6f}) * {T:.6e}",
            "let issued = next",
            f"let deadline = next + {ACK_CYCLES * T:.6e}",
            *[f"alter vo_{pin} dc = {new[interp.OUTPUTS.index(pin)] * vdd:g}" for pin in settled],
            "alter vwhen dc = $&next",
            *[f"alter vn_{pin} dc = {level * vdd:g}" for pin, level in changed],
            "delete all",
            f"stop when v(ack) {'>' if req else '<'} {vdd / 2:g}",
            "stop when time > $&deadline",
            "resume",
        ]
        old, new = list(new), list(target)
    lines += ["let last = time[length(time)-1] + " f"{2 * T:.6e}", "delete all",
              "stop when time > $&last", "resume",
              f"wrdata {name}.txt v(out) v(ack) v(req)", ".endc", ".end"]
    return "\n".join(lines) + "\n", start, len(phases)


def idle_moves(point, edge):
    """Unacknowledged steps, the instants met, and the shortest output pulse."""
    T = point.period
    name = f"idle_{point.fref:.0f}"
    text, start, steps = idle_deck(point, edge, name)
    interp.run_deck(point, name, text)
    waves = measure.read_wrdata(point.folder / f"{name}.txt", ["out", "ack", "req"])
    t, level = waves["time"], point.vdd / 2
    req = interp.toggles(t, waves["req"], level)
    ack = interp.toggles(t, waves["ack"], level)
    if req.size != steps:
        raise SystemExit(f"{name}: {req.size} steps reached the pins, {steps} were planned")
    missed = unacknowledged(req, ack, T)
    kinds = len(idle_codes())
    phases = ((req - start) / T) % 1.0
    gap = max(largest_gap(phases[kind::kinds]) for kind in range(kinds))
    highs, lows = interp.pulse_widths(t, waves["out"], level, start=start + SETTLE_CYCLES * T)
    shortest, kind = interp.shortest_pulse(highs, lows)
    return {"steps": steps, "missed": missed, "gap": gap, "shortest": shortest, "kind": kind,
            "end_ns": t[-1] * 1e9}


# ------------------------------------------------------------------------------
# Idle-move bench
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "idle"))
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)

    edge = interp.tap_edge(point)
    print(f"line tap edge: rise {edge[0] * 1e12:.1f} ps, fall {edge[1] * 1e12:.1f} ps", file=sys.stderr)
    result = idle_moves(point, edge)

    # A hung interpolator moves the pins' own delay, and its count already fails
    if result["missed"] == 0 and result["gap"] > LARGEST_GAP:
        raise SystemExit(f"the steps of one kind left a gap of {result['gap']:.4f} T between their instants")
    print(f"idle moves: {result['steps']} steps, {result['missed']} not acknowledged within {ACK_CYCLES} periods,"
          f" largest gap between the instants of one kind {result['gap']:.4f} T, shortest {result['kind']}"
          f" pulse {result['shortest'] / point.period * 100:.2f} % of T", file=sys.stderr)
    print(f"unacknowledged_steps = {result['missed']}")
    print(f"min_pulse_pct = {result['shortest'] / point.period * 100:.2f}")
    print(f"cpu_s = {point.cpu:.1f}")


if __name__ == "__main__":
    main()
