# ==============================================================================
# c_cases.py : C bring-up library against dll_top and the plant
# ==============================================================================
"""cocotb cases of the C library of sw/ on dll_top, closed around model.plant.Plant.

Every register access of the library is an APB transfer on the RTL through
c_shim. The plant follows every hk_clk cycle in a task of its own while C
runs, and the rule checks of logic_cases.Recorder hold throughout.
"""

import ctypes

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge

from c_shim import Bus, Library, header_macros
from harness import HK_PERIOD_NS, Loop
from logic_cases import (COLD_BUDGET, HK_HZ, LOSS_SEEN, RELOCK_BUDGET, STATIC_ERROR, Recorder, band_of, codes,
                         compressed, expected, interpolator_codes, nominal)
from model.params import BANDS
from model.plant import Plant

FREF = 500e6
LOCK_POLLS = COLD_BUDGET   # three cold budgets, at three hk_clk cycles a poll
DWELL = 16                 # sweep cycles at each position
SWEEP_POLLS = 2 * 64 * DWELL // 3
LOSS_CYCLES = 50           # 2 us without a reference
WRONG_BAND = BANDS - 1
STROBE = 37


# ------------------------------------------------------------------------------
# Loop on dll_top
# ------------------------------------------------------------------------------

class TopLoop(Loop):
    """Loop on the flattened dll_top, whose analog ports carry dll_ctrl's names.
    locked and ctrl_state, which Loop and Recorder read, are nets of dll_top
    that Yosys keeps by name.

    After reset a task of its own steps the plant at every hk_clk falling
    edge, so C calls and bus transfers can run while the loop stays closed.
    run() then waits for that task's steps rather than stepping itself."""

    def __init__(self, dut, plant):
        super().__init__(dut, plant)
        self.bus = Bus(dut)
        self._stepped = Event()

    async def reset(self, cycles=4):
        self.bus.idle()
        self.drive(self.plant.outputs(), every=True)
        self.dut.rst_n.value = 0
        self.dut.por_n.value = 0
        Clock(self.dut.hk_clk, HK_PERIOD_NS, unit="ns").start(start_high=False)
        for _ in range(cycles):
            await FallingEdge(self.dut.hk_clk)
        self.dut.rst_n.value = 1
        self.dut.por_n.value = 1
        cocotb.start_soon(self._follow())

    async def _follow(self):
        while True:
            await Loop.run(self, 1)
            self._stepped.set()

    async def run(self, cycles, until=None):
        for done in range(1, int(cycles) + 1):
            self._stepped.clear()
            await self._stepped.wait()
            if until is not None and until(self):
                return done
        return int(cycles)


async def setup(dut, fref=FREF):
    plant = Plant(nominal(), fref, hk_hz=HK_HZ)
    loop = TopLoop(dut, plant)
    recorder = Recorder(loop)
    await loop.reset()
    return loop, recorder, Library(loop.bus)


async def expect(library, name, *arguments, outcome="ok"):
    got = await library.call(name, *arguments)
    assert got == outcome, f"{name}{arguments}: {got}, {outcome} expected"


async def powered_and_locked(dut):
    """Power-up and lock wait through the library; the loop, recorder,
    library and the cycles from the first transfer to lock."""
    loop, recorder, library = await setup(dut)
    start = loop.cycle
    await expect(library, "dll_power_up")
    await expect(library, "dll_wait_lock", LOCK_POLLS)
    assert loop.value("locked"), "the library reports lock, the logic does not"
    return loop, recorder, library, loop.cycle - start


async def gates_settled(loop, strobe):
    done = await loop.run(400, until=lambda loop: loop.plant.wrs_open and loop.plant.wrs_position == strobe)
    assert loop.plant.wrs_open and loop.plant.wrs_position == strobe, \
        f"strobe gate {'open' if loop.plant.wrs_open else 'closed'} at {loop.plant.wrs_position}, {strobe} expected"
    return done


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

