#!/usr/bin/env python3
"""Self-checking bench of the SAR controller around the model, in Icarus, RTL and gate level."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/logic/sar_ctrl_tb.sv"
MODEL = ROOT / "model/sar_adc_model.sv"
RTL = ROOT / "rtl/sar_ctrl.sv"
NETLIST = ROOT / "build/logic/sar_ctrl.v"
NETLIST_SOURCES = [RTL, ROOT / "synth/sar_ctrl.tcl"]
TIMEOUT = 600

# Summary lines of the testbench, by figure
SUMMARY = {
    "conversions": "conversions checked",
    "wakes": "wakes",
    "unknown": "unknown output bits after reset",
    "failures": "failures",
}

PROGRESS = ("FAIL", "UNKNOWN", "reset test", "codes:", "release ")


class BenchError(Exception):
    pass


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} is missing")
    return models


def views():
    """Sources and defines of each simulated view."""
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is missing: build it with make logic")
    stale = [source.name for source in NETLIST_SOURCES if source.stat().st_mtime > NETLIST.stat().st_mtime]
    if stale:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than {' and '.join(stale)}: rebuild it with make logic")

    # Use the kit's functional models with a unit delay on each cell
    return {
        "rtl": ([], [MODEL, RTL]),
        "gate": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DGATE_NETLIST"], kit_models() + [NETLIST, MODEL]),
    }


def run(command, log, cwd):
    print(f"logic_bench: running {' '.join(str(word) for word in command[:3])} ...", flush=True)
    try:
        result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}\n{tail}")
    return result.stdout


def parse_summary(text, view):
    """Figures of one view from the testbench's printout."""
    if not re.search(r"^sar_ctrl_tb: done$", text, re.M):
        raise BenchError(f"{view}: the bench stopped before its end")

    figures = {}
    for key, label in SUMMARY.items():
        values = re.findall(rf"^sar_ctrl_tb: {label} (.*)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{view}: the bench printed {len(values)} lines of '{label}', not one")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{view}: '{label}' is not a count: {values[0]!r}")
        figures[key] = int(values[0])

    # A bench that checked nothing has not run
    if figures["conversions"] == 0 or figures["wakes"] == 0:
        raise BenchError(f"{view}: the bench checked {figures['conversions']} conversions in {figures['wakes']} wakes")
    return figures


def figure_lines(results):
    """The bench's figures, summed over the views."""
    if not results:
        raise BenchError("no view was simulated")
    failures = sum(figures["failures"] for figures in results.values())
    unknown = sum(figures["unknown"] for figures in results.values())
    return [f"failures = {failures}", f"unknown_outputs = {unknown}"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(view, defines, sources, folder):
    start = cpu_seconds()
    binary = folder / f"sar_ctrl_{view}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", binary, *sources, BENCH], folder / f"iverilog_{view}.log", folder)
    output = run(["vvp", "-n", binary, f"+view={view}"], folder / f"vvp_{view}.log", folder)

    # Show the progress of the bench
    for line in output.splitlines():
        if line.startswith(PROGRESS):
            print(f"  {view}: {line}")

    figures = parse_summary(output, view)
    print(f"logic_bench: {view}: {figures['conversions']} conversions in {figures['wakes']} wakes, "
          f"{figures['unknown']} unknown output bits after reset, {figures['failures']} failed checks, "
          f"{cpu_seconds() - start:.1f} s of CPU", flush=True)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        results = {view: simulate(view, defines, sources, folder) for view, (defines, sources) in views().items()}
        lines = figure_lines(results)
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    # Failed checks are a figure, so they leave the exit code alone
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
