# ==============================================================================
# harness.py : cocotb loop between the RTL and the analog plant
# ==============================================================================
"""Closes the loops of rtl/dll_ctrl.sv around model.plant.Plant in cocotb.

Inside a cocotb test, on a dll_ctrl top built by `run_module`::

    from harness import Loop
    loop = Loop(dut, plant)
    await loop.reset()                      # clock on, reset, host inputs idle
    dut.start.value = 1
    cycles = await loop.run(400, until=lambda loop: loop.value("locked"))

Each hk_clk cycle, at the falling edge, `run` reads the RTL's outputs into
`loop.controls` (the plant's control dict), steps the plant one hk_clk period
and drives the plant's outputs onto the RTL's analog inputs, where the
synchronisers take them at the next rising edge. It returns the number of
cycles run, stopping early once `until(loop)` is true after a step. Functions
in `loop.watchers` are called as `watcher(loop)` after every step, for checks
that must hold in every cycle. `loop.value(name)` reads any RTL port as an int.

While the reference is stopped the logic waits on its inputs, so a long loss
can `await loop.coast(cycles)`: the plant is stepped with the controls held
and the RTL is clocked in spans with no Python in between. A span ends early
at any change of the plant's outputs, which is then followed cycle by cycle
through `run`. Watchers are not called inside a span, and a change of the
RTL's controls across a span raises RuntimeError.

`loop.cycle` counts the cycles stepped since the Loop was made, and
`loop.state` names the sequencer state from the ctrl_state port (STATES).

Outside cocotb, `run_module(module, folder, test_dir=None, extra_env=None,
testcase=None)` builds dll_ctrl's files of rtl/ (RTL) on Icarus in `folder`,
runs the cocotb test module `module` from `test_dir` (by default this folder)
with `extra_env` added to its environment, seed 1, and returns
{test name: passed} from the results file. The repository root leads the
simulator's Python path, then this folder, then `test_dir`.
"""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
# Icarus refuses the register block's unpacked structs, so the files of the
# register block and of dll_top, which holds it, stay out of the build.
RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.startswith(("dll_regs", "dll_top")))
TOP = "dll_ctrl"
HK_PERIOD_NS = 40
SPAN = 2000

SINGLE = (
    "bias_enable", "preset", "pd_enable", "cp_hold", "det_enable", "div_rst",
    "cmd_enable", "cmd_req", "wrs_enable", "wrs_req",
)
VECTOR = ("preset_code", "det_select", "band", "cmd_even", "cmd_odd", "cmd_leg", "wrs_even", "wrs_odd", "wrs_leg")
INPUTS = ("sample", "det", "ref_div", "vctrl_low", "vctrl_high", "cmd_ack", "wrs_ack")
HOST_IDLE = {"start": 0, "trim_request": 0, "cmd_position": 0, "wrs_position": 0, "irq_clear": 0}

_clock = None

# ctrl_state of rtl/dll_sequencer.sv
STATES = {
    0: "off", 1: "bias", 2: "close", 3: "search", 4: "arm", 5: "acquire",
    6: "locked", 7: "drift", 8: "hold", 9: "failed", 10: "shutdown",
}


# ------------------------------------------------------------------------------
# Loop inside a cocotb test
# ------------------------------------------------------------------------------

