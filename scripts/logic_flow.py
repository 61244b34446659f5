#!/usr/bin/env python3
"""Stock OpenROAD flow of the SAR controller, with its slack and violations."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow/run.sh"
TIMING_SCRIPT = ROOT / "flow/final_timing.tcl"
SDC = ROOT / "flow/sar_ctrl.sdc"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
TOOLS = ("make", "yosys", "openroad", "klayout")

# A slack this large means that no path was constrained
UNCONSTRAINED_NS = 1e6

# Guard against a hung tool; a run that hits it fails
FLOW_TIMEOUT = 1800
TIMING_TIMEOUT = 300


class FlowError(Exception):
    pass


def flow_settings(text):
    """Values that the flow prints for print-NAME targets."""
    settings = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in SETTINGS:
            settings[match.group(1)] = match.group(2).strip()
    missing = [name for name in SETTINGS if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    return settings


def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0:
        raise FlowError("the DRC report holds text but no 'violation type' entry")
    return count


def route_drc_metric(text):
    """The detailed router's own count of DRC errors from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("the routing metrics hold no count of DRC errors")
    return value


def antenna_count(text):
    """Pins that break the antenna rules, from check_antennas."""
    counts = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count from check_antennas, found {len(counts)}")
    return int(counts[0])


def corner_slacks(text):
    """Worst slack in ns of each check at each corner, from final_timing.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.match(r"^slack (setup|hold) (slow|fast) (\S+)$", line.strip())
        if not match:
            raise FlowError(f"can't read the slack line '{line.strip()}'")
        check, corner, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"can't read the {check} slack '{value}' at {corner}")
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"the {check} slack at {corner} is {value}: no path is constrained")
        if (check, corner) in slacks:
            raise FlowError(f"the {check} slack at {corner} is printed twice")
        slacks[check, corner] = slack
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def read_text(path, what):
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def work_folder():
    """A fresh folder under build/ for this run."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build/flow"
    if not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is outside build/, so it is not cleared")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_flow(work):
    """Run the flow to a finished design and show each step as it starts."""
    environment = dict(os.environ, FLOW_WORK=str(work))
    log_path = work / "flow.log"
    print(f"logic_flow: running {FLOW_SCRIPT.relative_to(ROOT)}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(FLOW_SCRIPT), "finish"], cwd=ROOT, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            for line in process.stdout:
                log.write(line)
                if line.startswith("Running ") or line.startswith("Elapsed time:"):
                    print(f"  {line.rstrip()}", flush=True)
            process.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            raise FlowError(f"the flow ran longer than {FLOW_TIMEOUT} s")
    if process.returncode != 0:
        tail = "\n".join(log_path.read_text(errors="replace").strip().splitlines()[-20:])
        raise FlowError(f"the flow exited with {process.returncode}, log in {log_path}\n{tail}")

    # Ask the flow where it put its results
    result = subprocess.run([str(FLOW_SCRIPT), *(f"print-{name}" for name in SETTINGS)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its settings\n{result.stdout}{result.stderr}")
    return flow_settings(result.stdout)


def run_timing(work, settings):
    """Time the routed design at both corners and check its antennas."""
    environment = dict(os.environ, SAR_CTRL_SDC=str(SDC), TIMING_REPORT=str(work / "final_timing.rpt"),
                       **{name: settings[name] for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR")})
    log_path = work / "final_timing.log"
    print(f"logic_flow: timing 6_final.odb with 6_final.spef at {' and '.join(CORNERS)}, log in {log_path}",
          flush=True)
    try:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)], cwd=work,
                                env=environment, capture_output=True, text=True, timeout=TIMING_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"openroad ran longer than {TIMING_TIMEOUT} s on the timing script")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout + result.stderr, re.M):
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise FlowError(f"openroad failed on the timing script, log in {log_path}\n{tail}")
    return result.stdout


def measure(work):
    settings = run_flow(work)
    results = Path(settings["RESULTS_DIR"])
    reports = Path(settings["REPORTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow's result {results / name} is missing")

    # Count routing and antenna violations
    drc = route_drc_count(read_text(reports / "5_route_drc.rpt", "the DRC report"))
    drc_metric = route_drc_metric(read_text(logs / "5_2_route.json", "the routing metrics"))
    if drc != drc_metric:
        raise FlowError(f"the DRC report lists {drc} violations and the router counted {drc_metric}")
    output = run_timing(work, settings)
    antennas = antenna_count(output)
    print(f"logic_flow: {drc} routing DRC errors, {antennas} antenna violations", flush=True)

    # Take the worst slack of both corners
    slacks = corner_slacks(output)
    for check in CHECKS:
        print(f"logic_flow: {check} slack " + ", ".join(f"{slacks[check, corner]:.3f} ns at {corner}"
                                                      for corner in CORNERS), flush=True)
    return drc + antennas, worst_slack(slacks, "setup"), worst_slack(slacks, "hold")


def main():
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"{', '.join(missing)} not on the path")
        if "PDK_ROOT" not in os.environ:
            raise FlowError("PDK_ROOT is not set")
        violations, setup, hold = measure(work_folder())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_flow: error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_flow: flow and timing took {usage.ru_utime + usage.ru_stime:.0f} s of CPU (user and system)",
          flush=True)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
