# ==============================================================================
# logic_cases.py : self-checking cases of the logic around the plant
# ==============================================================================
"""cocotb cases of rtl/dll_ctrl.sv closed around model.plant.Plant.

The parameter sets come from the committed sets file of the model, or from
the file named by LOGIC_SETS. Every case fails on any rule breach that the
plant records in its events list.
"""

import dataclasses
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

from harness import Loop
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


def kept_band(params, fref):
    """First band whose delay at vpreset reaches the period, or None where
    that band or every band is two periods long or more."""
    for band in range(BANDS):
        delay = equations.line_delay(params, params.vpreset_v, band)
        if delay >= 1 / fref:
            return band if delay < 2 / fref else None
    return None


def scenarios(low=400e6, high=600e6, step=1e6):
    """Every parameter set, nominal first, with reference frequencies from low to high."""
    sets = parameter_sets()
    names = ["nominal"] + [name for name in sets if name != "nominal"]
    for name in names:
        for fref in np.arange(low, high + 1, step):
            yield name, sets[name], float(fref)


def stretched(params, fref, periods):
    """The set with every line delay scaled so that band 0 at vpreset is
    `periods` long at fref."""
    scale = periods / (fref * equations.line_delay(params, params.vpreset_v, 0))
    line = dataclasses.replace(params.line, delay_s=params.line.delay_s * scale)
    source = dict(params.source, run=f"{params.source['run']}, line delays scaled by {scale:.4f}")
    return dataclasses.replace(params, line=line, source=source)


def settled_vctrl(params, band, fref):
    """vctrl at which the loop settles in a band, where the detector's offset
    leaves the line offset/gain short of the period; None outside the line."""
    detector = params.detector
    return equations.lock_vctrl(params, band, 1 / fref - detector.offset_s / detector.gain)


def holds(params, band, fref):
    """The band holds the period with vctrl inside the monitor's window."""
    vctrl = settled_vctrl(params, band, fref)
    low, high = equations.window(params)
    return vctrl is not None and low < vctrl < high


def expected_band(params, fref):
    """Band that the search and the window steps end in, or None where the
    logic must report search_failed: the first band that reaches the period at
    vpreset, stepped down while it holds the period only above the window. A
    band below that needs vctrl under the window would send it back up."""
    band = kept_band(params, fref)
    low = equations.window(params)[0]
    while band is not None and not holds(params, band, fref):
        vctrl = settled_vctrl(params, band, fref)
        band = None if band == 0 or (vctrl is not None and vctrl < low) else band - 1
    return band


