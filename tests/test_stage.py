# ==============================================================================
# test_stage.py : netlist reading of the stage bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stage  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_tap_run_follows_delay_line():
    assert stage.tap_run("tap1") == "Crun_tap1 tap1 0 8f"
    assert stage.tap_run("tap2") == "Crun_tap2 tap2 0 8f"


def test_tap_run_either_node_order():
    assert stage.tap_run("tap2", CASES / "stage_line_two_runs.sp") == "Crun_tap2 0 tap2 8f"


@pytest.mark.parametrize("tap, path", [
    ("tap1", CASES / "stage_line_two_runs.sp"),    # two capacitors on one tap
    ("tap0", CASES / "stage_line_two_runs.sp"),    # none
    ("tap1", CASES / "no_such_line.sp"),
])
def test_tap_run_refusals(tap, path):
    with pytest.raises(SystemExit):
        stage.tap_run(tap, path)
