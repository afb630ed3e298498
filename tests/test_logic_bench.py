# ==============================================================================
# test_logic_bench.py : results, reset count and case list of the logic bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
# the root first, so that benches/model.py cannot shadow the model package
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
import logic  # noqa: E402
import logic_cases  # noqa: E402


# ------------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------------

def test_results_pass_fail_error_skip():
    results = harness.read_results(CASES / "logic_results_mixed.xml")
    assert results == {"cold_start_400": True, "cold_start_500": False, "cold_start_600": True,
                       "loss_2us_relock": False, "trim_ratio_1_24": False}


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_truncated.xml", "absent.xml"])
def test_results_unreadable(name):
    with pytest.raises(RuntimeError):
        harness.read_results(CASES / name)


def test_tally_counts_missing_case_as_missed():
    passed, missed = logic.tally(["a", "b", "c"], {"a": True, "b": False})
    assert (passed, missed) == (["a"], ["b", "c"])
    passed, missed = logic.tally(["a", "b", "c"], {"c": True, "b": True, "a": False})
    assert (passed, missed) == (["b", "c"], ["a"])


def test_tally_refuses_foreign_results():
    with pytest.raises(ValueError):
        logic.tally(["a"], {"a": True, "z": True})


def test_case_names():
    names = logic.case_names()
    assert len(names) == len(set(names)) >= 8
    assert {"cold_start_400", "trim_cannot_succeed", "long_loss_leaks_to_rail"} <= set(names)
    with pytest.raises(ValueError):
        logic.case_names(CASES / "logic_no_cases.py")


# ------------------------------------------------------------------------------
# Tap pattern classes of the cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("periods, word, kind", [
    (0.5, 0b00000000, "short"), (0.79, 0b11100000, "short"), (0.81, 0b11110000, "arm"),
    (1.0, 0b11110000, "arm"), (1.3, 0b00111000, "arm"), (1.36, 0b00011100, "long"),
    (2.1, 0b01100110, "long"), (3.9, 0b10101010, "long"),
])
def test_tap_word_and_class(periods, word, kind):
    assert logic_cases.tap_word(periods * 2e-9, 2e-9) == word
    assert logic_cases.reading(word) == kind


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_unknown_count_read():
    assert logic.parse_unknown((CASES / "logic_reset_counted.log").read_text()) == 3


@pytest.mark.parametrize("name", ["logic_reset_twice.log", "logic_reset_garbled.log"])
def test_unknown_count_garbled(name):
    with pytest.raises(ValueError):
        logic.parse_unknown((CASES / name).read_text())


def test_reset_test_counts_unset_bits(tmp_path):
    # 42 bits at each of the five checks
    assert logic.reset_test(tmp_path, [CASES / "logic_reset_stub.sv"]) == 5 * 42


def test_reset_test_of_the_rtl(tmp_path):
    assert logic.reset_test(tmp_path) == 0
