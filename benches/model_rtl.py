# ==============================================================================
# model_rtl.py : cold start and relock sweep of the RTL around the plant
# ==============================================================================
"""cocotb module of the model bench, run on Icarus through the logic harness.

MODEL_SETS names a sets file whose nominal set is the one fitted at the
corner, MODEL_FREQUENCIES the reference frequencies in Hz (comma separated),
MODEL_COLD_CYCLES and MODEL_RELOCK_CYCLES the hk_clk cycles allowed for cold
lock and relock, and MODEL_RESULTS the JSON file that receives one record a
frequency.
"""

import json
import os
import sys
from pathlib import Path

import cocotb

# benches/model.py would shadow the model package, so the root goes first
ROOT = str(Path(__file__).resolve().parent.parent)
sys.path.insert(0, ROOT)

from harness import Loop  # noqa: E402
from model.params import load_sets  # noqa: E402
from model.plant import Plant  # noqa: E402

HK_HZ = 25e6
SETTLE_CYCLES = 20         # in lock before the reference stops
LOSS_CYCLES = 50           # 2 us without reference


def one_period(loop):
    return abs(loop.plant.error_s) < 0.25 / loop.plant.fref_hz


async def point(dut, params, fref, cold_cycles, relock_cycles):
    record = {"fref_hz": fref, "cold_cycles": None, "relock_cycles": None, "band": None,
              "vctrl_v": None, "error_s": None, "events": 0, "note": ""}
    plant = Plant(params, fref, hk_hz=HK_HZ)
    loop = Loop(dut, plant)
    await loop.reset()
    dut.start.value = 1

    # cold start
    cycles = await loop.run(cold_cycles, until=lambda loop: loop.value("locked"))
    if not loop.value("locked"):
        record["note"] = f"no lock within {cold_cycles} cycles"
        return record
    if not one_period(loop):
        record["note"] = f"lock flag with the line {plant.delay_s * fref:.2f} periods long"
        return record
    record.update(cold_cycles=cycles, band=bin(loop.controls["band"]).count("1"), vctrl_v=plant.vctrl,
                  error_s=plant.error_s)

    # 2 us without reference, then relock from the held codes
    await loop.run(SETTLE_CYCLES)
    plant.reference_running = False
    await loop.run(LOSS_CYCLES)
    if loop.value("locked"):
        record["note"] = "lock flag kept through the loss"
        return record
    plant.reference_running = True
    cycles = await loop.run(relock_cycles, until=lambda loop: loop.value("locked"))
    if not loop.value("locked"):
        record["note"] = f"no relock within {relock_cycles} cycles"
    elif not one_period(loop):
        record["note"] = f"relock flag with the line {plant.delay_s * fref:.2f} periods long"
    else:
        record["relock_cycles"] = cycles
    record["events"] = len(plant.events)
    return record


@cocotb.test()
async def sweep(dut):
    params = load_sets(os.environ["MODEL_SETS"])["nominal"]
    frequencies = [float(value) for value in os.environ["MODEL_FREQUENCIES"].split(",")]
    cold, relock = int(os.environ["MODEL_COLD_CYCLES"]), int(os.environ["MODEL_RELOCK_CYCLES"])
    records = []
    for fref in frequencies:
        records.append(await point(dut, params, fref, cold, relock))
    with open(os.environ["MODEL_RESULTS"], "w") as stream:
        json.dump(records, stream, indent=1)
