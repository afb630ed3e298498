# ==============================================================================
# test_flow.py : parsing of the flow bench's reports
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Router report
# ------------------------------------------------------------------------------

def test_violations_are_counted():
    assert flow.parse_violations(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 2


def test_empty_report_of_a_clean_route_is_zero():
    assert flow.parse_violations("", case("flow_route_clean.log")) == 0


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="three a violation"):
        flow.parse_violations(case("flow_drc_garbled.rpt"), case("flow_route_two.log"))


def test_unknown_line_fails():
    report = case("flow_drc_two.rpt").replace("bbox = (", "box = (", 1)
    with pytest.raises(ValueError, match="not understood"):
        flow.parse_violations(report, case("flow_route_two.log"))


def test_report_and_log_must_agree():
    with pytest.raises(ValueError, match="its log 0"):
        flow.parse_violations(case("flow_drc_two.rpt"), case("flow_route_clean.log"))


def test_cut_router_log_fails():
    with pytest.raises(ValueError, match="no violation count"):
        flow.parse_violations("", case("flow_route_cut.log"))


# ------------------------------------------------------------------------------
# Timing and Liberty
# ------------------------------------------------------------------------------

def test_slack_is_read():
    assert flow.parse_slack(case("flow_timing_slow.log")) == {"setup_slack_ns": 18.6823,
                                                              "hold_slack_ns": 0.2752}


def test_infinite_slack_fails():
    with pytest.raises(ValueError, match="hold_slack_ns"):
        flow.parse_slack(case("flow_timing_garbled.log"))


def test_missing_slack_fails():
    with pytest.raises(ValueError, match="lacks"):
        flow.parse_slack(case("flow_timing_no_hold.log"))


def test_repeated_slack_fails():
    with pytest.raises(ValueError, match="twice"):
        flow.parse_slack(case("flow_timing_slow.log") * 2)


def test_liberty_of_each_corner():
    assert flow.parse_liberty(case("flow_report_liberty.log")) == {
        "slow": "/kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": "/kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
    }


def test_run_without_corners_fails():
    with pytest.raises(ValueError, match="corners"):
        flow.parse_liberty(case("flow_report_one_corner.log"))


def test_cells_need_their_metric():
    assert flow.parse_cells({"finish__design__instance__count__stdcell": 3552}) == 3552
    with pytest.raises(ValueError, match="metrics lack"):
        flow.parse_cells(json.loads("{}"))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(monkeypatch, tmp_path, script):
    """Runs the bench's main with a stand-in for flow/run.sh."""
    run = tmp_path / "run.sh"
    run.write_text(f"#!/bin/sh\n{script}\n")
    run.chmod(0o755)
    monkeypatch.setattr(flow, "RUN", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    monkeypatch.setattr(sys, "argv", ["flow.py"])
    with pytest.raises(SystemExit) as stop:
        flow.main()
    return stop.value.code


def test_failed_flow_fails_the_bench(monkeypatch, tmp_path, capsys):
    code = bench(monkeypatch, tmp_path, "exit 2")
    assert code and "flow failed (exit 2)" in str(code)
    assert " = " not in capsys.readouterr().out


def test_flow_without_results_fails_the_bench(monkeypatch, tmp_path, capsys):
    code = bench(monkeypatch, tmp_path, 'mkdir -p "$1/results/ihp-sg13g2/dll_top/base"')
    assert code and "missing" in str(code)
    assert " = " not in capsys.readouterr().out
