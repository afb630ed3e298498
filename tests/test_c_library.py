# ==============================================================================
# test_c_library.py : C bring-up library against the RTL and the plant
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
FOLDER = ROOT / "build" / "c_library" / "test"
CASES = "c_cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(LOGIC))
# the root first, so that benches/model.py cannot shadow the model package
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
import logic  # noqa: E402

NAMES = logic.case_names(LOGIC / f"{CASES}.py")


def generator():
    spec = importlib.util.spec_from_file_location("regs_generate", ROOT / "regs" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build_library(folder):
    """libdll.so from sw/ with plain cc, through the library's own build rule."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "sw"), f"OUT={folder}"], capture_output=True, text=True)
    library = folder / "libdll.so"
    if result.returncode != 0 or not library.is_file():
        raise RuntimeError(f"library build failed: {(result.stdout + result.stderr).strip()}")
    return library


def run_cases(folder):
    """{case: passed} of the cocotb cases on the flattened dll_top."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    library = build_library(folder)
    top = folder / "dll_top_flat.v"
    generator().flatten_top(top)

    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(LOGIC), str(ROOT)):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[top], hdl_toplevel="dll_top", build_dir=folder / "sim", timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
        results = runner.test(test_module=CASES, hdl_toplevel="dll_top", build_dir=folder / "sim",
                              test_dir=folder / "sim", results_xml=str(folder / "results.xml"),
                              extra_env={"C_LIBRARY": str(library)}, seed=1, log_file=folder / "test.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"cocotb run of {CASES} failed ({error}), see {folder}") from None
    return harness.read_results(results)


@pytest.fixture(scope="module")
def outcome():
    start = os.times()
    results = run_cases(FOLDER)
    end = os.times()
    cpu = (end.children_user - start.children_user + end.children_system - start.children_system +
           end.user - start.user + end.system - start.system)
    print(f"cpu_s = {cpu:.1f}")
    return results


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_results_name_every_case(outcome):
    assert set(outcome) == set(NAMES), f"results {sorted(outcome)}, cases {NAMES}"


@pytest.mark.parametrize("case", NAMES)
def test_case(outcome, case):
    assert outcome.get(case) is True, f"{case} missed, see {FOLDER / 'test.log'}"
