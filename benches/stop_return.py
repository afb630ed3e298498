#!/usr/bin/env python3
# ==============================================================================
# stop_return.py : closed loop with the reference stopped and returned
# ==============================================================================
"""dll_core on transistors, armed and locked as in the loop bench, with the
reference held high or low for 300 ns and then returned.

cp_hold and the detector gate follow the control logic on a housekeeping grid
placed for the longest detection latency its counts allow. Figures go to
stdout as "name = value".

vctrl_excursion_mv
    Largest move of vctrl from its locked value between the stop and the
    relock (or the end of the run).
shortest_pulse_pct
    Shortest high or low pulse at either output after the return, in percent
    of T.
stop_pulse_pct
    The same over the five cycles before the stop, the stop and the return.
relock_ns
    Time from the return to the first error after which every error stays
    within 5 ps of the final one, judged as lock_ns in the loop bench.
hold_ns, rearm_ns
    cp_hold and the detector gate, and the re-arm, from the return.
cpu_s
    CPU seconds of every ngspice run of the point.
"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop  # noqa: E402
import measure  # noqa: E402
import spice_env  # noqa: E402
from point import Point  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
STOP = 300e-9             # reference held for this long
RELOCK_CYCLES = 120       # most reference cycles run after the re-arm
CHUNK_CYCLES = 10
STOP_PULSE_CYCLES = 5     # stop_pulse_pct looks this far back from the stop
DIVIDE = 64               # ref_div is tap 0 divided by 64

# Control logic: dll_ctrl on the 25 MHz housekeeping clock, with the two-flop
# input synchroniser, dll_ref_monitor (LOSS_CYCLES 4, RETURN_CYCLES 4) and the
# sequencer's hold state and arm procedure (READ_CYCLES agreeing reads of the
# held line, then the arm). The held line is taken to read as the arm point,
# which it does while it lies within 0.8 to 1.33 T.
HK_PERIOD = 40e-9
SYNC_STAGES = 2
LOSS_CYCLES = 4
RETURN_CYCLES = 4
READ_CYCLES = 2
RAMP = 100e-12

# Exactly one stop or return edge is wanted from the series sources, so their
# idle start lies far past any run.
NEVER = 1.0

PROBES = loop.PROBES + " v(ref_div) v(pd_enable) v(cp_hold)"
SIGNALS = loop.SIGNALS + ["ref_div", "pd_enable", "cp_hold"]


# ------------------------------------------------------------------------------
# Control logic timing
# ------------------------------------------------------------------------------

def monitor_controls(toggles, first_edge, count, hk_period=HK_PERIOD, sync=SYNC_STAGES,
                     loss=LOSS_CYCLES, window=RETURN_CYCLES, read=READ_CYCLES):
    """Edges at which the sequencer gates the detector and re-arms it.

    The ref_div toggle times are sampled at first_edge + k hk_period for count
    edges, starting locked with the reference present. Returns (hold, rearm)
    as edge times, None where that edge is not inside the edges given.

    Every register starts at the level ref_div held one edge before
    first_edge, with the quiet count cleared, as it is once a toggle has been
    seen. first_edge is the first edge after the last toggle before the stop."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    if toggles.size == 0 or not np.all(np.isfinite(toggles)):
        raise ValueError("the ref_div toggles are empty or not finite")
    if count < 1:
        raise ValueError("at least one housekeeping edge is needed")

    start = int(np.count_nonzero(toggles < first_edge - hk_period)) % 2
    stages = [start] * sync
    last = start
    quiet = 0
    pending = False
    counted = 0
    lost = False
    state = "locked"
    reads = 0
    hold = rearm = None
    for index in range(count):
        edge = first_edge + index * hk_period
        sampled = int(np.count_nonzero(toggles <= edge)) % 2
        seen_lost = lost
        ref_s = stages[-1]
        toggle = ref_s != last

        # ref_monitor
        if not lost:
            if toggle:
                quiet = 0
            elif quiet >= loss - 1:
                lost, pending = True, False
            else:
                quiet += 1
        elif toggle:
            if pending:
                lost, pending, quiet = False, False, 0
            else:
                pending, counted = True, 0
        elif pending:
            if counted == window - 1:
                pending = False
            else:
                counted += 1
        last = ref_s
        stages = [sampled] + stages[:-1]

        # sequencer, on the registered lost flag
        if state == "locked" and seen_lost:
            state, hold = "hold", edge
        elif state == "hold" and not seen_lost:
            state, reads = "read", 0
        elif state == "read":
            reads += 1
            if reads == read:
                state = "arm"
        elif state == "arm":
            state, rearm = "acquire", edge
            break
    return hold, rearm


