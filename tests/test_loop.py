# ==============================================================================
# test_loop.py : loop bench helpers
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import point  # noqa: E402


def test_figure_reads_one_value():
    log = "delay               =  1.65011e-09 targ=  3.2e-09 trig=  1.5e-09\npreset = 0.4\n"
    assert point.figure(log, "delay") == pytest.approx(1.65011e-09)
    assert point.figure(log, "preset") == pytest.approx(0.4)


@pytest.mark.parametrize("log", ["", "delay = \n", "delay = 1e-9\ndelay = 2e-9\n", "Error: measure delay failed\n"])
def test_figure_refuses_missing_or_repeated(log):
    with pytest.raises(SystemExit):
        point.figure(log, "delay")


def test_band_code_is_thermometer():
    assert [point.band_code(band) for band in (0, 1, 3, 7)] == [0, 0b1, 0b111, 0b1111111]


def test_levels_msb_first_and_rails():
    lines = point.levels("trim1_", 4, 0b1000)
    assert lines[0] == "Rtrim1_3 trim1_3 logic 1k"
    assert lines[1:] == [f"Rtrim1_{bit} trim1_{bit} 0 1k" for bit in (2, 1, 0)]


def test_interpolator_codes_select_one_tap_each():
    for code in (loop.CMD_CODE, loop.WRS_CODE):
        assert bin(code["even"]).count("1") == 1
        assert bin(code["odd"]).count("1") == 1
