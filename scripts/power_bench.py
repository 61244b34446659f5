#!/usr/bin/env python3
"""Supply power with the controller on transistors, and its codes against the event-driven controller."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import adc_measure as measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/power.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURES = {"transistors": "macro.spice", "cosim": "macro_cosim.spice"}
CONVERSIONS = 4
TIMEOUT = 3600
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def inline(path, fixture, used, seen=()):
    """The deck with every .include written out, the bench fixture swapped in, and $ROOT filled in."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            text.append(line)
            continue
        name = match[1]
        if name == FIXTURES["transistors"]:
            name = FIXTURES[fixture]
            used.append(name)
        target = (path.parent / name).resolve()
        text += [f"* from {target.relative_to(ROOT)}"] + inline(target, fixture, used, seen + (path,))
    return text


def write_deck(fixture, folder, header, netlist, kit):
    """One power deck with the named controller fixture, in the run folder."""
    used = []
    lines = inline(DECK, fixture, used)
    if used != [FIXTURES[fixture]]:
        raise BenchError(f"{DECK.name} must include {FIXTURES['transistors']} once")
    deck = folder / f"power_{fixture}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit}", *lines[1:], ""]))
    return deck


def simulate(deck):
    log = deck.with_suffix(".log")
    print(f"power: running ngspice on {deck.name} ...", flush=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran longer than {TIMEOUT} s")
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        tail = "\n".join(errors[:5] or output.strip().splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}), log in {log}\n{tail}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"power: {deck.name} done in {seconds:.0f} s of CPU", flush=True)
    return measure.read_figures(output)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        if not kit.is_file():
            raise BenchError(f"kit cells {kit} are missing")
        vdd = measure.corner_volts("SIGNOFF_VDD")
        vref = measure.corner_volts("SIGNOFF_VREF")

        figures = {fixture: simulate(write_deck(fixture, folder, header, netlist, kit)) for fixture in FIXTURES}
        codes = {fixture: measure.codes_of(measure.series(values, "code", CONVERSIONS))
                 for fixture, values in figures.items()}
        power = measure.supply_power(figures["transistors"], vdd, vref)
    except (BenchError, measure.MeasureError) as error:
        print(f"power: error: {error}", file=sys.stderr)
        return 1

    # Print the power, both sets of codes and their largest difference
    print(f"power_uw = {power:.6g}")
    for fixture, values in codes.items():
        for index, code in enumerate(values):
            print(f"code_{fixture}_{index} = {code}")
    print(f"code_difference_lsb = {max(abs(codes['transistors'] - codes['cosim']))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