def first_edge(last_toggle, latency="longest", hk_period=HK_PERIOD):
    """First housekeeping edge after the last toggle: one that just missed it
    gives the longest detection latency, one just after it the shortest."""
    if latency == "longest":
        return last_toggle + hk_period - 1e-12
    if latency == "shortest":
        return last_toggle + 1e-12
    raise ValueError(f"latency is longest or shortest, not {latency}")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def pulse_widths(time, values, level, start, stop):
    """Widths of the whole pulses between crossings of level inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise ValueError("time and values must match and hold at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not finite")
    crossings = np.sort(np.concatenate([measure.edges(time, values, level, rising=True),
                                        measure.edges(time, values, level, rising=False)]))
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 3:
        raise ValueError(f"{crossings.size} crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                         f"at least 3 are needed")
    return np.diff(crossings)


def shortest_pulse(waves, names, level, start, stop, period):
    """Shortest pulse of any named output inside [start, stop], in percent of period."""
    return 100 * min(float(pulse_widths(waves["time"], waves[name], level, start, stop).min())
                     for name in names) / period


def excursion(time, values, reference, start, stop):
    """Largest distance of values from reference inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("the record holds a value that is not finite")
    return float(np.max(np.abs(values[inside] - reference)))


def toggles(waves, level):
    """Both edges of ref_div."""
    return np.sort(np.concatenate([measure.edges(waves["time"], waves["ref_div"], level, rising=True),
                                   measure.edges(waves["time"], waves["ref_div"], level, rising=False)]))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stop_deck(point, band, code, vstart, stop, held):
    """The loop bench's deck with the reference behind a hold gate, and
    sources in series with pd_enable's and cp_hold's that the run alters."""
    vdd = point.vdd
    deck = loop.loop_deck(point, band, code, vstart, stop)
    level = vdd if held == "high" else 0.0
    swaps = [
        (r"^Vref   refsrc 0 ", "Vref   pulsesrc 0 "),
        (r"^Vpd    pdsrc  0 ", "Vpd    pdsrc  pdmid "),
        (r"^Vcph   cphsrc 0 ", "Vcph   cphsrc cphmid "),
    ]
    for pattern, text in swaps:
        deck, found = re.subn(pattern, text, deck, flags=re.M)
        if found != 1:
            raise SystemExit(f"the loop deck has changed, '{pattern}' matched {found} lines")

    # The gate moves only while the pulse sits at the held level, so the
    # reference itself never shows a partial edge.
    added = [
        f"Vgate  gate   0      pulse(0 1 {NEVER} {RAMP} {RAMP} {NEVER} {2 * NEVER})",
        f"Bref   refsrc 0      V = v(pulsesrc) + v(gate) * ({level} - v(pulsesrc))",
        f"Vpdh   pdmid  0      pulse(0 {-vdd} {NEVER} {RAMP} {RAMP} {NEVER} {2 * NEVER})",
        f"Vcphh  cphmid 0      pulse(0 {vdd} {NEVER} {RAMP} {RAMP} {NEVER} {2 * NEVER})",
    ]
    deck = deck.replace("Rref   refsrc ref_in 50", "\n".join(added) + "\nRref   refsrc ref_in 50")
    return deck