def fallback_frequencies(params):
    """A lock frequency and a second frequency that the held band cannot hold
    but a search finds a band for, two or more bands apart from band 0."""
    grid = sorted(np.arange(300e6, 700e6 + 1, 5e6), key=lambda fref: abs(fref - 500e6))
    for first in (600e6, 400e6, 500e6):
        band = kept_band(params, first)
        if band is None or not holds(params, band, first):
            continue
        for second in grid:
            other = kept_band(params, second)
            if (other is not None and other != band and max(band, other) >= 2 and
                    not holds(params, band, second) and holds(params, other, second)):
                return first, float(second)
    return None


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Recorder:
    """Per-cycle checks and a short trace for the log."""

    def __init__(self, loop):
        self.loop = loop
        self.trace = []
        self.faults = []
        self.band = None
        loop.watchers.append(self)

    def __call__(self, loop):
        controls, plant = loop.controls, loop.plant
        state = loop.state
        locked = loop.value("locked")
        row = (loop.cycle, state, controls["band"], controls["preset"], controls["pd_enable"],
               controls["cp_hold"], round(plant.vctrl, 4), round(plant.error_s * 1e12, 1), locked,
               plant.cmd_open, plant.wrs_open)
        self.trace.append(row)
        del self.trace[:-400]

        # one period, never two
        if locked and abs(plant.error_s) > 0.25 / plant.fref_hz:
            self.fault(f"locked with the line {plant.delay_s * plant.fref_hz:.2f} periods long")

        # R3: band search and band jumps only behind closed gates
        band = band_of(controls["band"])
        if self.band is not None and abs(band - self.band) > 1 and (plant.cmd_open or plant.wrs_open):
            self.fault(f"band {self.band} to {band} with a gate open")
        if state == "search" and (plant.cmd_open or plant.wrs_open):
            self.fault("band search with a gate open")
        self.band = band

    def fault(self, text):
        if len(self.faults) < 20:
            self.faults.append(f"cycle {self.loop.cycle}: {text}")

    def check(self, log):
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
    return (controls["band"], tuple(controls["trim"]), loop.plant.cmd_position, loop.plant.wrs_position)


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
    """Cold start with every parameter set. Where no band holds the period at
    that set, the logic must end in search_failed without a lock."""
    failures = []
    for name, params in parameter_sets().items():
        try:
            if expected_band(params, fref) is None:
                loop, recorder = await start_loop(dut, params, fref)
                locked = []
                loop.watchers.append(lambda loop: locked.append(loop.value("locked")))
                await loop.run(COLD_BUDGET * 2, until=lambda loop: loop.value("search_failed"))
                assert loop.value("search_failed") and not any(locked), \
                    "no band holds the period, and no search_failed"
                recorder.check(dut._log)
                dut._log.info("%s at %.0f MHz: no band holds the period, search_failed", name, fref / 1e6)
                continue
            loop, recorder, cycles = await lock(dut, params, fref, cmd=21, wrs=42)
            assert band_of(loop.controls["band"]) == expected_band(params, fref), \
                f"locked in band {band_of(loop.controls['band'])}, band {expected_band(params, fref)} expected"
            await settle_gates(loop)
            await loop.run(40)
            assert loop.value("locked"), "lock lost after the gates opened"
            assert not loop.value("search_failed")
            recorder.check(dut._log)
            dut._log.info("%s at %.0f MHz: lock in %d cycles, band %d, vctrl %.3f V, error %.2f ps",
                          name, fref / 1e6, cycles, band_of(loop.controls["band"]), loop.plant.vctrl,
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


async def long_line(dut, fref, periods=None):
    """Cold start where band 0 at vpreset is 1.5 to 2 periods long, so tap 8 of
    the launch before is still in flight when the detector arms. The search
    keeps band 0, and the loop must lock at one period. Without periods the
    nominal set is taken as it is."""
    params = nominal() if periods is None else stretched(nominal(), fref, periods)
    start = fref * equations.line_delay(params, params.vpreset_v, 0)
    assert 1.5 < start < 2, f"band 0 at vpreset is {start:.3f} periods, so the case tests nothing"
    loop, recorder = await start_loop(dut, params, fref, cmd=21, wrs=42)
    armed = []
    loop.watchers.append(lambda loop: armed.append(band_of(loop.controls["band"]))
                         if loop.controls["pd_enable"] and not armed else None)
    cycles = await loop.run(COLD_BUDGET, until=lambda loop: loop.value("locked"))
    assert armed == [0], f"detector enabled in bands {armed}, band 0 expected"
    assert loop.value("locked"), \
        f"no lock within {COLD_BUDGET} cycles, line {loop.plant.delay_s * fref:.3f} periods long at the end"
    assert abs(loop.plant.error_s) < STATIC_ERROR, f"error {loop.plant.error_s * 1e12:.1f} ps at lock"
    band = band_of(loop.controls["band"])
    assert band == expected_band(params, fref), f"locked in band {band}, band {expected_band(params, fref)} expected"
    await loop.run(100)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR, "lock lost after the flag"
    dut._log.info("%.0f MHz, band 0 at vpreset %.3f periods: lock in %d cycles, band %d, vctrl %.3f V",
                  fref / 1e6, start, cycles, band, loop.plant.vctrl)
    recorder.check(dut._log)


@cocotb.test()
async def cold_start_546_long_line(dut):
    await long_line(dut, 546e6, 1.62)


@cocotb.test()
async def cold_start_560_long_line(dut):
    await long_line(dut, 560e6, 1.68)


@cocotb.test()
async def cold_start_600_long_line(dut):
    await long_line(dut, 600e6)


@cocotb.test()
async def cold_start_500_line_near_two_periods(dut):
    await long_line(dut, 500e6, 1.9)


@cocotb.test()
async def window_rejects_first_band(dut):
    """DR1: the band kept at vpreset holds the period only above the window, so
    the window flag steps it down by one and the loop locks in the band below.
    The fitted sets hold every frequency inside the window, so the case moves
    the monitor's upper threshold to just above vpreset. The set is the first,
    nominal first, that keeps a band above band 0 somewhere from 400 to 600 MHz."""
    choice = None
    for name, params, fref in scenarios():
        if choice is not None and choice[0] != name:
            break
        low = equations.window(params)[0]
        band = kept_band(params, fref)
        if not band:
            continue
        upper = settled_vctrl(params, band, fref)
        lower = settled_vctrl(params, band - 1, fref)
        if upper is None or lower is None or not low < lower < params.vpreset_v - 0.004:
            continue
        if upper > params.vpreset_v + 0.004 and (choice is None or upper > choice[4]):
            choice = (name, params, fref, band, upper)
    assert choice, "no set keeps a band above a lower one that holds, from 400 to 600 MHz"
    name, params, fref, band, upper = choice
    low = equations.window(params)[0]
    top = (params.vpreset_v + upper) / 2
    params = dataclasses.replace(params, high_offset_v=top - params.vhigh_v)

    loop, recorder, cycles = await lock(dut, params, fref)
    assert band_of(loop.controls["band"]) == band - 1, \
        f"locked in band {band_of(loop.controls['band'])}, band {band - 1} expected"
    assert low < loop.plant.vctrl < top
    await loop.run(40)
    assert loop.value("locked")
    dut._log.info("%s at %.0f MHz: band %d rejected by a window top of %.3f V, lock in band %d after %d cycles",
                  name, fref / 1e6, band, top, band - 1, cycles)
    recorder.check(dut._log)


@cocotb.test()
async def window_hole_sets_search_failed(dut):
    """A window too narrow for either of two adjacent bands sends the band down
    and then back up; the logic stops at the reversal with search_failed. The
    set is chosen as in window_rejects_first_band."""
    choice = None
    for name, params, fref in scenarios():
        if choice is not None and choice[0] != name:
            break
        band = kept_band(params, fref)
        if not band:
            continue
        upper = settled_vctrl(params, band, fref)
        lower = settled_vctrl(params, band - 1, fref)
        if upper is None or lower is None:
            continue
        gap = min(upper - params.vpreset_v, params.vpreset_v - lower)
        if gap > 0.004 and (choice is None or gap > choice[3]):
            choice = (name, params, fref, gap)
    assert choice, "no set keeps a band above a lower one, from 400 to 600 MHz"
    name, params, fref, gap = choice
    params = dataclasses.replace(params, low_offset_v=params.vpreset_v - gap / 2 - params.vlow_v,
                                 high_offset_v=params.vpreset_v + gap / 2 - params.vhigh_v)
    loop, recorder = await start_loop(dut, params, fref)
    bands, locked = [], []
    loop.watchers.append(lambda loop: (bands.append(band_of(loop.controls["band"])),
                                       locked.append(loop.value("locked"))))
    await loop.run(2 * COLD_BUDGET, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), "no search_failed with a window between two bands"
    assert not any(locked)
    band = kept_band(params, fref)
    walk = [value for index, value in enumerate(bands) if index == 0 or value != bands[index - 1]]
    assert walk == list(range(band + 1)) + [band - 1], f"bands {walk}, up to {band} and one step down expected"
    dut._log.info("%s at %.0f MHz: window of %.1f mV around vpreset, search_failed after %d cycles",
                  name, fref / 1e6, 1e3 * gap, len(bands))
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
async def cold_start_input_duty(dut):
    """Cold start with 48 % and 52 % input duty, which moves the taps that the
    search and the lock pattern read."""
    for fref in (400e6, 500e6, 600e6):
        for duty in (0.48, 0.52):
            loop, recorder, cycles = await lock(dut, nominal(), fref, input_duty=duty)
            await loop.run(40)
            assert loop.value("locked"), f"lock lost at {duty:.0%} duty and {fref / 1e6:.0f} MHz"
            recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Multiple periods and running out of bands
# ------------------------------------------------------------------------------

@cocotb.test()
async def slow_line_never_two_periods(dut):
    """A line that starts slower than two periods locks to one; where even the
    shortest band at vpreset is beyond two periods, it never locks."""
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

    # every band beyond two periods at vpreset
    fref = 2.2 / equations.line_delay(params, params.vpreset_v, 0)
    loop, recorder = await start_loop(dut, params, fref)
    await loop.run(COLD_BUDGET * 2, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), "no search_failed with every band beyond two periods"
    enabled = [row for row in recorder.trace if row[4]]
    assert not enabled, f"detector enabled at cycle {enabled[0][0]}"
    await loop.run(50)
    assert not loop.value("locked")
    recorder.check(dut._log)


@cocotb.test()
async def search_keeps_one_to_two_periods(dut):
    """The search keeps the first band that is one to two periods long at
    vpreset, passes over band 0 below one period, and from two periods on keeps
    no band and never enables the detector, at 48 % and 52 % input duty."""
    fref = 500e6
    failures = []
    for duty in (0.48, 0.52):
        for periods in (0.9, 1.05, 1.5, 1.95, 2.1, 2.5, 2.95):
            params = stretched(nominal(), fref, periods)
            loop, recorder = await start_loop(dut, params, fref, input_duty=duty)
            await loop.run(COLD_BUDGET, until=lambda loop: loop.controls["pd_enable"] or loop.value("search_failed"))
            kept = band_of(loop.controls["band"]) if loop.controls["pd_enable"] else None
            failed = bool(loop.value("search_failed"))
            expected = kept_band(params, fref)
            if kept != expected or failed != (expected is None):
                failures.append(f"{periods} periods at {duty:.0%} duty: band {kept} kept, search_failed {failed},"
                                f" band {expected} expected")
            recorder.check(dut._log)
    assert not failures, "; ".join(failures)


@cocotb.test()
async def search_out_of_bands(dut):
    """A period longer than the longest band at vpreset sets search_failed."""
    params = nominal()
    fref = 0.9 / equations.line_delay(params, params.vpreset_v, BANDS - 1)
    loop, recorder = await start_loop(dut, params, fref)
    cycles = await loop.run(COLD_BUDGET, until=lambda loop: loop.value("search_failed"))
    assert loop.value("search_failed"), f"no search_failed within {COLD_BUDGET} cycles"
    await loop.run(2)
    assert loop.value("irq"), "no interrupt on search_failed"
    await loop.run(50)
    assert not loop.value("locked")
    assert not loop.controls["pd_enable"] and not loop.plant.cmd_open and not loop.plant.wrs_open
    dut._log.info("search_failed after %d cycles at %.0f MHz", cycles, fref / 1e6)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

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

    loop.plant.reference_running = True
    states = set()
    cycles = await loop.run(RELOCK_BUDGET, until=lambda loop: states.add(loop.state) or loop.value("locked"))
    assert loop.value("locked"), f"no relock within {RELOCK_BUDGET} cycles"
    assert "search" not in states, "relock went through a band search"
    assert codes(loop)[:2] == held[:2], "band or trims changed in the relock"
    assert not loop.value("ref_lost")
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)
    return cycles


