# ==============================================================================
# logic_cases.py : self-checking cases of the logic around the plant
# ==============================================================================
"""cocotb cases of rtl/dll_ctrl.sv closed around model.plant.Plant.

The parameter sets come from the committed sets file of the model, or from
the file named by LOGIC_SETS. Every case fails on any rule breach that the
plant records in its events list, and on any arm of the detector whose line
delay lies outside the plant's first-pair range less ARM_MARGIN periods at
either end.
"""

import dataclasses
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from scipy.optimize import brentq

from harness import HOST_IDLE, Loop
from model import loop as equations
from model.params import BANDS, STAGES, TRIM_START, load_sets
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
HK_HZ = 25e6
COLD_BUDGET = 150          # cycles, reset release to locked
RELOCK_BUDGET = 25         # cycles, reference return to locked
STATIC_ERROR = 30e-12      # the specification's static phase error limit
LOSS_SEEN = 12             # cycles from a stop to cp_hold
TRIM_CYCLES = 12 * (8 * (16 + 1024) + 8) + 200
TRIM_MARGIN = 3            # counts, the trim rule's dead band
ARM_MARGIN = 0.1           # periods kept from both ends of the first-pair range at an arm
EDGE_SHIFT = 2e-3          # volts between an arm level and the window edge it crosses

# even, odd and leg codes of two positions, as the interpolator defines them
EXAMPLE_CODES = {16: (0b0001, 0b0010, 0b00000000), 40: (0b0100, 0b0100, 0b11111111)}


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def parameter_sets():
    path = os.environ.get("LOGIC_SETS")
    return load_sets(path) if path else load_sets()


def nominal():
    return parameter_sets()["nominal"]


def band_of(code):
    return bin(code & 0x7F).count("1")


def codes_count(params):
    return len(params.preset_v)


def scenarios(low=400e6, high=600e6, step=1e6):
    """Every parameter set, nominal first, with reference frequencies from low to high."""
    sets = parameter_sets()
    names = ["nominal"] + [name for name in sets if name != "nominal"]
    for name in names:
        for fref in np.arange(low, high + 1, step):
            yield name, sets[name], float(fref)


def stretched(params, fref, periods):
    """The set with every line delay scaled so that band 0 at preset code 0
    is `periods` long at fref."""
    delay = equations.line_delay(params, params.preset_v[0], 0)
    scale = periods / (fref * delay)
    line = dataclasses.replace(params.line, delay_s=params.line.delay_s * scale)
    source = dict(params.source, run=f"{params.source['run']}, line delays scaled by {scale:.4f}")
    return dataclasses.replace(params, line=line, source=source)


def level_for(params, band, delay):
    """vctrl at which the band's delay is `delay`, on the line's measured grid."""
    low, high = params.line.vctrl_v[0], params.line.vctrl_v[-1]
    return brentq(lambda vctrl: equations.line_delay(params, vctrl, band) - delay, low, high, xtol=1e-7)


def laddered(params, fref, lengths, spacing=5e-3):
    """The set with its preset levels replaced: the first codes at the line
    lengths given in periods of fref in band 0, each further code `spacing`
    volts under the one before."""
    levels = [level_for(params, 0, periods / fref) for periods in lengths]
    while len(levels) < codes_count(params):
        levels.append(levels[-1] - spacing)
    source = dict(params.source, run=f"{params.source['run']}, preset levels replaced")
    return dataclasses.replace(params, preset_v=tuple(levels), source=source)


def settled_vctrl(params, band, fref):
    """vctrl at which the loop settles in a band, where the detector's offset
    leaves the line offset/gain short of the period; None outside the line."""
    detector = params.detector
    return equations.lock_vctrl(params, band, 1 / fref - detector.offset_s / detector.gain)


# ------------------------------------------------------------------------------
# Expected walks of the arm procedure and of the window
# ------------------------------------------------------------------------------

def tap_word(delay, period, duty=0.5):
    """Tap sampler word for a steady line delay, as the plant captures it:
    bit k - 1 is tap k at a tap 0 rising edge."""
    word = 0
    for tap in range(1, STAGES + 1):
        if (-tap * delay / STAGES) % period < duty * period:
            word |= 1 << (tap - 1)
    return word


def reading(word, short_end=False):
    """Class of a sample word: arm, short or long. short_end marks a read on
    a preset at the last code below the top band, where an arm word also
    needs tap 4 high (the line at T or more) and counts as short without it."""
    if short_end and not word & 0b1000:
        return "short"
    if word & 0b10000 and not word & 0b111:
        return "arm"
    return "short" if not word & 0b11111 else "long"


def arm_walk(params, fref, duty=0.5, band=0, code=0, held=None):
    """The arm procedure from (band, code) on the settled preset levels. With
    `held` (a vctrl) it is a relock whose first read is on the held vctrl.
    Returns (end, band, code); end is "arm", "failed" (a search) or
    "fallback" (a relock that goes back to a search behind closed gates)."""
    last = codes_count(params) - 1
    direction = None
    preset = held is None
    while True:
        level = params.preset_v[code] if preset else held
        short_end = preset and code == last and band != BANDS - 1
        kind = reading(tap_word(equations.line_delay(params, level, band), 1 / fref, duty), short_end)
        if kind == "arm":
            return "arm", band, code
        longer = kind == "short"
        band_move = code == (last if longer else 0)
        range_end = band_move and band == (BANDS - 1 if longer else 0)
        if range_end or (direction is not None and direction != longer) or (held is not None and band_move):
            return ("failed" if held is None else "fallback"), band, code
        if band_move:
            # a short read at the last code goes straight to the top band
            band = BANDS - 1 if longer else band - 1
        else:
            code += 1 if longer else -1
        if preset:
            direction = longer
        preset = True


def window_walk(params, fref, band):
    """Band that the window flags step to after an arm in `band`, where the
    loop holds the period inside the window, or None where the logic must
    give up (a band end or a step back)."""
    low, high = equations.window(params)
    direction = None
    while True:
        vctrl = settled_vctrl(params, band, fref)
        if vctrl is not None and low < vctrl < high:
            return band
        if vctrl is None:
            # a band too short at every vctrl rails vctrl low
            upward = equations.line_delay(params, params.line.vctrl_v[0], band) < 1 / fref
        else:
            upward = vctrl <= low
        if band == (BANDS - 1 if upward else 0) or (direction is not None and direction != upward):
            return None
        band += 1 if upward else -1
        direction = upward


