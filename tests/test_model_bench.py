# ==============================================================================
# test_model_bench.py : figures of the model bench from sweep records
# ==============================================================================
import dataclasses
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.params import load_sets  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"


def record(fref_mhz, cold=None, relock=None, band=None, note="", start=None, restart=None):
    def arm(delay):
        return None if delay is None else {"band": 0, "preset_code": 3, "vctrl_v": 0.5, "start_delay_t": delay,
                                           "pair_error_t": delay - 1}
    return {"fref_hz": fref_mhz * 1e6, "cold_cycles": cold, "relock_cycles": relock, "band": band,
            "vctrl_v": None, "error_s": None, "events": 0, "note": note, "arm": arm(start), "rearm": arm(restart)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_time_picks_the_longest_in_either_order(order):
    records = [record(400, cold=30), record(500, cold=53), record(600, cold=31)][::order]
    assert bench.worst_time(records, "cold_cycles", 400, "cold") == pytest.approx(53 * 40e-9)


def test_worst_time_counts_a_missed_lock_as_its_allowance():
    records = [record(400, cold=30), record(401, note="no lock within 400 cycles"), record(402, cold=60)]
    assert bench.worst_time(records, "cold_cycles", 400, "cold") == pytest.approx(400 * 40e-9)


def test_bandwidths_from_the_band_kept_at_600_mhz():
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    params = dataclasses.replace(params, vhigh_v=0.95)
    records = [record(600, cold=30, relock=15, band=0)]
    ratio, typical = bench.bandwidths(params, records)
    vctrl = loop.lock_vctrl(params, 0, 1 / 600e6)
    assert typical == pytest.approx(loop.bandwidth_to_ref(loop.loop_factor(params, vctrl, 0)) * 600, rel=1e-9)
    assert ratio == pytest.approx(loop.worst_bandwidth(params)[0], rel=1e-9)


def test_unstable_loop_prints_half_the_reference():
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    params = dataclasses.replace(params, capacitor_f=params.capacitor_f / 100, vhigh_v=0.95)
    ratio, typical = bench.bandwidths(params, [record(600, band=0)])
    assert ratio == 0.5 and typical == pytest.approx(300)


# ------------------------------------------------------------------------------
# Arms against the first-pair range
# ------------------------------------------------------------------------------
# The linear set's range is 0.5 T + 100 ps to 1.5 T + 100 ps: at 500 MHz 0.55
# to 1.55 T, at 250 MHz 0.525 to 1.525 T.

@pytest.mark.parametrize("order", [1, -1])
def test_arm_margins_pick_the_closest_end_in_either_order(order):
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    records = [record(500, start=1.45), record(250, start=0.6), record(400, start=1.0)][::order]
    lowest, highest, margin, fref = bench.arm_margins(params, records, "arm")
    assert (lowest, highest) == pytest.approx((0.6, 1.45))
    assert margin == pytest.approx(0.075, abs=1e-9)
    assert fref == 250e6


def test_arm_margins_are_negative_outside_the_range():
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    records = [record(500, restart=1.6), record(500, restart=1.0)]
    assert bench.arm_margins(params, records, "rearm")[2] == pytest.approx(-0.05, abs=1e-9)


def test_arm_margins_without_any_pair():
    params = load_sets(CASES / "model_linear_set.json")["nominal"]
    assert bench.arm_margins(params, [record(500), record(600)], "arm") is None