@cocotb.test()
async def loss_2us_relock(dut):
    """2 us without a reference: hold, keep the codes, relock from them."""
    failures = []
    for name, params in parameter_sets().items():
        for fref in (400e6, 600e6):
            if expected_band(params, fref) is None:
                dut._log.info("%s at %.0f MHz: no band holds the period, no relock to test", name, fref / 1e6)
                continue
            try:
                cycles = await loss_and_relock(dut, params, fref)
                dut._log.info("%s at %.0f MHz: relock in %d cycles", name, fref / 1e6, cycles)
            except AssertionError as error:
                failures.append(f"{name} at {fref / 1e6:.0f} MHz: {error}")
    assert not failures, "; ".join(failures)


def window_exit(params, fref, span=10e-3, step=5e-6):
    """Time for the held vctrl to leak out of the window from lock at fref, or None."""
    band = kept_band(params, fref)
    if band is None or not holds(params, band, fref):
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
    """R1: a 10 ms loss lets vctrl leak out of the window; preset parks it with
    the band held and opens before the detector is re-armed. The loss starts
    from the set and frequency whose held vctrl leaves the window first."""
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
    band = loop.controls["band"]

    await stop_reference(loop)
    flagged = []
    parked = []

    def watch(loop):
        if loop.outputs["vctrl_low"] or loop.outputs["vctrl_high"]:
            flagged.append(loop.cycle)
        if loop.controls["preset"]:
            parked.append(loop.cycle)
        assert loop.controls["band"] == band, "band changed in the loss"
        assert not loop.controls["pd_enable"], "detector enabled in the loss"

    loop.watchers.append(watch)
    await loop.coast(int(10e-3 * HK_HZ))
    loop.watchers.remove(watch)
    assert flagged, f"{name}: vctrl stayed inside the window for 10 ms at {fref / 1e6:.0f} MHz"
    assert parked and parked[0] - flagged[0] <= 4, "preset not closed on the window flag"
    assert abs(loop.plant.vctrl - params.vpreset_v) < 0.02, f"vctrl {loop.plant.vctrl:.3f} V, not parked"

    # preset opens before the detector
    loop.plant.reference_running = True
    order = []
    loop.watchers.append(lambda loop: order.append((loop.controls["preset"], loop.controls["pd_enable"])))
    cycles = await loop.run(3 * RELOCK_BUDGET, until=lambda loop: loop.value("locked"))
    assert loop.value("locked"), "no relock after the long loss"
    first = next(index for index, (_, enable) in enumerate(order) if enable)
    assert first > 0 and not order[first][0] and not order[first - 1][0], "detector armed with preset closed"
    assert loop.controls["band"] == band
    dut._log.info("%s: flag after %d cycles of loss, relock %d cycles after return", name,
                  flagged[0], cycles)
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
    """R3: a relock that fails falls back to band search behind closed gates."""
    params = nominal()
    pair = fallback_frequencies(params)
    assert pair, "the nominal set has no frequency that forces a band fallback"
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
    assert loop.value("locked"), "no lock at 400 MHz after the fallback"
    searched = [index for index, row in enumerate(states) if row[0] == "search"]
    assert searched, "no band search after the frequency change"
    changed = next((index for index, row in enumerate(states) if row[1] != band), None)
    assert changed is not None, "the band never changed"
    assert changed >= searched[0] and not states[changed][2] and not states[changed][3], \
        "band changed before the gates closed"
    await settle_gates(loop)
    assert band_of(loop.controls["band"]) != band
    dut._log.info("fallback from band %d at %.0f MHz to band %d at %.0f MHz", band, first / 1e6,
                  band_of(loop.controls["band"]), second / 1e6)
    recorder.check(dut._log)