def expected(params, fref, duty=0.5):
    """Cold start outcome: (arm band, arm code, final band), the final band
    None where the window gives up, or None where the search fails."""
    end, band, code = arm_walk(params, fref, duty)
    if end != "arm":
        return None
    return band, code, window_walk(params, fref, band)


def holding_band(params, fref):
    """Band in which a cold start locks, or None."""
    outcome = expected(params, fref)
    return None if outcome is None else outcome[2]


def fallback_frequencies(params):
    """A lock frequency and a second frequency at which the relock from the
    held codes falls back to a search, and the search locks in another band."""
    grid = sorted(np.arange(300e6, 700e6 + 1, 5e6), key=lambda fref: abs(fref - 500e6))
    for first in (600e6, 400e6, 500e6):
        outcome = expected(params, first)
        if outcome is None or outcome[2] is None:
            continue
        _, code, band = outcome
        held = settled_vctrl(params, band, first)
        for second in grid:
            other = holding_band(params, second)
            if other is None or other == band:
                continue
            end, relock_band, _ = arm_walk(params, second, band=band, code=code, held=held)
            low, high = equations.window(params)
            vctrl = settled_vctrl(params, relock_band, second)
            if end == "fallback" or vctrl is None or not low < vctrl < high:
                return first, float(second)
    return None


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Recorder:
    """Per-cycle checks, the detector's arms and a short trace for the log.
    arms holds (cycle, band, preset code, line delay in periods) of each arm
    that the plant records."""

    def __init__(self, loop):
        self.loop = loop
        self.trace = []
        self.faults = []
        self.arms = []
        self.band = None
        self._records = []
        loop.watchers.append(self)

    def __call__(self, loop):
        controls, plant = loop.controls, loop.plant
        state = loop.state
        locked = loop.value("locked")
        row = (loop.cycle, state, controls["band"], controls["preset_code"], controls["preset"],
               controls["pd_enable"], controls["cp_hold"], round(plant.vctrl, 4),
               round(plant.error_s * 1e12, 1), locked, plant.cmd_open, plant.wrs_open)
        self.trace.append(row)
        del self.trace[:-400]

        # one period, never two
        if locked and abs(plant.error_s) > 0.25 / plant.fref_hz:
            self.fault(f"locked with the line {plant.delay_s * plant.fref_hz:.2f} periods long")

        # R3: band search and band jumps only behind closed gates
        band = band_of(controls["band"])
        if self.band is not None and abs(band - self.band) > 1 and (plant.cmd_open or plant.wrs_open):
            self.fault(f"band {self.band} to {band} with a gate open")
        if state == "search" and band != self.band and (plant.cmd_open or plant.wrs_open):
            self.fault("band step of the arm procedure with a gate open")
        self.band = band

        # preset open whenever the detector is enabled: the sequencer opens
        # it on the edge that enables the detector, never later
        if controls["pd_enable"] and controls["preset"]:
            self.fault("detector enabled with preset closed")

        # every arm inside the first-pair range, ARM_MARGIN from both ends
        for record in plant.arms[len(self._records):]:
            low, high = equations.pairing_range(plant.params, plant.fref_hz, plant.input_duty)
            low, high = low * plant.fref_hz, high * plant.fref_hz
            self._records.append((record, plant.fref_hz))
            self.arms.append((loop.cycle, record["band"], record["preset_code"], record["delay_t"]))
            if not low + ARM_MARGIN <= record["delay_t"] <= high - ARM_MARGIN:
                self.fault(f"armed at {record['delay_t']:.3f} periods, first-pair range {low:.3f} to {high:.3f}")

    def fault(self, text):
        if len(self.faults) < 20:
            self.faults.append(f"cycle {self.loop.cycle}: {text}")

    def check(self, log):
        # the first pair after each arm is tap 0(n + 1) against tap 8(n)
        for record, fref in self._records:
            error = record["pair_error_s"]
            if error is not None and abs(error) * fref >= 0.5:
                self.fault(f"first pair after the arm at {record['time_s'] * 1e9:.1f} ns is "
                           f"{error * fref:+.2f} periods apart")
        events = self.loop.plant.events
        if events or self.faults:
            for row in self.trace[-60:]:
                log.info("trace %s", row)
        assert not events, f"plant events: {events[:5]}"
        assert not self.faults, f"rule breaches: {self.faults[:5]}"


async def start_loop(dut, params, fref, cmd=0, wrs=0, **plant_options):
    plant = Plant(params, fref, hk_hz=HK_HZ, **plant_options)
    loop = Loop(dut, plant)
    recorder = Recorder(loop)
    await loop.reset()
    dut.cmd_position.value = cmd
    dut.wrs_position.value = wrs
    dut.start.value = 1
    return loop, recorder


async def lock(dut, params, fref, budget=COLD_BUDGET, **options):
    """Cold start; returns the loop, its recorder and the cycles to lock."""
    loop, recorder = await start_loop(dut, params, fref, **options)
    cycles = await loop.run(budget, until=lambda loop: loop.value("locked"))
    name = params.source["corner"]
    assert loop.value("locked"), f"{name} at {fref / 1e6:.0f} MHz: no lock within {budget} cycles"
    assert abs(loop.plant.error_s) < STATIC_ERROR, \
        f"{name} at {fref / 1e6:.0f} MHz: error {loop.plant.error_s * 1e12:.1f} ps at lock"
    return loop, recorder, cycles


async def settle_gates(loop, cycles=400):
    """Run until both gates are open on the requested positions."""
    dut = loop.dut
    done = await loop.run(cycles, until=lambda loop: loop.plant.cmd_open and loop.plant.wrs_open and
                          loop.plant.cmd_position == dut.cmd_position.value.to_unsigned() and
                          loop.plant.wrs_position == dut.wrs_position.value.to_unsigned())
    assert loop.plant.cmd_open and loop.plant.wrs_open, "gates not open after lock"
    return done


def codes(loop):
    controls = loop.controls
    return (controls["band"], controls["preset_code"], tuple(controls["trim"]), loop.plant.cmd_position,
            loop.plant.wrs_position)


