# Tests of the flow bench's readers

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_flow as flow  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_flow.py"
CASES = ROOT / "tests" / "cases"
TIMING = (CASES / "logic_flow_timing.txt").read_text()
ROUTE_DRC = (CASES / "logic_flow_route_drc.rpt").read_text()
ROUTE_METRICS = (CASES / "logic_flow_route.json").read_text()


def swap_corners(text):
    return text.replace("slow", "corner_a").replace("fast", "slow").replace("corner_a", "fast")


# Slack at two corners

def test_worst_setup_keeps_its_sign():
    slacks = flow.corner_slacks(TIMING)
    assert slacks["setup", "slow"] == -0.123
    assert slacks["setup", "fast"] == 4.5
    assert flow.worst_slack(slacks, "setup") == -0.123


@pytest.mark.parametrize("text", [TIMING, swap_corners(TIMING)], ids=["slow_first", "fast_first"])
def test_worst_is_taken_in_either_order(text):
    slacks = flow.corner_slacks(text)
    assert flow.worst_slack(slacks, "setup") == -0.123
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.156149, abs=1e-6)


def test_worst_hold_is_the_smaller_positive():
    text = TIMING.replace("0.6452695227450842", "0.09").replace("0.15614940338278305", "0.9")
    assert flow.worst_slack(flow.corner_slacks(text), "hold") == 0.09


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("slack hold fast 0.15614940338278305\n", ""),
    TIMING.replace("slack setup slow -0.123", "slack setup slow -0,123"),
    TIMING.replace("slack setup fast 4.5", "slack setup fast INF"),
    TIMING.replace("slack setup fast 4.5", "slack setup fast 1e+30"),
    TIMING.replace("slack hold slow 0.6452695227450842", "slack hold slow nan"),
    TIMING.replace("slack hold slow 0.6452695227450842", "slack hold fast 0.6452695227450842"),
    TIMING.replace("slack setup slow -0.123", "slack setup slow"),
], ids=["empty", "missing_corner", "comma", "infinite", "unconstrained", "nan", "twice", "no_value"])
def test_bad_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# Routing and antenna violations

def test_route_drc_counts_each_entry_once():
    assert flow.route_drc_count(ROUTE_DRC) == 3


def test_empty_route_drc_report_is_clean():
    assert flow.route_drc_count("") == 0


def test_garbled_route_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_count("bbox = (16.72, 25.6) - (16.86, 25.78) on Layer met1\n")


def test_route_metric_is_the_final_count():
    assert flow.route_drc_metric(ROUTE_METRICS) == 3


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 65}),
    json.dumps({"detailedroute__route__drc_errors": "3"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([3]),
], ids=["empty", "garbled", "missing", "string", "negative", "list"])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_drc_metric(text)


def test_antenna_count_reads_pins():
    assert flow.antenna_count(TIMING) == 5


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("[INFO ANT-0001] Found 5 pin violations.\n", ""),
    TIMING + "[INFO ANT-0001] Found 0 pin violations.\n",
], ids=["empty", "missing", "twice"])
def test_bad_antenna_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.antenna_count(text)


# Flow settings

def test_flow_settings_are_read():
    text = "\n".join(f"{name}: /some/{name.lower()}" for name in flow.SETTINGS) + "\nmake: nothing to be done\n"
    settings = flow.flow_settings(text)
    assert settings["RESULTS_DIR"] == "/some/results_dir"
    assert settings["SLOW_LIB_FILES"] == "/some/slow_lib_files"


def test_missing_flow_setting_fails():
    text = "\n".join(f"{name}: /some/path" for name in flow.SETTINGS if name != "FAST_LIB_FILES")
    with pytest.raises(flow.FlowError):
        flow.flow_settings(text + "\nFAST_LIB_FILES: \n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt", "the DRC report")


# Whole bench

def test_failed_flow_prints_no_figure():
    run_folder = ROOT / "build" / "test_logic_flow"
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder), FLOW_HOME=str(run_folder / "no_flow_here"))
    try:
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                                timeout=120)
    finally:
        shutil.rmtree(run_folder, ignore_errors=True)
    assert result.returncode != 0
    assert "logic_flow: error:" in result.stderr
    assert " = " not in result.stdout


def test_work_folder_outside_build_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "keep").write_text("kept")
    with pytest.raises(flow.FlowError):
        flow.work_folder()
    assert (tmp_path / "flow" / "keep").read_text() == "kept"
