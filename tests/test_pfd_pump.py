# ==============================================================================
# test_pfd_pump.py : detector and pump bench measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfd_pump  # noqa: E402

PERIOD = 1.6667e-9
VDD = 1.2
STEP = 1e-12


def pulses(time, starts, width, edge=40e-12):
    """Trapezoid pulses from 0 to VDD, width between the half-swing points."""
    v = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        v += VDD * (rise - fall)
    return v


def waves(up_width, down_width, down_shift=0.0, current=None, cycles=8):
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    starts = PERIOD / 2 + PERIOD * np.arange(cycles + 1)
    up = pulses(time, starts, up_width)
    dn = pulses(time, starts + down_shift, down_width)
    return {"time": time, "up": up, "upb": VDD - up, "dn": dn, "dnb": VDD - dn,
            "current": np.zeros_like(time) if current is None else current(time)}


def test_widths_and_overlap_at_the_crossings():
    record = waves(130e-12, 110e-12, down_shift=10e-12)
    up, down, overlap, charge = pfd_pump.pulse_figures(record, PERIOD, PERIOD / 4, 8)
    assert up == pytest.approx(130e-12, abs=0.5e-12)
    assert down == pytest.approx(110e-12, abs=0.5e-12)
    # down runs from 10 to 120 ps after up starts, inside up
    assert overlap == pytest.approx(110e-12, abs=0.5e-12)
    assert charge == 0


def test_overlap_of_pulses_shifted_either_way():
    early = pfd_pump.pulse_figures(waves(130e-12, 130e-12, down_shift=-40e-12), PERIOD, PERIOD / 4, 8)[2]
    late = pfd_pump.pulse_figures(waves(130e-12, 130e-12, down_shift=40e-12), PERIOD, PERIOD / 4, 8)[2]
    assert early == pytest.approx(90e-12, abs=0.5e-12)
    assert late == pytest.approx(90e-12, abs=0.5e-12)


def test_net_charge_per_cycle():
    # 20 uA for 100 ps in every cycle is 2 fC a cycle
    def current(time):
        phase = np.mod(time, PERIOD)
        return np.where((phase > 0.2e-9) & (phase < 0.3e-9), 20e-6, 0.0)
    charge = pfd_pump.pulse_figures(waves(130e-12, 130e-12, current=current), PERIOD, PERIOD / 4, 8)[3]
    assert charge == pytest.approx(2e-15, rel=0.02)


def test_missing_pulse_fails():
    record = waves(130e-12, 130e-12)
    record["dn"][record["time"] > 5 * PERIOD] = 0.0
    record["dnb"][record["time"] > 5 * PERIOD] = VDD
    with pytest.raises(ValueError):
        pfd_pump.pulse_figures(record, PERIOD, PERIOD / 4, 8)


def test_net_charge_up_shortens_the_line_so_tap8_settles_early():
    assert pfd_pump.equivalent_error(0.2e-15, 20e-6, 20e-6) == pytest.approx(-10e-12)
    assert pfd_pump.equivalent_error(-0.2e-15, 20e-6, 20e-6) == pytest.approx(10e-12)
    assert pfd_pump.equivalent_error(0.2e-15, 40e-6, 40e-6) == pytest.approx(-5e-12)
    assert pfd_pump.equivalent_error(0.2e-15, 30e-6, 10e-6) == pytest.approx(-10e-12)


@pytest.mark.parametrize("currents", [(0.0, 0.0), (-20e-6, -20e-6), (np.nan, 20e-6)])
def test_equivalent_error_refuses_dead_pump(currents):
    with pytest.raises(ValueError):
        pfd_pump.equivalent_error(0.2e-15, *currents)


def test_parse_takes_one_value_and_refuses_repeats():
    assert pfd_pump.parse("vpreset = 0.39\nup_0 = 2e-05\n", ["vpreset", "up_0"]) == {"vpreset": 0.39, "up_0": 2e-05}
    with pytest.raises(SystemExit):
        pfd_pump.parse("vpreset = 0.39\nvpreset = 0.4\n", ["vpreset"])
    with pytest.raises(SystemExit):
        pfd_pump.parse("vpreset = nan\n", ["vpreset"])
    with pytest.raises(SystemExit):
        pfd_pump.parse("", ["vpreset"])


def test_worst_error_keeps_sign_in_either_order():
    first = {"typ_1p20V_25C": [3.0, -7.5, 1.0], "slow_1p14V_125C": [12.0, -2.0]}
    second = {"slow_1p14V_125C": [-2.0, 12.0], "typ_1p20V_25C": [1.0, -7.5, 3.0]}
    for errors in (first, second):
        by_corner, overall = pfd_pump.worst_errors(errors)
        assert by_corner == {"typ_1p20V_25C": -7.5, "slow_1p14V_125C": 12.0}
        assert overall == 12.0
    assert pfd_pump.worst_errors({"fast_1p26V_m40C": [-20.0, 4.0]})[1] == -20.0


@pytest.mark.parametrize("errors", [{}, {"typ_1p20V_25C": []}, {"typ_1p20V_25C": [1.0, np.nan]}])
def test_worst_error_refuses_missing_rows(errors):
    with pytest.raises(ValueError):
        pfd_pump.worst_errors(errors)


class _Point:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder


def test_mismatch_header_names_the_corner_mismatch_models_and_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    text = pfd_pump.mismatch_header(_Point("slow_1p14V_125C", tmp_path), 3).read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert ".option seed=3" in text and ".temp 125" in text and ".param vdd=1.14" in text


def test_mismatch_header_refuses_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(KeyError):
        pfd_pump.mismatch_header(_Point("nokit_1p20V_25C", tmp_path), 1)