async def stop_reference(loop):
    """Stop the reference and wait until the logic holds."""
    loop.plant.reference_running = False
    cycles = await loop.run(LOSS_SEEN, until=lambda loop: loop.controls["cp_hold"] and
                            not loop.controls["pd_enable"])
    assert loop.controls["cp_hold"] and not loop.controls["pd_enable"], \
        f"no hold within {LOSS_SEEN} cycles of the stop"
    return cycles


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

async def cold_start(dut, fref):
    """Cold start with every parameter set: the search arms at the band and
    code that the set's preset levels give, inside the first-pair range, and
    the loop locks at one period in the band that holds it inside the window.
    Where no band does, the logic must end in search_failed without a lock."""
    failures = []
    for name, params in parameter_sets().items():
        try:
            outcome = expected(params, fref)
            if outcome is None or outcome[2] is None:
                loop, recorder = await start_loop(dut, params, fref)
                locked = []
                loop.watchers.append(lambda loop: locked.append(loop.value("locked")))
                await loop.run(COLD_BUDGET * 2, until=lambda loop: loop.value("search_failed"))
                assert loop.value("search_failed") and not any(locked), \
                    "no band holds the period, and no search_failed"
                recorder.check(dut._log)
                dut._log.info("%s at %.0f MHz: no band holds the period, search_failed", name, fref / 1e6)
                continue
            band, code, final = outcome
            loop, recorder, cycles = await lock(dut, params, fref, cmd=21, wrs=42)
            assert recorder.arms, "locked without an arm"
            _, armed_band, armed_code, periods = recorder.arms[0]
            assert (armed_band, armed_code) == (band, code), \
                f"armed in band {armed_band} at code {armed_code}, band {band} code {code} expected"
            assert band_of(loop.controls["band"]) == final, \
                f"locked in band {band_of(loop.controls['band'])}, band {final} expected"
            await settle_gates(loop)
            await loop.run(40)
            assert loop.value("locked"), "lock lost after the gates opened"
            assert not loop.value("search_failed")
            recorder.check(dut._log)
            dut._log.info("%s at %.0f MHz: armed at code %d in band %d at %.3f periods, lock in %d cycles, "
                          "band %d, vctrl %.3f V, error %.2f ps", name, fref / 1e6, armed_code, armed_band,
                          periods, cycles, band_of(loop.controls["band"]), loop.plant.vctrl,
                          loop.plant.error_s * 1e12)
        except AssertionError as error:
            failures.append(f"{name}: {error}")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def cold_start_400(dut):
    await cold_start(dut, 400e6)


@cocotb.test()
async def cold_start_500(dut):
    await cold_start(dut, 500e6)


@cocotb.test()
async def cold_start_600(dut):
    await cold_start(dut, 600e6)


@cocotb.test()
async def cold_start_input_duty(dut):
    """Cold start with 48 % and 52 % input duty, which moves the taps that the
    arm procedure and the lock pattern read."""
    for fref in (400e6, 500e6, 600e6):
        for duty in (0.48, 0.52):
            loop, recorder, cycles = await lock(dut, nominal(), fref, input_duty=duty)
            await loop.run(40)
            assert loop.value("locked"), f"lock lost at {duty:.0%} duty and {fref / 1e6:.0f} MHz"
            recorder.check(dut._log)


@cocotb.test()
async def start_low_gates_then_powers_down(dut):
    """start low closes both output gates before the bias goes down."""
    loop, recorder, _ = await lock(dut, nominal(), 500e6, cmd=5, wrs=60)
    await settle_gates(loop)
    dut.start.value = 0
    order = []
    loop.watchers.append(lambda loop: order.append((loop.controls["bias_enable"],
                                                    loop.plant.cmd_open or loop.plant.wrs_open)))
    await loop.run(40, until=lambda loop: not loop.controls["bias_enable"])
    assert not loop.controls["bias_enable"], "bias still enabled 40 cycles after start went low"
    assert not any(gate for bias, gate in order if not bias), "bias went down with a gate open"
    assert not loop.value("locked") and not loop.controls["pd_enable"]
    await loop.run(10)
    recorder.check(dut._log)


@cocotb.test()
async def slow_line_never_two_periods(dut):
    """The plant starts at vctrl = 0 with a line several periods long; the
    preset and the search bring it to one period. Where band 0 at preset code
    0 is already beyond two periods, no code arms and the detector is never
    enabled."""
    params = nominal()

    # slow start at the top of the range
    fref = 600e6
    plant = Plant(params, fref, hk_hz=HK_HZ)
    assert plant.delay_s > 2 / fref, \
        f"the plant starts at {plant.delay_s * fref:.2f} periods, so the case tests nothing"
    loop, recorder, cycles = await lock(dut, params, fref)
    await loop.run(100)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)

    # every code beyond two periods
    fref = 2.2 / equations.line_delay(params, params.preset_v[0], 0)
    loop, recorder = await start_loop(dut, params, fref)
    await loop.run(COLD_BUDGET * 2, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), "no search_failed with every code beyond two periods"
    enabled = [row for row in recorder.trace if row[5]]
    assert not enabled, f"detector enabled at cycle {enabled[0][0]}"
    await loop.run(50)
    assert not loop.value("locked")
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Arm procedure
# ------------------------------------------------------------------------------