def alter_pulse(session, name, low, high, start, width):
    session.command(f"alter @{name}[pulse] = [ {low:.6g} {high:.6g} {start:.6e} {RAMP:.3e} {RAMP:.3e} "
                    f"{width:.6e} {2 * NEVER:.3g} ]")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def stop_and_return(point, band, code, vstart, held, latency="longest"):
    period = point.period
    level = point.vdd / 2
    settle_cap = loop.ARM + loop.LOCK_LIMIT + loop.FINAL_CYCLES * period
    run_cap = settle_cap + STOP + 2 * DIVIDE * period + 8 * HK_PERIOD + (RELOCK_CYCLES + 40) * period
    session = loop.Session(point, "stop", stop_deck(point, band, code, vstart, run_cap, held), PROBES, SIGNALS)
    result = {}

    # lock
    waves, _, (settled, static, reason), _ = loop.settle(session, point, vstart)
    result["lock"] = settled
    result["lock_static"] = static
    if settled is None:
        print(f"before the stop: {reason}", file=sys.stderr)
    now = waves["time"][-1]
    recent = waves["time"] > now - loop.FINAL_CYCLES * period
    vlock = float(np.mean(waves["vctrl"][recent]))
    result["vlock"] = vlock

    # For the longest latency the stop comes just after a ref_div toggle, and
    # for the shortest a few cycles before one. Either way it falls in the
    # middle of the held phase.
    try:
        seen = toggles(waves, level)
    except ValueError as error:
        session.close(check=False)
        raise SystemExit(f"ref_div: {error}") from None
    if seen.size < 2:
        session.close(check=False)
        raise SystemExit("ref_div does not toggle while locked")
    spacing = DIVIDE / 2 * period
    if abs(float(np.median(np.diff(seen))) - spacing) > 0.05 * spacing:
        session.close(check=False)
        raise SystemExit(f"ref_div toggles {np.median(np.diff(seen)) * 1e9:.2f} ns apart, not {spacing * 1e9:.2f} ns")
    expected = seen[-1] + spacing * np.ceil((now + 2 * period - seen[-1]) / spacing)
    delay = period / 2
    phase = period / 4 if held == "high" else 3 * period / 4
    if latency == "longest":
        cycle = int(np.ceil((expected - delay - phase) / period))
    else:
        cycle = int(np.floor((expected + spacing - 3 * period - delay - phase) / period))
    stop_at = delay + cycle * period + phase
    return_at = stop_at + STOP
    alter_pulse(session, "vgate", 0, 1, stop_at - RAMP / 2, STOP - RAMP)
    result["stop_at"], result["return_at"] = stop_at, return_at

    # detection
    waves = session.run_to(stop_at + 2 * period)
    seen = toggles(waves, level)
    last = float(seen[seen < stop_at + period][-1])
    if not expected - 2 * period < last < stop_at:
        session.close(check=False)
        raise SystemExit(f"the last ref_div toggle at {last * 1e9:.3f} ns is not the one aimed at "
                         f"({expected * 1e9:.3f} ns) before the stop at {stop_at * 1e9:.3f} ns")
    grid = first_edge(last, latency)
    span = int(np.ceil((return_at + 2 * DIVIDE * period - grid) / HK_PERIOD)) + 12
    hold, _ = monitor_controls(seen[seen <= last], grid, span)
    if hold is None:
        session.close(check=False)
        raise SystemExit("the logic model does not see the loss")
    alter_pulse(session, "vpdh", 0, -point.vdd, hold, NEVER)
    alter_pulse(session, "vcphh", 0, point.vdd, hold, NEVER)
    print(f"last ref_div toggle {last * 1e9:.2f} ns, stop {stop_at * 1e9:.2f} ns, "
          f"hold {hold * 1e9:.2f} ns, return {return_at * 1e9:.2f} ns", file=sys.stderr)

    # return: run until the logic would re-arm
    now = return_at + period
    rearm = None
    while rearm is None:
        waves = session.run_to(now)
        seen = toggles(waves, level)
        hold_check, rearm = monitor_controls(seen, grid, span)
        if hold_check != hold:
            session.close(check=False)
            raise SystemExit(f"the logic model moved the hold to {hold_check}")
        if rearm is not None and rearm <= now:
            session.close(check=False)
            raise SystemExit(f"re-arm at {rearm * 1e9:.2f} ns is already behind the run ({now * 1e9:.2f} ns)")
        if rearm is None:
            if now > return_at + 2 * DIVIDE * period + 4 * HK_PERIOD:
                session.close(check=False)
                raise SystemExit("ref_div does not toggle twice after the return")
            now += CHUNK_CYCLES * period
    alter_pulse(session, "vpdh", 0, -point.vdd, hold, rearm - hold)
    alter_pulse(session, "vcphh", 0, point.vdd, hold, rearm - hold)
    result["hold"], result["rearm"] = hold, rearm
    print(f"re-arm {rearm * 1e9:.2f} ns", file=sys.stderr)

    # relock, checked every CHUNK_CYCLES once the run covers enough cycles
    cap = rearm + RELOCK_CYCLES * period
    now = rearm + loop.FINAL_CYCLES * period
    while True:
        waves = session.run_to(now)
        try:
            times, errors = loop.errors_after(waves, level, return_at, period)
        except ValueError as error:
            times, errors = None, None
            relock, static, reason = None, float("nan"), f"no relock: {error}"
        else:
            relock, static, reason = loop.judge_lock(times, errors, loop.flag_reader(waves, level), return_at)
        if relock is not None or now >= cap:
            break
        now = min(now + CHUNK_CYCLES * period, cap)
    session.close()
    result.update(relock=relock, relock_static=static, reason=reason, waves=waves,
                  last_error=float(errors[-1]) if errors is not None and errors.size else float("nan"))
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=spice_env.CORNERS)
    parser.add_argument("--fref", type=float, default=600.0)
    parser.add_argument("--held", choices=("high", "low"), default="high")
    parser.add_argument("--latency", choices=("longest", "shortest"), default="longest",
                        help="detection latency of the logic (design runs)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "stop_return" / "run"))
    options = parser.parse_args()
    point = Point(options.corner, options.fref, options.folder)
    started = time.time()

    # fit, arm point and start as in the loop bench
    params, arm = loop.arm_point(point)
    if arm["band"] is None or arm["preset_code"] is None:
        raise SystemExit("the RTL around the plant never armed the detector, so there is no lock to stop")
    band, code = arm["band"], arm["preset_code"]
    vstart = params.preset_v[code]
    print(f"RTL arm: band {band}, preset code {code} at {vstart:.4f} V", file=sys.stderr)

    result = stop_and_return(point, band, code, vstart, options.held, options.latency)
    waves = result["waves"]
    level = point.vdd / 2
    end = waves["time"][-1]
    until = result["return_at"] + result["relock"] if result["relock"] is not None else end
    try:
        moved = excursion(waves["time"], waves["vctrl"], result["vlock"], result["stop_at"], until)
        after = shortest_pulse(waves, ("cmd", "wrs"), level, result["return_at"], end, point.period)
        around = shortest_pulse(waves, ("cmd", "wrs"), level, result["stop_at"] - STOP_PULSE_CYCLES * point.period,
                                result["return_at"] + STOP_PULSE_CYCLES * point.period, point.period)
        flags = loop.window_flags(waves["time"], waves["low"], waves["high"], level,
                                  result["stop_at"], result["rearm"])
    except ValueError as error:
        raise SystemExit(f"unreadable result: {error}") from None
    if flags[0] or flags[1]:
        print("a window flag rose while the detector was gated; the logic would park vctrl at the arm "
              "code's preset level then, which this run does not do", file=sys.stderr)
    if result["relock"] is None:
        print(result["reason"], file=sys.stderr)

    print(f"band = {band}")
    print(f"preset_code = {code}")
    print(f"held = {options.held}")
    print(f"latency = {options.latency}")
    print(f"lock_ns = " + (f"{result['lock'] * 1e9:.2f}" if result["lock"] is not None else "no lock"))
    print(f"vlock_v = {result['vlock']:.4f}")
    print(f"hold_ns = {(result['hold'] - result['return_at']) * 1e9:.2f}")
    print(f"rearm_ns = {(result['rearm'] - result['return_at']) * 1e9:.2f}")
    print(f"vctrl_excursion_mv = {moved * 1e3:.1f}")
    print(f"shortest_pulse_pct = {after:.1f}")
    print(f"stop_pulse_pct = {around:.1f}")
    if result["relock"] is not None:
        print(f"relock_ns = {result['relock'] * 1e9:.2f}")
        print(f"relock_error_ps = {result['relock_static'] * 1e12:.2f}")
    else:
        print(f"relock_ns = no relock, {(end - result['return_at']) * 1e9:.1f} ns run after the return, "
              f"last error {result['last_error'] * 1e12:.1f} ps")
    print(f"cpu_s = {point.cpu:.1f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
