# ==============================================================================
# test_logic_synth.py : the RTL synthesises in Yosys with no latches
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LATCH = re.compile(r"^\s*(\d+)\s+\$(_DLATCH\w*|dlatch\w*|adlatch\w*)\s*$", re.M)
PROBLEMS = re.compile(r"Found and reported (\d+) problems")


def synthesise(sources, top):
    """Latch cells and check problems of a read_slang synthesis. read_slang turns
    an incomplete always_comb into a loop rather than a latch, so the loops that
    check reports count too. A failed read or synthesis raises RuntimeError."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    script = f"read_slang {' '.join(str(path) for path in sources)} --top {top}; synth -top {top}; stat; check"
    result = subprocess.run([yosys, "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed on {top}: {result.stderr.strip()[-500:]}")
    log = result.stdout
    statistics = log[log.rfind("Printing statistics"):]
    problems = PROBLEMS.findall(log)
    if not problems or "Printing statistics" not in log:
        raise RuntimeError(f"no statistics or check report from yosys on {top}")
    latches = sum(int(count) for count, _ in LATCH.findall(statistics))
    return latches, int(problems[-1]), statistics


def test_rtl_has_no_latch():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL in rtl/"
    latches, problems, statistics = synthesise(sources, "dll_ctrl")
    assert re.search(r"\$_DFF", statistics), "no flip-flops in the synthesised logic"
    assert (latches, problems) == (0, 0)


def test_latch_is_counted():
    latches, _, _ = synthesise([CASES / "logic_latch.sv"], "logic_latch")
    assert latches == 4


def test_open_branch_is_a_problem():
    latches, problems, _ = synthesise([CASES / "logic_open_branch.sv"], "logic_open_branch")
    assert latches + problems > 0


def test_syntax_error_fails():
    with pytest.raises(RuntimeError):
        synthesise([CASES / "logic_syntax.sv"], "logic_syntax")