@cocotb.test()
async def arm_classes(dut):
    """The search arms at the code that the tap pattern classes give, from a
    line far below 0.8 periods at code 0 up to several periods, at 48 % and
    52 % input duty; from 1.33 periods on no code arms, the logic ends in
    search_failed and the detector is never enabled. The line delays are
    scaled so that band 0 at code 0 is the given length at 500 MHz."""
    fref = 500e6
    failures = []
    for duty in (0.48, 0.52):
        for periods in (0.5, 0.75, 0.9, 1.05, 1.25, 1.45, 1.9, 2.1, 2.5, 3.5):
            params = stretched(nominal(), fref, periods)
            loop, recorder = await start_loop(dut, params, fref, input_duty=duty)
            await loop.run(COLD_BUDGET, until=lambda loop: loop.controls["pd_enable"] or loop.value("search_failed"))
            armed = (band_of(loop.controls["band"]), loop.controls["preset_code"]) \
                if loop.controls["pd_enable"] else None
            failed = bool(loop.value("search_failed"))
            end, band, code = arm_walk(params, fref, duty)
            wanted = (band, code) if end == "arm" else None
            if armed != wanted or failed != (wanted is None):
                failures.append(f"{periods} periods at {duty:.0%} duty: armed at {armed}, search_failed {failed},"
                                f" {wanted} expected")
            try:
                recorder.check(dut._log)
            except AssertionError as error:
                failures.append(f"{periods} periods at {duty:.0%} duty: {error}")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def arm_class_ends_lock(dut):
    """An arm at either end of the arm class, 0.82 and 1.3 periods, locks at
    one period at 400 and 600 MHz. The case replaces the nominal set's preset
    levels: code 0 at 0.7 periods and code 1 at the length under test, so
    the search arms at code 1."""
    failures = []
    for fref in (400e6, 600e6):
        for periods in (0.82, 1.3):
            params = laddered(nominal(), fref, (0.7, periods))
            try:
                loop, recorder, cycles = await lock(dut, params, fref)
                assert recorder.arms and recorder.arms[0][2] == 1, f"arms {recorder.arms[:3]}, code 1 expected"
                await loop.run(100)
                assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR, "lock lost"
                recorder.check(dut._log)
                dut._log.info("%.0f MHz, armed at %.3f periods: lock in %d cycles", fref / 1e6,
                              recorder.arms[0][3], cycles)
            except AssertionError as error:
                failures.append(f"{periods} periods at {fref / 1e6:.0f} MHz: {error}")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def arm_reversal_sets_search_failed(dut):
    """A preset ladder with a gap, code 0 short of 0.8 periods and code 1
    beyond 1.33, would swing between two codes; the search stops at the
    first step back with search_failed and never enables the detector. The
    nominal set's preset levels are replaced to make the gap."""
    fref = 500e6
    params = laddered(nominal(), fref, (0.7, 1.45))
    loop, recorder = await start_loop(dut, params, fref)
    visited = []
    loop.watchers.append(lambda loop: visited.append((loop.state, loop.controls["preset_code"],
                                                      loop.controls["pd_enable"])))
    cycles = await loop.run(COLD_BUDGET, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), f"no search_failed within {COLD_BUDGET} cycles"
    stepped = compressed([code for state, code, _ in visited if state == "search"])
    assert stepped == [0, 1], f"codes {stepped}, 0 then 1 expected"
    assert not any(enable for _, _, enable in visited), "detector enabled"
    await loop.run(2)
    assert loop.value("irq"), "no interrupt on search_failed"
    dut._log.info("search_failed after %d cycles, codes %s", cycles, stepped)
    recorder.check(dut._log)


@cocotb.test()
async def search_out_of_bands(dut):
    """A period longer than the longest band at the last code sets
    search_failed after every code of band 0 and the top band at the last code."""
    params = nominal()
    last = codes_count(params) - 1
    fref = 0.7 / equations.line_delay(params, params.preset_v[last], BANDS - 1)
    loop, recorder = await start_loop(dut, params, fref)
    walk = []
    loop.watchers.append(lambda loop: walk.append((band_of(loop.controls["band"]), loop.controls["preset_code"]))
                         if loop.state == "search" else None)
    cycles = await loop.run(COLD_BUDGET, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), f"no search_failed within {COLD_BUDGET} cycles"
    walk = compressed(walk)
    wanted = [(0, code) for code in range(last + 1)] + [(BANDS - 1, last)]
    assert walk == wanted, f"walk {walk}"
    await loop.run(2)
    assert loop.value("irq"), "no interrupt on search_failed"
    await loop.run(50)
    assert not loop.value("locked")
    assert not loop.controls["pd_enable"] and not loop.plant.cmd_open and not loop.plant.wrs_open
    dut._log.info("search_failed after %d cycles at %.0f MHz", cycles, fref / 1e6)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def window_edge_point(falling):
    """First set and frequency, nominal first, whose cold start arms at a level
    from which vctrl falls (or rises) to a lock inside the window; returns
    (name, params, fref, band, code, lock vctrl)."""
    for name, params, fref in scenarios(step=10e6):
        outcome = expected(params, fref)
        if outcome is None or outcome[2] is None or outcome[0] != outcome[2]:
            continue
        band, code, _ = outcome
        vctrl = settled_vctrl(params, band, fref)
        if (vctrl < params.preset_v[code]) == falling and abs(vctrl - params.preset_v[code]) > 10 * EDGE_SHIFT:
            return name, params, fref, band, code, vctrl
    return None


async def arm_beyond_edge(dut, params, fref, band, code):
    """Cold start of a set whose arm level lies just beyond a window edge."""
    loop, recorder, cycles = await lock(dut, params, fref)
    assert not loop.value("search_failed")
    assert recorder.arms and recorder.arms[0][1:3] == (band, code), f"arms {recorder.arms[:3]}"
    assert band_of(loop.controls["band"]) == band, f"band stepped to {band_of(loop.controls['band'])}"
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)
    return cycles


@cocotb.test()
async def arm_at_window_top(dut):
    """M10: the arm level lies at the top of the window and the loop falls from
    it into the window. The fitted sets arm well inside the window, so the
    case moves the monitor's upper threshold to EDGE_SHIFT below the arm
    level: the monitor flags high through the search, the flags still in the
    synchronisers at the arm must not step the band, and the loop must lock
    in the armed band."""
    point = window_edge_point(falling=True)
    assert point, "no set arms above its lock point from 400 to 600 MHz"
    name, params, fref, band, code, vctrl = point
    top = params.preset_v[code] - EDGE_SHIFT
    params = dataclasses.replace(params, high_offset_v=top - params.vhigh_v)
    cycles = await arm_beyond_edge(dut, params, fref, band, code)
    dut._log.info("%s at %.0f MHz: armed at code %d (%.3f V) under a window top of %.3f V, lock at %.3f V "
                  "in %d cycles", name, fref / 1e6, code, params.preset_v[code], top, vctrl, cycles)


