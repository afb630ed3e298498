# ==============================================================================
# c_shim.py : C bring-up library on the simulated APB bus
# ==============================================================================
"""Runs the C library of sw/ against dll_top in cocotb.

Inside a cocotb test on a dll_top build::

    from c_shim import Bus, Library
    bus = Bus(dut)                          # APB4 master on hk_clk
    library = Library(bus)                  # libdll.so of C_LIBRARY
    outcome = await library.call("dll_cold_start", 100)

`Library.call` runs the C function in a thread started with
cocotb.task.bridge. The library's read and write functions are ctypes
callbacks, each of which runs one APB transfer on dll_top through
cocotb.task.resume, so every access the C code makes reaches the RTL while
the simulator runs on. The call returns the name of the code the function
returned, as dll_status_name gives it ("ok", "timeout", ...).

The bus drives at hk_clk falling edges and samples PREADY late in the
cycle. A transfer whose PREADY does not come within `wait_limit` cycles of
its access phase is abandoned and returned to C as DLL_TIMEOUT, and PSLVERR
as a bus error. With `bus.stall` set the master sees PREADY low, a stalled
bus for time-out tests. The slave still completes the transfer, so a stalled
write does reach the registers. `bus.transfers` lists every transfer as
(kind, address, value, outcome).

`header_macros()` reads the masks and shifts of sw/dll_regs.h by name.
"""

import ctypes
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ROOT / "sw" / "dll_regs.h"
LIBRARY = ROOT / "build" / "sw" / "libdll.so"
WAIT_LIMIT = 16            # hk_clk cycles a transfer waits for PREADY

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
APB_INPUTS = ("psel", "penable", "pwrite", "pprot", "paddr", "pwdata", "pstrb")


# ------------------------------------------------------------------------------
# Structures of sw/dll.h
# ------------------------------------------------------------------------------

class Device(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("base", ctypes.c_uint32), ("read", READ), ("write", WRITE)]


class State(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint8) for name in (
        "locked", "search_failed", "trim_failed", "trim_saturated", "ref_lost", "trim_busy", "sweep_busy", "alarm",
        "sequencer",
        "band", "strobe", "command_clock", "override")] + [("events", ctypes.c_uint32)]

    def as_dict(self):
        return {name: getattr(self, name) for name, _ in self._fields_}


DEVICE = ctypes.POINTER(Device)
PROTOTYPES = {
    "dll_power_up":          (DEVICE,),
    "dll_cold_start":        (DEVICE, ctypes.c_uint32),
    "dll_wait_lock":         (DEVICE, ctypes.c_uint32),
    "dll_service_interrupt": (DEVICE, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32)),
    "dll_set_strobe":        (DEVICE, ctypes.c_uint),
    "dll_sweep_strobe":      (DEVICE, ctypes.c_uint, ctypes.c_uint32),
    "dll_hold_band":         (DEVICE, ctypes.c_uint),
    "dll_trim_request":      (DEVICE,),
    "dll_trim_status":       (DEVICE, ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_int)),
    "dll_read_state":        (DEVICE, ctypes.POINTER(State)),
    "dll_dump":              (DEVICE, ctypes.POINTER(ctypes.c_uint32), ctypes.c_size_t),
}


def header_macros(path=HEADER):
    """{macro name: value} of every numeric #define in the generated header."""
    text = Path(path).read_text()
    found = re.findall(r"^#define\s+(\w+)\s+(0x[0-9a-fA-F]+|\d+)\s*$", text, re.M)
    if not found:
        raise ValueError(f"{path} defines no numeric macros")
    return {name: int(value, 0) for name, value in found}


# ------------------------------------------------------------------------------
# APB4 master
# ------------------------------------------------------------------------------

