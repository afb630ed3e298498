# ==============================================================================
# model_rtl.py : cold start and relock sweep of the RTL around the plant
# ==============================================================================
"""cocotb module of the model bench, run on Icarus through the logic harness.

MODEL_SETS names a sets file whose nominal set is the one fitted at the
corner, MODEL_FREQUENCIES the reference frequencies in Hz (comma separated),
MODEL_COLD_CYCLES and MODEL_RELOCK_CYCLES the hk_clk cycles allowed for cold
lock and relock (0 runs the cold start alone), and MODEL_RESULTS the JSON
file that receives one record a frequency.

Each record holds the arm of the cold start and the first arm after the
reference returns, each as the plant's band and preset code when the
detector armed, the line delay of the first pair it compared (start_delay_t)
and that pair's error, both in periods.

Outside cocotb, arm_point(params, fref_hz, folder) runs the cold start alone
at one frequency and returns {band, preset_code, start_delay_t, locked}.
"""

import json
import os
import sys
from pathlib import Path

import cocotb

# benches/model.py would shadow the model package, so the root goes first
HERE = Path(__file__).resolve().parent
ROOT = str(HERE.parent)
sys.path.insert(0, ROOT)
if str(HERE / "logic") not in sys.path:
    sys.path.append(str(HERE / "logic"))

from harness import Loop, run_module  # noqa: E402
from model.params import load_sets, write_sets  # noqa: E402
from model.plant import Plant  # noqa: E402

HK_HZ = 25e6
SETTLE_CYCLES = 20         # in lock before the reference stops
LOSS_CYCLES = 50           # 2 us without reference
COLD_CYCLES = 400


def one_period(loop):
    return abs(loop.plant.error_s) < 0.25 / loop.plant.fref_hz


def arm_summary(arm, fref):
    """An arm of the plant as it goes into a record; None for no arm."""
    if arm is None:
        return None
    paired = arm["pair_error_s"] is not None
    return {"band": arm["band"], "preset_code": arm["preset_code"], "vctrl_v": arm["vctrl_v"],
            "start_delay_t": arm["start_delay_t"] if paired else None,
            "pair_error_t": arm["pair_error_s"] * fref if paired else None}


async def point(dut, params, fref, cold_cycles, relock_cycles):
    record = {"fref_hz": fref, "cold_cycles": None, "relock_cycles": None, "band": None,
              "vctrl_v": None, "error_s": None, "events": 0, "note": "", "arm": None, "rearm": None}
    plant = Plant(params, fref, hk_hz=HK_HZ)
    loop = Loop(dut, plant)
    await loop.reset()
    dut.start.value = 1

    # cold start
    cycles = await loop.run(cold_cycles, until=lambda loop: loop.value("locked"))
    record["arm"] = arm_summary(plant.arms[0] if plant.arms else None, fref)
    record["events"] = len(plant.events)
    if not loop.value("locked"):
        record["note"] = f"no lock within {cold_cycles} cycles"
        return record
    if not one_period(loop):
        record["note"] = f"lock flag with the line {plant.delay_s * fref:.2f} periods long"
        return record
    record.update(cold_cycles=cycles, band=bin(loop.controls["band"]).count("1"), vctrl_v=plant.vctrl,
                  error_s=plant.error_s)
    if relock_cycles == 0:
        return record

    # 2 us without reference, then relock from the held codes
    await loop.run(SETTLE_CYCLES)
    plant.reference_running = False
    await loop.run(LOSS_CYCLES)
    if loop.value("locked"):
        record["note"] = "lock flag kept through the loss"
        record["events"] = len(plant.events)
        return record
    armed = len(plant.arms)
    plant.reference_running = True
    cycles = await loop.run(relock_cycles, until=lambda loop: loop.value("locked"))
    record["rearm"] = arm_summary(plant.arms[armed] if len(plant.arms) > armed else None, fref)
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


# ------------------------------------------------------------------------------
# Arm point for the transistor loop
# ------------------------------------------------------------------------------

def run_sweep(params, frequencies, folder, cold_cycles=COLD_CYCLES, relock_cycles=0):
    """Records of the RTL around the plant of params at each frequency (Hz), run
    on Icarus in folder. A run that fails or returns other frequencies raises
    RuntimeError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sets = folder / "model_sets.json"
    results = folder / "model_sweep.json"
    if results.exists():
        results.unlink()
    write_sets(sets, {"nominal": params}, "written by benches/model_rtl.py for its own Icarus run")
    env = {"MODEL_SETS": str(sets), "MODEL_RESULTS": str(results),
           "MODEL_COLD_CYCLES": str(cold_cycles), "MODEL_RELOCK_CYCLES": str(relock_cycles),
           "MODEL_FREQUENCIES": ",".join(f"{fref:.0f}" for fref in frequencies)}
    outcome = run_module("model_rtl", folder / "rtl", test_dir=HERE, extra_env=env)
    if outcome != {"sweep": True} or not results.is_file():
        raise RuntimeError(f"the RTL sweep did not complete ({outcome}), see {folder / 'rtl'}")
    records = json.loads(results.read_text())
    if [record["fref_hz"] for record in records] != [float(f"{fref:.0f}") for fref in frequencies]:
        raise RuntimeError("the RTL sweep returned other frequencies than it was given")
    return records


def arm_point(params, fref_hz, folder, cold_cycles=COLD_CYCLES):
    """Where the sequencer arms the detector in a cold start at fref_hz, with the
    RTL around the plant of params: band and preset code at arming, the line
    delay of the first compared pair in periods, and whether the cold start
    locked. Values the run did not reach are None."""
    record = run_sweep(params, [fref_hz], folder, cold_cycles, relock_cycles=0)[0]
    arm = record["arm"] or {"band": None, "preset_code": None, "start_delay_t": None}
    return {"band": arm["band"], "preset_code": arm["preset_code"], "start_delay_t": arm["start_delay_t"],
            "locked": record["cold_cycles"] is not None}