@cocotb.test()
async def arm_at_window_bottom(dut):
    """M10: the arm level lies at the bottom of the window and the loop rises
    from it into the window. A cold search on the fitted ladders arms from
    the short side, so the case replaces the nominal set's preset levels:
    code 0 at 0.7 and code 1 at 1.2 periods at 500 MHz, the others longer.
    The monitor's lower threshold is put EDGE_SHIFT above the code 1 level:
    the monitor flags low through the search, the flags still in the
    synchronisers at the arm must not step the band, and the loop must lock
    in band 0."""
    fref = 500e6
    params = laddered(nominal(), fref, (0.7, 1.2))
    vctrl = settled_vctrl(params, 0, fref)
    bottom = params.preset_v[1] + EDGE_SHIFT
    assert vctrl is not None and bottom + 10 * EDGE_SHIFT < vctrl < equations.window(params)[1], \
        f"lock at {vctrl} V does not lie inside a window from {bottom:.3f} V"
    params = dataclasses.replace(params, low_offset_v=bottom - params.vlow_v)
    cycles = await arm_beyond_edge(dut, params, fref, 0, 1)
    dut._log.info("armed at code 1 (%.3f V) under a window bottom of %.3f V, lock at %.3f V in %d cycles",
                  params.preset_v[1], bottom, vctrl, cycles)


def band_pair():
    """Set, nominal first, frequency and armed band whose lock and the next
    band's lock lie furthest apart, both inside the window."""
    choice = None
    for name, params, fref in scenarios(step=10e6):
        if choice is not None and choice[0] != name:
            break
        outcome = expected(params, fref)
        if outcome is None or outcome[2] is None or outcome[0] != outcome[2] or outcome[0] == BANDS - 1:
            continue
        band = outcome[0]
        lower, upper = settled_vctrl(params, band, fref), settled_vctrl(params, band + 1, fref)
        low, high = equations.window(params)
        if upper is None or not low < lower < upper < high:
            continue
        if choice is None or upper - lower > choice[5] - choice[4]:
            choice = (name, params, fref, band, lower, upper)
    return choice


@cocotb.test()
async def window_steps_armed_band(dut):
    """DR1: the armed band holds the period only under the window, so the
    window flag steps it up by one and the loop locks in the band above. The
    fitted sets hold every frequency inside the window, so the case moves
    the monitor's lower threshold to half way between the two bands' locks."""
    choice = band_pair()
    assert choice, "no set locks two adjacent bands inside the window from 400 to 600 MHz"
    name, params, fref, band, lower, upper = choice
    bottom = (lower + upper) / 2
    params = dataclasses.replace(params, low_offset_v=bottom - params.vlow_v)
    loop, recorder, cycles = await lock(dut, params, fref)
    assert band_of(loop.controls["band"]) == band + 1, \
        f"locked in band {band_of(loop.controls['band'])}, band {band + 1} expected"
    assert bottom < loop.plant.vctrl
    await loop.run(40)
    assert loop.value("locked")
    dut._log.info("%s at %.0f MHz: band %d under a window bottom of %.4f V, lock in band %d after %d cycles",
                  name, fref / 1e6, band, bottom, band + 1, cycles)
    recorder.check(dut._log)


@cocotb.test()
async def window_hole_sets_search_failed(dut):
    """A window too narrow for either of two adjacent bands sends the band up
    and then back; the logic stops at the step back with search_failed. The
    set is chosen as in window_steps_armed_band, and both thresholds are put
    a third of the way in from the two bands' locks."""
    choice = band_pair()
    assert choice, "no set locks two adjacent bands inside the window from 400 to 600 MHz"
    name, params, fref, band, lower, upper = choice
    gap = upper - lower
    params = dataclasses.replace(params, low_offset_v=lower + gap / 3 - params.vlow_v,
                                 high_offset_v=upper - gap / 3 - params.vhigh_v)
    loop, recorder = await start_loop(dut, params, fref)
    bands, locked = [], []
    loop.watchers.append(lambda loop: (bands.append(band_of(loop.controls["band"])),
                                       locked.append(loop.value("locked"))))
    await loop.run(2 * COLD_BUDGET, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), "no search_failed with a window between two bands"
    assert not any(locked)
    walk = compressed(bands)
    assert walk == list(range(band + 1)) + [band + 1], f"bands {walk}, up to {band + 1} expected"
    dut._log.info("%s at %.0f MHz: window of %.1f mV between bands %d and %d, search_failed after %d cycles",
                  name, fref / 1e6, 1e3 * gap / 3, band, band + 1, len(bands))
    recorder.check(dut._log)


@cocotb.test()
async def window_steps_band(dut):
    """DR1: a reference that drifts down pulls vctrl under the window; the band
    steps up by one and the loop relocks. The drift goes down from the first
    point, nominal set first, that locks in a band below band 7."""
    first = next(((name, params, fref) for name, params, fref in scenarios(step=10e6)
                  if holding_band(params, fref) is not None and holding_band(params, fref) < BANDS - 1), None)
    assert first is not None, "no set locks below band 7 from 400 to 600 MHz"
    name, params, start = first
    loop, recorder, _ = await lock(dut, params, start)
    band = band_of(loop.controls["band"])
    dut.irq_clear.value = 1
    await loop.run(1)
    dut.irq_clear.value = 0

    def ramp(loop):
        if loop.plant.fref_hz > 200e6 and band_of(loop.controls["band"]) == band:
            loop.plant.fref_hz -= 0.5e6

    loop.watchers.append(ramp)
    await loop.run(1000, until=lambda loop: band_of(loop.controls["band"]) != band)
    loop.watchers.remove(ramp)
    assert band_of(loop.controls["band"]) == band + 1, \
        f"band {band} to {band_of(loop.controls['band'])} at {loop.plant.fref_hz / 1e6:.1f} MHz"
    cycles = await loop.run(2 * RELOCK_BUDGET, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), "no relock after the band step"
    assert loop.value("irq"), "no interrupt on the band step"
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    dut._log.info("%s: band %d to %d at %.1f MHz, relock in %d cycles", name, band, band + 1,
                  loop.plant.fref_hz / 1e6, cycles)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

async def relock_from_held(loop, held, budget):
    """Return the reference and follow the relock: the arm procedure from the
    held codes, no search behind closed gates. Returns the cycles to lock and
    the states passed."""
    loop.plant.reference_running = True
    states = []
    cycles = await loop.run(budget, until=lambda loop: states.append(loop.state) or loop.value("locked"))
    assert loop.value("locked"), f"no relock within {budget} cycles of the return, states {compressed(states)}"
    assert "close" not in states, f"relock fell back to a search, states {compressed(states)}"
    assert "search" in states and "arm" in states, f"relock without the arm procedure, states {compressed(states)}"
    assert codes(loop)[:3] == held[:3], f"band, preset code or trims changed in the relock: {held} to {codes(loop)}"
    assert not loop.value("ref_lost")
    return cycles, states


