#!/usr/bin/env python3
# ==============================================================================
# logic.py : logic bench around the loop model, and reset test
# ==============================================================================
"""Runs the cocotb cases of benches/logic/logic_cases.py on Icarus, then the
Icarus reset test, and prints failed_tests, passed_tests, unknown_outputs and
cpu_s. Under signoff it works in $SIGNOFF_DIR, standalone in --folder.
"""

import argparse
import ast
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches" / "logic"
sys.path.insert(0, str(HERE))

import harness  # noqa: E402

CASES = "logic_cases"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def parse_unknown(log):
    """The one unknown_outputs figure of a reset test log."""
    found = UNKNOWN.findall(log)
    if len(found) != 1:
        raise ValueError(f"reset test log holds {len(found)} unknown_outputs lines, one expected")
    return int(found[0])


def reset_test(folder, sources=None):
    """Compile and run the reset testbench on Icarus; returns the unknown bit count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in (sources or harness.RTL)] + [str(HERE / "reset_tb.sv")]
    image = folder / "reset.vvp"
    steps = (["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources],
             ["vvp", "-n", str(image)])
    log = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "reset.log").write_text(log)
            raise RuntimeError(f"{command[0]} failed, see {folder / 'reset.log'}")
    (folder / "reset.log").write_text(log)
    return parse_unknown(log)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def case_names(path=HERE / f"{CASES}.py"):
    """Names of the cocotb tests defined in the cases module."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    if not names:
        raise ValueError(f"{path} defines no cocotb tests")
    return names


def tally(expected, results):
    """Passed and missed cases; a case without a result counts as missed."""
    passed = [name for name in expected if results.get(name) is True]
    missed = [name for name in expected if results.get(name) is not True]
    unknown = sorted(set(results) - set(expected))
    if unknown:
        raise ValueError(f"results for cases that the module does not define: {unknown}")
    return passed, missed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "run"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the simulator runs in the build folder, so a relative sets path would miss
    if os.environ.get("LOGIC_SETS"):
        os.environ["LOGIC_SETS"] = str(Path(os.environ["LOGIC_SETS"]).resolve())

    start = os.times()
    try:
        expected = case_names()
        results = harness.run_module(CASES, folder / "cases")
        passed, missed = tally(expected, results)
        unknown = reset_test(folder / "reset")
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"logic bench: {error}")
    end = os.times()
    cpu = (end.children_user - start.children_user + end.children_system - start.children_system +
           end.user - start.user + end.system - start.system)

    for name in expected:
        print(f"case {name}: {'passed' if name in passed else 'missed'}")
    print(f"failed_tests = {len(missed)}")
    print(f"passed_tests = {len(passed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