class Loop:
    """The RTL and one plant, stepped together one hk_clk cycle at a time."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.controls = None
        self.outputs = plant.outputs()
        self.watchers = []
        self._controls = [(name, getattr(dut, name)) for name in SINGLE + VECTOR]
        self._trim = dut.trim
        self._inputs = [(name, getattr(dut, name)) for name in INPUTS]

    def value(self, name):
        """An RTL port as an int; an unknown bit raises ValueError."""
        handle = getattr(self.dut, name)
        return handle.value.to_unsigned() if len(handle) > 1 else int(handle.value)

    def read_controls(self):
        controls = {name: int(handle.value) if len(handle) == 1 else handle.value.to_unsigned()
                    for name, handle in self._controls}
        word = self._trim.value.to_unsigned()
        controls["trim"] = [(word >> (4 * stage)) & 0xF for stage in range(8)]
        return controls

    def drive(self, outputs, every=False):
        for name, handle in self._inputs:
            if every or outputs[name] != self.outputs[name]:
                handle.value = int(outputs[name])
        self.outputs = outputs

    @property
    def state(self):
        return STATES.get(self.value("ctrl_state"), "unknown")

    async def reset(self, cycles=4):
        """Start hk_clk, hold rst_n low for `cycles` with the host inputs idle,
        and release it after a falling edge. The plant is not stepped."""
        from cocotb.clock import Clock
        from cocotb.triggers import FallingEdge

        for name, value in HOST_IDLE.items():
            getattr(self.dut, name).value = value
        self.drive(self.plant.outputs(), every=True)
        self.dut.rst_n.value = 0
        self.dut.por_n.value = 0
        global _clock
        # cocotb ends a test's clock with the test, so a new test starts its own
        if _clock is None or _clock.done():
            _clock = Clock(self.dut.hk_clk, HK_PERIOD_NS, unit="ns").start(start_high=False)
        for _ in range(cycles):
            await FallingEdge(self.dut.hk_clk)
        self.dut.rst_n.value = 1
        self.dut.por_n.value = 1

    async def run(self, cycles, until=None):
        """Step the RTL and the plant together for up to `cycles` hk_clk cycles."""
        from cocotb.triggers import FallingEdge

        edge = FallingEdge(self.dut.hk_clk)
        for done in range(1, int(cycles) + 1):
            await edge
            self.controls = self.read_controls()
            self.drive(self.plant.step(self.controls))
            self.cycle += 1
            for watcher in self.watchers:
                watcher(self)
            if until is not None and until(self):
                return done
        return int(cycles)

    async def coast(self, cycles, follow=8):
        """Step the plant with the controls held for `cycles` hk_clk cycles,
        following any change of its outputs for `follow` cycles."""
        from cocotb.triggers import ClockCycles

        if self.controls is None:
            raise RuntimeError("coast needs one cycle of run first")
        done = 0
        while done < cycles:
            held, span, changed = self.controls, 0, False
            while done + span < cycles and span < SPAN and not changed:
                outputs = self.plant.step(held)
                span += 1
                changed = outputs != self.outputs
            await ClockCycles(self.dut.hk_clk, span, rising=False)
            self.cycle += span
            done += span
            if self.read_controls() != held:
                raise RuntimeError(f"controls changed while coasting, by cycle {self.cycle}")
            self.drive(outputs)
            if changed and done < cycles:
                done += await self.run(min(follow, cycles - done))
        return done


# ------------------------------------------------------------------------------
# Build and run on Icarus
# ------------------------------------------------------------------------------

def run_module(module, folder, test_dir=None, extra_env=None, testcase=None):
    """Build RTL with dll_ctrl on top in `folder`, run the cocotb test module
    `module` there and return {test name: passed}. A build failure, a crashed
    simulator or a missing results file raises RuntimeError."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    test_dir = Path(test_dir).resolve() if test_dir is not None else HERE
    # The runner hands its own sys.path to the simulator's Python. The root
    # goes first, so that benches/model.py cannot shadow the model package.
    for path in (str(test_dir), str(HERE), str(ROOT)):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    env = dict(extra_env or {})

    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
        results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                              results_xml=str(folder / "results.xml"), extra_env=env, testcase=testcase,
                              seed=1, log_file=folder / "test.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"cocotb run of {module} failed ({error}), see {folder}") from None
    return read_results(results)


def read_results(path):
    """{test name: passed} from a cocotb results file; no tests at all is an error."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"{path}: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"{path}: a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[name] = not failed and not skipped
    if not outcome:
        raise RuntimeError(f"{path}: no test cases")
    return outcome


if __name__ == "__main__":
    sys.exit("harness.py is a library; benches/logic.py runs the bench")