async def loss_and_relock(dut, params, fref):
    loop, recorder, _ = await lock(dut, params, fref, cmd=9, wrs=50)
    await settle_gates(loop)
    dut.irq_clear.value = 1
    await loop.run(1)
    dut.irq_clear.value = 0
    await loop.run(1)
    held = codes(loop)

    await stop_reference(loop)
    await loop.run(3)
    assert loop.value("ref_lost") and loop.value("irq"), "ref_lost and irq not raised"
    await loop.run(int(2e-6 * HK_HZ))
    assert codes(loop) == held, f"codes moved in the loss: {held} to {codes(loop)}"
    presets = []
    loop.watchers.append(lambda loop: presets.append(loop.controls["preset"]))
    cycles, _ = await relock_from_held(loop, held, RELOCK_BUDGET)
    assert not any(presets), "preset closed in a relock from the held vctrl"
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)
    return cycles, recorder.arms[-1][3]


@cocotb.test()
async def loss_2us_relock(dut):
    """M11: 2 us without a reference: hold, keep the codes, and relock through
    the arm procedure from the held codes with the first read on the held
    vctrl, inside the first-pair range and within RELOCK_BUDGET cycles."""
    failures = []
    for name, params in parameter_sets().items():
        for fref in (400e6, 500e6, 600e6):
            if holding_band(params, fref) is None:
                dut._log.info("%s at %.0f MHz: no band holds the period, no relock to test", name, fref / 1e6)
                continue
            try:
                cycles, periods = await loss_and_relock(dut, params, fref)
                dut._log.info("%s at %.0f MHz: re-armed at %.3f periods, relock in %d cycles", name, fref / 1e6,
                              periods, cycles)
            except AssertionError as error:
                failures.append(f"{name} at {fref / 1e6:.0f} MHz: {error}")
    assert not failures, "; ".join(failures)


def window_exit(params, fref, span=10e-3, step=5e-6):
    """Time for the held vctrl to leak out of the window from lock at fref, or None."""
    band = holding_band(params, fref)
    if band is None:
        return None
    vctrl = settled_vctrl(params, band, fref)
    low, high = equations.window(params)
    for index in range(int(span / step)):
        vctrl += equations.pump_leak(params, vctrl, True) * step / params.capacitor_f
        if not low <= vctrl <= high:
            return index * step
    return None


@cocotb.test()
async def long_loss_leaks_to_rail(dut):
    """R1, M11: a 10 ms loss lets vctrl leak out of the window; preset parks it
    at the held arm code with the band held, and the return goes through the
    arm procedure from the held codes, its first read on the parked level.
    The loss starts from the set and frequency whose held vctrl leaves the
    window first."""
    exits = []
    for name, params in parameter_sets().items():
        for fref in np.arange(400e6, 600e6 + 1, 20e6):
            time = window_exit(params, fref)
            if time is not None:
                exits.append((time, name, float(fref)))
    assert exits, "no parameter set leaks out of the window within 10 ms, so R1 is not reached"
    _, name, fref = min(exits)
    params = parameter_sets()[name]
    loop, recorder, _ = await lock(dut, params, fref, cmd=30, wrs=3)
    await settle_gates(loop)
    held = codes(loop)
    code = loop.controls["preset_code"]

    await stop_reference(loop)
    flagged = []
    parked = []

    def watch(loop):
        if loop.outputs["vctrl_low"] or loop.outputs["vctrl_high"]:
            flagged.append(loop.cycle)
        if loop.controls["preset"]:
            parked.append(loop.cycle)
        assert loop.controls["band"] == held[0], "band changed in the loss"
        assert loop.controls["preset_code"] == code, "preset code changed in the loss"
        assert not loop.controls["pd_enable"], "detector enabled in the loss"

    loop.watchers.append(watch)
    await loop.coast(int(10e-3 * HK_HZ))
    loop.watchers.remove(watch)
    assert flagged, f"{name}: vctrl stayed inside the window for 10 ms at {fref / 1e6:.0f} MHz"
    assert parked and parked[0] - flagged[0] <= 4, "preset not closed on the window flag"
    assert abs(loop.plant.vctrl - params.preset_v[code]) < 0.02, \
        f"vctrl {loop.plant.vctrl:.3f} V, not parked at code {code} ({params.preset_v[code]:.3f} V)"

    cycles, _ = await relock_from_held(loop, held, 3 * RELOCK_BUDGET)
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    dut._log.info("%s at %.0f MHz: flag after %d cycles of loss, parked at code %d, re-armed at %.3f periods, "
                  "relock %d cycles after return", name, fref / 1e6, flagged[0], code, recorder.arms[-1][3], cycles)
    recorder.check(dut._log)


@cocotb.test()
async def single_glitch_is_no_return(dut):
    """R1: one spurious ref_div toggle during a loss is not a return."""
    loop, recorder, _ = await lock(dut, nominal(), 500e6)
    await stop_reference(loop)
    await loop.run(20)
    for _ in range(3):
        loop.plant.glitch_ref_div()
        await loop.run(30)
        assert loop.value("ref_lost") and loop.controls["cp_hold"] and not loop.controls["pd_enable"], \
            "a single ref_div toggle was taken as a return"
    loop.plant.reference_running = True
    await loop.run(RELOCK_BUDGET, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), "no relock after the glitches"
    recorder.check(dut._log)


@cocotb.test()
async def band_fallback_closes_gates(dut):
    """R3: a relock that cannot hold the new period in the held band falls back
    to a search behind closed gates, which locks in another band."""
    pair = None
    for name, params in parameter_sets().items():
        pair = fallback_frequencies(params)
        if pair:
            break
    assert pair, "no set has a frequency pair that forces a band fallback"
    first, second = pair
    loop, recorder, _ = await lock(dut, params, first, cmd=12, wrs=44)
    await settle_gates(loop)
    band = band_of(loop.controls["band"])
    await stop_reference(loop)
    await loop.run(50)
    loop.plant.fref_hz = second
    loop.plant.reference_running = True
    states = []
    loop.watchers.append(lambda loop: states.append((loop.state, band_of(loop.controls["band"]),
                                                     loop.plant.cmd_open, loop.plant.wrs_open)))
    await loop.run(COLD_BUDGET * 2, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), f"no lock at {second / 1e6:.0f} MHz after the fallback"
    closed = [index for index, row in enumerate(states) if row[0] == "close"]
    assert closed, "no search behind closed gates after the frequency change"
    changed = next((index for index, row in enumerate(states) if row[1] != band), None)
    assert changed is not None, "the band never changed"
    assert changed >= closed[0] and not states[changed][2] and not states[changed][3], \
        "band changed before the gates closed"
    await settle_gates(loop)
    assert band_of(loop.controls["band"]) != band
    dut._log.info("%s: fallback from band %d at %.0f MHz to band %d at %.0f MHz", name, band, first / 1e6,
                  band_of(loop.controls["band"]), second / 1e6)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

