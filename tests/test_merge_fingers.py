# ==============================================================================
# test_merge_fingers.py : merging parallel fingers of an extraction
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            name, drain, gate, source, bulk, model, params = merge_fingers.parse(line.replace(" m=", " count="))
            found[name] = (drain, gate, source, {key: merge_fingers.value(item) for key, item in params.items()
                                                 if key != "pre_layout"})
    return found


def test_turned_fingers_merge_with_each_node_keeping_its_junctions():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X3"}
    drain, gate, source, params = merged["X0"]
    assert (drain, gate, source) == ("a", "g", "b")
    assert params["count"] == 3
    # node a: 0.3 + 0.2 + 0.5 pF um^2 of area, node b: 0.1 + 0.1 + 0.3, each over three fingers
    assert params["ad"] == pytest.approx(1.0e-12 / 3, rel=1e-5)
    assert params["as"] == pytest.approx(0.5e-12 / 3, rel=1e-5)
    assert params["pd"] == pytest.approx(7.5e-6 / 3, rel=1e-5)
    assert params["ps"] == pytest.approx(4.0e-6 / 3, rel=1e-5)
    assert params["w"] == pytest.approx(1e-6)


def test_lone_device_and_other_lines_stay():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    lone = next(line for line in lines if line.startswith("X3"))
    assert " m=" not in lone and "w=2u" in lone
    assert "Cw0 a b 1e-15" in lines and lines[-1] == ".ends cell"


def test_other_sizes_do_not_merge():
    lines = CASE.read_text().replace("X2 a g b vss sg13_lv_nmos ad=0.5p pd=4u as=0.3p ps=2u w=1u",
                                     "X2 a g b vss sg13_lv_nmos ad=0.5p pd=4u as=0.3p ps=2u w=2u").splitlines()
    merged = devices(merge_fingers.merge(lines))
    assert merged["X0"][3]["count"] == 2 and merged["X2"][3]["w"] == pytest.approx(2e-6)


@pytest.mark.parametrize("line, message", [
    ("X9 a g b vss sg13_lv_nmos ad=0.1p w=1u l=0.13u", "lacks"),
    ("X9 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u m=2", "multiple"),
    ("X9 a g b sg13_lv_nmos w=1u", "unreadable"),
    ("X9 a g b vss sg13_lv_nmos ad=1q pd=1u as=0.1p ps=1u w=1u l=0.13u", "unreadable"),
    ("X9 a g b vss cap_cmim w=1u l=1u", "unreadable"),
])
def test_garbled_devices_fail(line, message):
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge([line])
