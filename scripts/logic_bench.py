#!/usr/bin/env python3
"""Reset and sequence bench of the SAR controller in Icarus, RTL and gate level."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/logic/sar_ctrl_tb.sv"
RTL = ROOT / "rtl/sar_ctrl.sv"
NETLIST = ROOT / "build/logic/sar_ctrl.v"
NETLIST_SOURCES = [RTL, ROOT / "synth/sar_ctrl.tcl"]
TIMEOUT = 600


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
        "rtl": ([], [RTL]),
        "gate": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], kit_models() + [NETLIST]),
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


def figure(text, label, view):
    match = re.search(rf"^sar_ctrl_tb: {label} (\d+)$", text, re.M)
    if not match:
        raise BenchError(f"{view}: the bench printed no '{label}'")
    return int(match.group(1))


def simulate(view, defines, sources, folder):
    binary = folder / f"sar_ctrl_{view}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", binary, *sources, BENCH], folder / f"iverilog_{view}.log", folder)
    output = run(["vvp", "-n", binary, f"+view={view}"], folder / f"vvp_{view}.log", folder)

    # Show the progress of the bench
    for line in output.splitlines():
        if line.startswith(("ERROR", "UNKNOWN", "conversion", "wake", "power-down", "reset test")):
            print(f"  {view}: {line}")
    if not re.search(r"^sar_ctrl_tb: done$", output, re.M):
        raise BenchError(f"{view}: the bench stopped before its end")

    unknown = figure(output, "unknown output bits after reset", view)
    errors = figure(output, "sequence errors", view)
    conversions = figure(output, "conversions checked", view)
    print(f"logic_bench: {view}: {conversions} conversions, {unknown} unknown output bits, {errors} sequence errors",
          flush=True)
    return unknown, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        results = {view: simulate(view, defines, sources, folder) for view, (defines, sources) in views().items()}
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {sum(unknown for unknown, _ in results.values())}")

    # Fail the run on any sequence error, since the reset figure alone would hide it
    errors = sum(errors for _, errors in results.values())
    if errors:
        print(f"logic_bench: error: {errors} sequence errors, see the vvp logs in {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