@cocotb.test()
async def strobe_sweep_with_stop(dut):
    """R4: a sweep of the strobe one position at a time, with a reference stop
    in the middle; steps are applied one at a time and never skip."""
    loop, recorder, _ = await lock(dut, nominal(), 500e6)
    await settle_gates(loop)
    applied = [loop.plant.wrs_position]
    loop.watchers.append(lambda loop: applied.append(loop.plant.wrs_position))

    # Just after the stop the host asks for four more steps before the loss is
    # seen, so only the handshake keeps them from stacking at the return.
    for target in list(range(1, 64)) + [0]:
        dut.wrs_position.value = target
        if 40 <= target < 44:
            if target == 40:
                loop.plant.reference_running = False
            await loop.run(1)
            continue
        if target == 44:
            await loop.run(30)
            loop.plant.reference_running = True
        await loop.run(100, until=lambda loop: loop.plant.wrs_position == target)
        assert loop.plant.wrs_position == target, f"strobe at {loop.plant.wrs_position}, not {target}"
        code = tuple(loop.controls[f"wrs_{name}"] for name in ("even", "odd", "leg"))
        if target in EXAMPLE_CODES:
            assert code == EXAMPLE_CODES[target], f"position {target} has code {code}"
    await loop.run(RELOCK_BUDGET, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), "no relock after the stop"

    moves = [(a, b) for a, b in zip(applied, applied[1:]) if a != b]
    skips = [(a, b) for a, b in moves if a is None or b is None or (b - a) % 64 not in (1, 63)]
    assert not skips, f"position skipped: {skips[:5]}"
    visited = {b for _, b in moves}
    assert visited == set(range(64)), f"positions never applied: {sorted(set(range(64)) - visited)}"
    recorder.check(dut._log)


def interpolator_codes():
    """position_code and step_codes of the interpolator bench, which defines the codes."""
    import importlib.util

    path = sys.path[:]
    try:
        spec = importlib.util.spec_from_file_location("interp", ROOT / "benches" / "interp.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = path
    return module.position_code, module.step_codes


def compressed(rows):
    return [row for index, row in enumerate(rows) if index == 0 or row != rows[index - 1]]


@cocotb.test()
async def codes_match_interpolator(dut):
    """Both steppers start from the code of position 0 and write, for every step
    up and down the ring, the codes that the interpolator defines, the idle mux
    reselect through both taps included."""
    position_code, step_codes = interpolator_codes()
    loop, recorder = await start_loop(dut, nominal(), 500e6)
    for name in ("cmd", "wrs"):
        code = tuple(loop.value(f"{name}_{field}") for field in ("even", "odd", "leg"))
        assert code == position_code(0), f"{name} reset code {code}, {position_code(0)} expected"

    written = {"cmd": [], "wrs": []}
    loop.watchers.append(lambda loop: [written[name].append(
        tuple(loop.controls[f"{name}_{field}"] for field in ("even", "odd", "leg"))) for name in written])
    upward = [(target - 1) % 64 for target in list(range(1, 64)) + [0]]
    downward = [(target + 1) % 64 for target in list(range(63, -1, -1))]
    # The two reselect codes between intervals already read as position 8k, so
    # each step waits for the code of the target itself.
    def arrived(loop):
        return all(written[name] and written[name][-1] == position_code(target) and
                   loop.value(f"{name}_req") == loop.value(f"{name}_ack") for name in written)

    for target in list(range(1, 64)) + [0] + list(range(63, -1, -1)):
        dut.cmd_position.value = target
        dut.wrs_position.value = target
        await loop.run(100, until=arrived)
        assert arrived(loop) and (loop.plant.cmd_position, loop.plant.wrs_position) == (target, target), \
            f"positions {loop.plant.cmd_position} and {loop.plant.wrs_position}, not {target}"

    expected = [position_code(0)]
    for position in upward:
        expected += step_codes(position, 1)
    for position in downward:
        expected += step_codes(position, -1)
    for name, rows in written.items():
        rows = compressed([position_code(0)] + rows)
        first = next((index for index, (row, want) in enumerate(zip(rows, expected)) if row != want), None)
        assert first is None and len(rows) == len(expected), \
            f"{name} codes differ from the interpolator's at step {first}: " \
            f"{rows[first:first + 3] if first is not None else rows[len(expected):][:3]}"
    dut._log.info("%d codes from each stepper, all equal to the interpolator's", len(expected))
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Spacing trim
# ------------------------------------------------------------------------------

def stage_errors(plant):
    taps = [0.0] + plant.tap_delays()
    stages = np.diff(taps)
    return stages - np.mean(stages)


async def trim(loop):
    dut = loop.dut
    locked = []
    loop.watchers.append(lambda loop: locked.append(loop.value("locked")))
    dut.trim_request.value = 1
    await loop.run(1)
    dut.trim_request.value = 0
    await loop.run(2)
    assert loop.value("trim_busy"), "trim did not start"
    cycles = await loop.run(TRIM_CYCLES, until=lambda loop: not loop.value("trim_busy"))
    assert not loop.value("trim_busy"), "trim still running after 12 passes"
    assert all(locked), "lock dropped during the trim"
    return cycles


def trim_scale(params, fref):
    """Dead band of the trim rule and one trim LSB, in seconds of stage delay.
    The sigma-delta count of a pair grows by 2 N gain / T per second of delay."""
    per_second = 2 * 1024 * params.spacing_gain * fref
    return (TRIM_MARGIN + 1) / per_second, params.line.trim_step / fref / STAGES, 1 / per_second


async def trim_at(dut, fref):
    params = nominal()
    dead, lsb, count = trim_scale(params, fref)
    push = dead + 1.5 * lsb
    offsets = [0.0, push, 0.0, 0.0, -push, 0.0, 0.5 * dead, 0.0]
    loop, recorder, _ = await lock(dut, params, fref, stage_offsets_s=offsets)
    before = stage_errors(loop.plant)
    cycles = await trim(loop)
    after = stage_errors(loop.plant)
    trims = loop.controls["trim"]
    dut._log.info("trim at %.0f MHz in %d cycles: codes %s, worst stage error %.2f ps before, %.2f ps after,"
                  " LSB %.2f ps", fref / 1e6, cycles, trims, 1e12 * np.max(np.abs(before)),
                  1e12 * np.max(np.abs(after)), 1e12 * lsb)
    assert not loop.value("trim_failed"), "trim_failed set"
    assert trims[1] < TRIM_START and trims[4] > TRIM_START, f"trims {trims} do not oppose the offsets"
    assert np.max(np.abs(after)) < dead + count + lsb, \
        f"worst stage error {1e12 * np.max(np.abs(after)):.2f} ps after trim"
    await loop.run(20)
    assert loop.value("locked")
    recorder.check(dut._log)


@cocotb.test()
async def trim_ratio_1_24(dut):
    """DR2: 600 MHz against 25 MHz, every hk_clk edge at the same phase."""
    await trim_at(dut, 600e6)


@cocotb.test()
async def trim_ratio_5_82(dut):
    """DR2: 410 MHz against 25 MHz, five phases visited."""
    await trim_at(dut, 410e6)


@cocotb.test()
async def trim_saturates_stage(dut):
    """A stage slower than the trim range reaches code 0 and is held there
    with trim_saturated; the other stages are still trimmed, trim_failed stays
    clear and lock is kept."""
    params = nominal()
    fref = 400e6
    dead, lsb, count = trim_scale(params, fref)
    slow = 3
    offsets = [0.0] * STAGES
    offsets[slow] = 2 * (dead + 8 * lsb)
    loop, recorder, _ = await lock(dut, params, fref, stage_offsets_s=offsets)
    await trim(loop)
    after = stage_errors(loop.plant)
    trims = loop.controls["trim"]
    await loop.run(20)
    others = [stage for stage in range(STAGES) if stage != slow]
    dut._log.info("saturating trim: codes %s, stage %d error %.2f ps, worst other %.2f ps", trims, slow + 1,
                  1e12 * after[slow], 1e12 * np.max(np.abs(after[others])))
    assert loop.value("trim_saturated"), "no trim_saturated"
    assert not loop.value("trim_failed"), "trim_failed set"
    assert trims[slow] == 0, f"stage {slow + 1} at code {trims[slow]}, not held at 0"
    assert all(trims[stage] > TRIM_START for stage in others), f"trims {trims}: the other stages not trimmed"
    assert np.max(np.abs(after[others])) < dead + count + lsb, \
        f"worst other stage error {1e12 * np.max(np.abs(after[others])):.2f} ps after trim"
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)