class Bus:
    """APB4 master on dll_top's host port, one transfer at a time."""

    def __init__(self, dut, wait_limit=WAIT_LIMIT):
        self.dut = dut
        self.wait_limit = wait_limit
        self.stall = False
        self.transfers = []

    def idle(self):
        for name in APB_INPUTS:
            getattr(self.dut, name).value = 0

    async def read(self, address):
        """(outcome, value) of one read; outcome is done, timeout or error."""
        return await self._transfer("read", address, 0)

    async def write(self, address, value):
        outcome, _ = await self._transfer("write", address, value)
        return outcome

    async def _transfer(self, kind, address, data):
        from cocotb.triggers import FallingEdge, ReadOnly

        dut = self.dut
        write = kind == "write"

        # setup phase
        await FallingEdge(dut.hk_clk)
        dut.paddr.value = address
        dut.pwrite.value = int(write)
        dut.pwdata.value = data if write else 0
        dut.pstrb.value = 0xF if write else 0
        dut.psel.value = 1

        # access phase
        await FallingEdge(dut.hk_clk)
        dut.penable.value = 1
        outcome, value = "timeout", None
        for _ in range(self.wait_limit):
            # PREADY is taken after every change of the cycle, so the rising
            # edge that follows completes the transfer.
            await ReadOnly()
            ready = str(dut.pready.value) == "1" and not self.stall
            if ready:
                outcome = "error" if str(dut.pslverr.value) == "1" else "done"
                value = dut.prdata.value.to_unsigned() if not write else data
            await FallingEdge(dut.hk_clk)
            if ready:
                break

        self.idle()
        self.transfers.append((kind, address, value if not write else data, outcome))
        return outcome, value


# ------------------------------------------------------------------------------
# C library
# ------------------------------------------------------------------------------

class Library:
    """libdll.so with its platform functions on a Bus."""

    def __init__(self, bus, path=None):
        path = Path(path or os.environ.get("C_LIBRARY", LIBRARY))
        if not path.is_file():
            raise FileNotFoundError(f"no C library at {path}")
        self.bus = bus
        self.cdll = ctypes.CDLL(str(path))
        for name, arguments in PROTOTYPES.items():
            function = getattr(self.cdll, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int
        self.cdll.dll_status_name.argtypes = (ctypes.c_int,)
        self.cdll.dll_status_name.restype = ctypes.c_char_p
        self.cdll.dll_register_words.argtypes = ()
        self.cdll.dll_register_words.restype = ctypes.c_size_t

        # return codes by name, from the library itself
        self.names = {}
        for code in range(64):
            name = self.cdll.dll_status_name(code).decode()
            if name == "unknown":
                break
            self.names[code] = name
        self.codes = {name: code for code, name in self.names.items()}
        for name in ("ok", "timeout", "bus error", "bad argument"):
            if name not in self.codes:
                raise ValueError(f"{path} has no return code named {name!r}")

        self.failures = []
        self._read = READ(self._read_callback)
        self._write = WRITE(self._write_callback)
        self.device = Device(None, 0, self._read, self._write)

    # --------------------------------------------------------------------------
    # Platform functions
    # --------------------------------------------------------------------------

    def _code(self, outcome):
        return {"done": self.codes["ok"], "timeout": self.codes["timeout"]}.get(outcome, self.codes["bus error"])

    # An exception must not cross back into C, where ctypes would print it and
    # return 0, a completed access. It is kept and raised once the call ends.
    def _read_callback(self, context, address, value):
        from cocotb.task import resume

        try:
            outcome, data = resume(self.bus.read)(address)
            if outcome == "done":
                value[0] = data
            return self._code(outcome)
        except Exception as error:
            self.failures.append(f"read of {address:#x}: {error!r}")
            return self.codes["bus error"]

    def _write_callback(self, context, address, value):
        from cocotb.task import resume

        try:
            return self._code(resume(self.bus.write)(address, value))
        except Exception as error:
            self.failures.append(f"write of {value:#x} to {address:#x}: {error!r}")
            return self.codes["bus error"]

    # --------------------------------------------------------------------------
    # Calls
    # --------------------------------------------------------------------------

    async def call(self, name, *arguments, device=True):
        """Run one library function in a bridge thread; returns its code's name.
        device=False passes a null device in place of the shim's own."""
        from cocotb.task import bridge

        function = getattr(self.cdll, name)
        handle = ctypes.byref(self.device) if device else None
        code = await bridge(lambda: function(handle, *arguments))()
        if self.failures:
            raise RuntimeError(f"{name}: platform function failed: {self.failures}")
        return self.names.get(code, f"code {code}")

    async def state(self):
        state = State()
        outcome = await self.call("dll_read_state", ctypes.byref(state))
        if outcome != "ok":
            raise RuntimeError(f"dll_read_state: {outcome}")
        return state.as_dict()

    async def dump(self):
        """Every register word, in address order."""
        words = (ctypes.c_uint32 * self.cdll.dll_register_words())()
        outcome = await self.call("dll_dump", words, len(words))
        if outcome != "ok":
            raise RuntimeError(f"dll_dump: {outcome}")
        return list(words)