@cocotb.test()
async def window_steps_band(dut):
    """DR1: a reference that drifts down pulls vctrl under the window; the band
    steps up by one and the loop relocks. The kept band holds the period up
    past 800 MHz in every set, so the drift goes down from the first point,
    nominal set first, that keeps and holds a band below band 7."""
    first = next(((name, params, fref) for name, params, fref in scenarios(step=10e6)
                  if kept_band(params, fref) is not None and kept_band(params, fref) < BANDS - 1
                  and holds(params, kept_band(params, fref), fref)), None)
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
    reselect included."""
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
    # The reselect code between intervals already reads as position 8k, so each
    # step waits for the code of the target itself.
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
async def trim_cannot_succeed(dut):
    """A stage far beyond the trim range sets trim_failed; the codes return to
    their values before the trim and lock is kept."""
    params = nominal()
    fref = 400e6
    stage = 1 / fref / STAGES
    offsets = [0.0, 0.0, 0.0, 0.6 * stage, 0.0, 0.0, 0.0, 0.0]
    loop, recorder, _ = await lock(dut, params, fref, stage_offsets_s=offsets)
    before = list(loop.controls["trim"])
    await trim(loop)
    await loop.run(20)
    assert loop.value("trim_failed"), "no trim_failed"
    assert loop.value("irq"), "no interrupt on trim_failed"
    assert loop.controls["trim"] == before, f"trims {loop.controls['trim']} not returned to {before}"
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    recorder.check(dut._log)