@cocotb.test()
async def power_up_to_lock(dut):
    """Power-up and lock wait at 500 MHz; lock in the band of the search, then
    a trim request that the logic takes and a trim status of busy."""
    loop, recorder, library, cycles = await powered_and_locked(dut)
    _, _, final = expected(nominal(), FREF)
    await loop.run(40)
    state = await library.state()
    assert state["locked"] and not state["ref_lost"] and not state["search_failed"], f"state {state}"
    assert state["band"] == band_of(loop.controls["band"]) == final, \
        f"BAND {state['band']}, analog band {band_of(loop.controls['band'])}, band {final} expected"
    assert abs(loop.plant.error_s) < STATIC_ERROR, f"error {loop.plant.error_s * 1e12:.1f} ps"
    assert not int(dut.irq.value), "irq with no enabled event"

    await expect(library, "dll_trim_request")
    busy, saturated = ctypes.c_int(-1), ctypes.c_int(-1)
    await expect(library, "dll_trim_status", ctypes.byref(busy), ctypes.byref(saturated))
    assert busy.value == 1, f"trim status busy {busy.value}"
    assert saturated.value == 0, f"trim status saturated {saturated.value} while the trim runs"
    dut._log.info("lock %d cycles after the first transfer, band %d, error %.2f ps, %d transfers",
                  cycles, final, loop.plant.error_s * 1e12, len(loop.bus.transfers))
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Cold start in the wrong band
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start_wrong_band(dut):
    """The band override holds the stopped line in band 7, where 500 MHz does
    not lock. The cold start releases it, the search arms and the loop locks
    in band 0; a second cold start stops the running loop, gates first, and
    locks again."""
    loop, recorder, library = await setup(dut)
    band, code, final = expected(nominal(), FREF)
    assert final != WRONG_BAND, f"band {WRONG_BAND} is the right band at {FREF / 1e6:.0f} MHz"

    await expect(library, "dll_hold_band", WRONG_BAND)
    await loop.run(4)
    state = await library.state()
    assert band_of(loop.controls["band"]) == WRONG_BAND and state["override"] and state["band"] == WRONG_BAND, \
        f"analog band {band_of(loop.controls['band'])}, BAND {state['band']}, override {state['override']}"

    start = loop.cycle
    await expect(library, "dll_cold_start", LOCK_POLLS)
    first = loop.cycle - start
    state = await library.state()
    assert not state["override"], "override still set after the cold start"
    assert recorder.arms and recorder.arms[0][1:3] == (band, code), \
        f"arms {recorder.arms[:3]}, band {band} code {code} expected"
    assert band_of(loop.controls["band"]) == final == state["band"], \
        f"analog band {band_of(loop.controls['band'])}, BAND {state['band']}, band {final} expected"

    # restart of a running loop
    await expect(library, "dll_set_strobe", STROBE)
    await gates_settled(loop, STROBE)
    states = []
    loop.watchers.append(lambda loop: states.append(loop.state))
    start = loop.cycle
    await expect(library, "dll_cold_start", LOCK_POLLS)
    second = loop.cycle - start
    assert "shutdown" in states and "off" in states, f"no stop before the restart, states {compressed(states)}"
    await loop.run(40)
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    assert band_of(loop.controls["band"]) == final
    dut._log.info("armed in band %d at code %d, lock in band %d %d cycles after the release; restart in %d cycles",
                  band, code, final, first, second)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

@cocotb.test()
async def loss_interrupt_relock(dut):
    """The reference stops for 2 us; irq rises, the service routine reads and
    clears the events, waits for the relock from the held codes and returns
    with irq low."""
    macros = header_macros()
    loop, recorder, library, _ = await powered_and_locked(dut)
    await expect(library, "dll_set_strobe", STROBE)
    await gates_settled(loop, STROBE)
    held = codes(loop)

    loop.plant.reference_running = False
    seen = await loop.run(LOSS_SEEN + 8, until=lambda loop: int(dut.irq.value))
    assert int(dut.irq.value), f"no irq within {LOSS_SEEN + 8} cycles of the stop"

    returned, relocked = [], []

    async def reference_back():
        await loop.run(LOSS_CYCLES)
        loop.plant.reference_running = True
        returned.append(loop.cycle)

    loop.watchers.append(lambda loop: relocked.append(loop.cycle)
                         if returned and not relocked and loop.value("locked") else None)
    cocotb.start_soon(reference_back())
    events = ctypes.c_uint32(0)
    start = loop.cycle
    await expect(library, "dll_service_interrupt", LOCK_POLLS, ctypes.byref(events))
    cycles = loop.cycle - start
    assert events.value & macros["DLL_REGS__INT_STATUS__REF_LOST_bm"], f"events {events.value:#x} without ref_lost"
    assert returned, "the routine returned before the reference did"
    assert relocked and relocked[0] - returned[0] <= RELOCK_BUDGET, \
        f"relock {relocked[0] - returned[0] if relocked else None} cycles after the return"
    assert loop.value("locked") and codes(loop)[:3] == held[:3], f"codes {held} to {codes(loop)}"

    await loop.run(40)
    state = await library.state()
    assert not int(dut.irq.value), "irq still high after the service routine"
    assert not state["events"] & macros["DLL_REGS__INT_STATUS__REF_LOST_bm"] and not state["alarm"], \
        f"state {state} after the service routine"
    assert loop.value("locked") and abs(loop.plant.error_s) < STATIC_ERROR
    dut._log.info("irq %d cycles after the stop, events %#x, relock %d cycles after the return, routine returned "
                  "after %d cycles", seen, events.value, relocked[0] - returned[0], cycles)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Strobe sweep