@cocotb.test()
async def trim_cannot_succeed(dut):
    """A trim whose last pass reads a worse spacing than its first sets
    trim_failed; the codes return to their values before the trim and lock is
    kept. The parameter set is built to produce the condition: its trim step
    is 12 counts, so a stage 5 counts out overshoots to 7 counts the other
    way, and the passes swing between the two until the last."""
    base = nominal()
    fref = 400e6
    _, lsb, count = trim_scale(base, fref)
    coarse = base.line.trim_step * 12 * count / lsb
    params = dataclasses.replace(base, line=dataclasses.replace(base.line, trim_step=coarse))
    push = (TRIM_MARGIN + 2) * count
    offsets = [0.0, push, 0.0, 0.0, -push, 0.0, 0.0, 0.0]
    loop, recorder, _ = await lock(dut, params, fref, stage_offsets_s=offsets)
    before = list(loop.controls["trim"])
    await trim(loop)
    await loop.run(20)
    assert loop.value("trim_failed"), "no trim_failed"
    assert not loop.value("trim_saturated"), "trim_saturated on a failed trim"
    assert loop.value("irq"), "no interrupt on trim_failed"
    assert loop.controls["trim"] == before, f"trims {loop.controls['trim']} not returned to {before}"
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Reset with open outputs
# ------------------------------------------------------------------------------

async def reset_running(loop, cycles=4):
    """Assert rst_n between clock edges for `cycles` with the plant stepped,
    then release it with the host idle, as the register block leaves it."""
    from cocotb.triggers import Timer

    dut = loop.dut
    await Timer(7, unit="ns")
    dut.rst_n.value = 0
    for name, value in HOST_IDLE.items():
        getattr(dut, name).value = value
    await loop.run(cycles)
    dut.rst_n.value = 1


async def restored_after_reset(loop, recorder):
    """A start after the reset locks again, and both interpolators walk to
    position 0 behind closed gates before the gates open."""
    loop.dut.start.value = 1
    await loop.run(COLD_BUDGET, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), f"no lock within {COLD_BUDGET} cycles of the start after the reset"
    await settle_gates(loop)
    assert (loop.plant.cmd_position, loop.plant.wrs_position) == (0, 0), \
        f"positions {loop.plant.cmd_position}, {loop.plant.wrs_position} after reset, 0 expected"
    recorder.check(loop.dut._log)


@cocotb.test()
async def reset_during_search(dut):
    """M6: a reset in the band search, with both codes stepped away from
    position 0 behind the closed gates, moves no code by more than one wire
    and stacks no steps, through the reset and the next start."""
    params = nominal()
    loop, recorder = await start_loop(dut, params, 500e6, cmd=21, wrs=42)
    await loop.run(COLD_BUDGET, until=lambda loop: loop.state == "search" and
                   (loop.plant.cmd_position or 0) >= 2 and (loop.plant.wrs_position or 0) >= 2)
    assert loop.state == "search", f"state {loop.state}, search expected"
    assert loop.plant.cmd_position >= 2 and loop.plant.wrs_position >= 2, "codes not 2 steps from 0 in the search"
    await reset_running(loop)
    await restored_after_reset(loop, recorder)


@cocotb.test()
async def reset_during_lock(dut):
    """M6: a reset in lock with both gates open closes the gates before any
    code moves, and the codes walk to position 0 one wire a step before the
    next start opens the gates."""
    params = nominal()
    loop, recorder, _ = await lock(dut, params, 500e6, cmd=21, wrs=42)
    await settle_gates(loop)
    await reset_running(loop)
    await restored_after_reset(loop, recorder)
