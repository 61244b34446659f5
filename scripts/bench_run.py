# ngspice runs of command benches

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
# An error line of ngspice, and not a measure whose name begins with "error"
ERROR_LINE = re.compile(r"^error(?!\w*\s*=)", re.I)
TIMEOUT = 3600
MISMATCH_SWITCH = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)(\S+?)(\s*)$", re.I)
NOMINAL_HEADER = "header_nominal.spice"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def inline(path, swaps=None, used=None, seen=()):
    """The deck with every .include written out, included files swapped by name, and $ROOT filled in."""
    swaps = swaps or {}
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
        if name in swaps:
            name = swaps[name]
            if used is not None:
                used.append(name)
        target = (path.parent / name).resolve()
        shown = target.relative_to(ROOT) if target.is_relative_to(ROOT) else target
        text += [f"* from {shown}"] + inline(target, swaps, used, seen + (path,))
    return text


def read_header():
    """Lines of the sign-off's header, and the index of the one line that sets MC_MM_SWITCH."""
    path = Path(environment("SIGNOFF_HEADER"))
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read the header {path}: {error.strerror}")
    hits = [index for index, line in enumerate(lines) if MISMATCH_SWITCH.match(line)]
    mentions = [line for line in lines if "mc_mm_switch" in line.lower() and not line.lstrip().startswith("*")]
    if len(hits) != 1 or len(mentions) != 1:
        raise BenchError(f"the header {path} has {len(hits)} lines '.param MC_MM_SWITCH=...' and "
                         f"{len(mentions)} that name it, not one")
    return lines, hits[0]


def has_mismatch():
    """Whether the sign-off's header draws mismatch, as in a sample run."""
    lines, index = read_header()
    value = MISMATCH_SWITCH.match(lines[index])[2]
    try:
        return float(value) != 0
    except ValueError:
        raise BenchError(f"the header sets MC_MM_SWITCH to {value}, not a number") from None


def nominal_header(folder):
    """A copy of the sign-off's header in the run folder with the mismatch switch off."""
    lines, index = read_header()
    lines[index] = MISMATCH_SWITCH.sub(lambda match: f"{match[1]}0{match[3]}", lines[index])
    path = folder / NOMINAL_HEADER
    path.write_text("\n".join(lines + [""]))
    return path


def write_deck(source, folder, name, swaps=None, parameters=None, kit_cells=False, nominal=False):
    """A bench deck in the run folder with the sign-off's header and netlist, and parameters set anew.

    A nominal deck includes a copy of the header with mismatch off, so that it draws none in a sample run.
    """
    used = []
    lines = inline(source, swaps, used)
    if swaps and sorted(used) != sorted(swaps.values()):
        raise BenchError(f"{source.name} must include each of {', '.join(swaps)} once")

    # Replace each named parameter where the deck defines it
    for parameter, value in (parameters or {}).items():
        pattern = re.compile(rf"^(\.param\b.*\b{parameter}\s*=\s*)(\S+)(.*)$", re.I)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{source.name} defines parameter {parameter} {len(hits)} times, not once")
        lines[hits[0]] = pattern.sub(lambda match: f"{match[1]}{value}{match[3]}", lines[hits[0]])

    header_path = nominal_header(folder) if nominal else environment("SIGNOFF_HEADER")
    header = [f".include {header_path}", f".include {environment('SIGNOFF_NETLIST')}"]
    if kit_cells:
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        if not kit.is_file():
            raise BenchError(f"kit cells {kit} are missing")
        header.append(f".include {kit}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], *header, *lines[1:], ""]))
    return deck


def simulate(deck, label):
    """Run ngspice on a deck; its output, which any error line voids."""
    log = deck.with_suffix(".log")
    print(f"{label}: running ngspice on {deck.name} ...", flush=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran longer than {TIMEOUT} s")
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error.strerror}")
    output = done.stdout + done.stderr
    log.write_text(output)
    # Read each stream on its own, because stdout can end without a line break
    errors = [line for text in (done.stdout, done.stderr) for line in text.splitlines() if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        tail = "\n".join(errors[:5] or output.strip().splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}), log in {log}\n{tail}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    print(f"{label}: {deck.name} done in {seconds:.1f} s of CPU", flush=True)
    return output