# ------------------------------------------------------------------------------

@cocotb.test()
async def strobe_sweep_all_positions(dut):
    """The hardware sweep from the library walks the strobe through positions
    0 to 63, each reaching the interpolator code that the plant sees, and
    returns it to position 0; a set position then reaches the plant."""
    position_code, _ = interpolator_codes()
    loop, recorder, library, _ = await powered_and_locked(dut)
    await gates_settled(loop, 0)

    seen = []
    loop.watchers.append(lambda loop: seen.append(
        (loop.plant.wrs_position, tuple(loop.controls[f"wrs_{name}"] for name in ("even", "odd", "leg")))))
    start = loop.cycle
    await expect(library, "dll_sweep_strobe", DWELL, SWEEP_POLLS)
    cycles = loop.cycle - start
    await gates_settled(loop, 0)

    walk = compressed([position for position, _ in seen])
    assert walk == list(range(64)) + [0], f"strobe walk {walk}"
    reached = {position for position, code in seen if code == position_code(position)}
    assert reached == set(range(64)), f"positions without their code: {sorted(set(range(64)) - reached)}"

    await expect(library, "dll_set_strobe", STROBE)
    await gates_settled(loop, STROBE)
    assert loop.value("locked")
    dut._log.info("sweep of 64 positions at %d cycles each in %d cycles", DWELL, cycles)
    recorder.check(dut._log)


# ------------------------------------------------------------------------------
# Bad input and bus time-out
# ------------------------------------------------------------------------------

@cocotb.test()
async def bad_input_and_bus_timeout(dut):
    """Out-of-range arguments and a null device give the bad-argument code
    with no transfer at all; a stalled bus makes the first read of a strobe
    set time out, and the routine then writes nothing. The registers read
    the same before and after."""
    loop, recorder, library, _ = await powered_and_locked(dut)
    await expect(library, "dll_set_strobe", 5)
    await gates_settled(loop, 5)
    before = await library.dump()
    bus = loop.bus

    # bad arguments
    count = len(bus.transfers)
    for name, arguments in (("dll_set_strobe", (64,)), ("dll_set_strobe", (1000,)), ("dll_hold_band", (BANDS,)),
                            ("dll_sweep_strobe", (0, 10)), ("dll_sweep_strobe", (1 << 16, 10))):
        await expect(library, name, *arguments, outcome="bad argument")
    got = await library.call("dll_set_strobe", 9, device=False)
    assert got == "bad argument", f"null device: {got}"
    assert len(bus.transfers) == count, f"transfers on bad input: {bus.transfers[count:]}"

    # stalled bus
    bus.stall = True
    await expect(library, "dll_set_strobe", 20, outcome="timeout")
    bus.stall = False
    stalled = bus.transfers[count:]
    assert [(kind, outcome) for kind, _, _, outcome in stalled] == [("read", "timeout")], f"transfers {stalled}"

    await loop.run(40)
    after = await library.dump()
    changed = [(hex(4 * index), hex(old), hex(new)) for index, (old, new) in enumerate(zip(before, after))
               if old != new]
    assert not changed, f"registers changed (offset, before, after): {changed}"
    assert loop.plant.wrs_position == 5 and loop.value("locked")
    dut._log.info("%d register words unchanged, stalled read gave up after %d cycles", len(after), bus.wait_limit)
    recorder.check(dut._log)
