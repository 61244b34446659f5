# C-DAC capacitances and static linearity

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 10
HALVES = BITS - 1
CODES = 2**BITS
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^\s*device\s+(\S+)\s*$")
CAPACITANCE = re.compile(r"^\s*capacitance\s+(\S+)\s*$")
DUMMY_UNITS = ["c.xdac.xcd[0].c1", "c.xdac.xcd[1].c1"]
CHECK_UNITS = {"unit_p8_0_ff": "c.xdac.xcp8[0].c1", "unit_p8_1_ff": "c.xdac.xcp8[1].c1"}

# Coherent 1 Vpp sine for the DAC error
SINE_AMPLITUDE_V = 0.5
SINE_SAMPLES = 4096
SINE_CYCLES = 1021


class MeasureError(Exception):
    pass


@dataclass
class Array:
    """Capacitances in fF: halves by bit (index 0 is the 1 LSB half), half-LSB pair, dummy, parasitics."""
    positive: np.ndarray
    negative: np.ndarray
    half_positive: float
    half_negative: float
    dummy: float
    parasitic: float

    @property
    def total(self):
        return (self.positive.sum() + self.negative.sum() + self.half_positive + self.half_negative
                + self.dummy + self.parasitic)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"unreadable value in line: {line.strip()}") from None
    if not math.isfinite(value):
        raise MeasureError(f"value is not finite in line: {line.strip()}")
    return value


def read_log(text):
    """Every 'name = number' line, and every device listing of ngspice's show command."""
    figures, units = {}, {}
    device = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = number(match[2], line)
            continue
        match = DEVICE.match(line)
        if match:
            device = match[1]
            continue
        match = CAPACITANCE.match(line)
        if match and device:
            units[device] = number(match[1], line) * 1e15
            device = None
    return figures, units


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"missing from the run: {name}")
    # Accept zero, which a half with nothing on its bottom plate reads
    value = figures[name]
    if value < 0:
        raise MeasureError(f"{name} = {value} is not a capacitance")
    return value


def array_of(figures, units):
    """The array from the bench's figures; the dummy comes from its units' listings."""
    positive = np.array([need(figures, f"c_p{bit}_ff") for bit in range(HALVES)])
    negative = np.array([need(figures, f"c_n{bit}_ff") for bit in range(HALVES)])
    missing = [name for name in DUMMY_UNITS if name not in units]
    if missing:
        raise MeasureError(f"no listing of {', '.join(missing)} in the run")
    dummy = sum(units[name] for name in DUMMY_UNITS)
    if dummy <= 0:
        raise MeasureError(f"dummy of {dummy} fF is not a capacitance")
    array = Array(positive, negative, need(figures, "c_hp_ff"), need(figures, "c_hn_ff"), dummy, 0.0)
    array.parasitic = need(figures, "top_total_ff") - array.total
    if array.parasitic < 0:
        raise MeasureError(f"top plate of {figures['top_total_ff']} fF is smaller than its array")
    return array


def ideal_array(unit=2.645, parasitic=0.0):
    weights = unit * 2.0 ** np.arange(1, HALVES + 1)
    return Array(weights.copy(), weights.copy(), unit, unit, 2 * unit, parasitic)


def thresholds(array):
    """Input at each decision of each code's search, in ideal LSB from VCM.

    Decision i (9 down to 0) sees the top plate moved by every half switched after the decisions above it:
    the positive half of bit i-1 falls from VREF to VSS after a 1, the negative one rises after a 0.
    """
    codes = np.arange(CODES)
    decisions = (codes[:, None] >> np.arange(BITS)[None, :]) & 1
    moves = np.where(decisions[:, 1:] == 1, -array.positive[None, :], array.negative[None, :])
    # Moves of the decisions above each one, summed from the MSB down
    above = np.zeros((CODES, BITS))
    for bit in range(BITS - 2, -1, -1):
        above[:, bit] = above[:, bit + 1] + moves[:, bit]
    return decisions, -CODES * above / array.total


def code_edges(array):
    """Lowest and highest input of every code, in ideal LSB; a missing code has its highest below its lowest."""
    decisions, levels = thresholds(array)
    lower = np.where(decisions == 1, levels, -np.inf).max(axis=1)
    upper = np.where(decisions == 0, levels, np.inf).min(axis=1)
    return lower, upper


def linearity(array):
    """DNL over codes 1 to 1022 and end-point INL over the transitions, in LSB of the average step."""
    lower, upper = code_edges(array)
    step = (lower[CODES - 1] - lower[1]) / (CODES - 2)
    if not step > 0:
        raise MeasureError("the transfer has no positive span")
    dnl = (upper[1:CODES - 1] - lower[1:CODES - 1]) / step - 1
    line = lower[1] + step * np.arange(CODES - 1)
    inl = (lower[1:] - line) / step
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing_codes": int(np.sum(dnl <= -1)),
        "gain": float(1 / step),
    }


def convert(array, inputs):
    """Codes of the binary search for inputs in ideal LSB from VCM, with the comparator at VCM."""
    inputs = np.asarray(inputs, dtype=float)
    top = inputs.copy()
    codes = np.zeros(inputs.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        decision = top > 0
        codes |= decision.astype(int) << bit
        if bit > 0:
            move = np.where(decision, -array.positive[bit - 1], array.negative[bit - 1])
            top = top + CODES * move / array.total
    return codes


def dac_error(array, vref, samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE_V):
    """Rms error of the code centres met by a coherent sine, after a straight-line fit, in LSB."""
    if not 0 < amplitude < vref / 2:
        raise MeasureError(f"a sine of {2 * amplitude} Vpp does not fit in {vref} V")
    phase = 2 * np.pi * cycles * (np.arange(samples) + 0.25) / samples
    inputs = amplitude * np.sin(phase) / (vref / CODES)
    codes = convert(array, inputs)
    if codes.min() == 0 or codes.max() == CODES - 1:
        raise MeasureError("the sine clips at an end of the code range")
    lower, upper = code_edges(array)
    centres = (lower[codes] + upper[codes]) / 2
    slope, offset = np.polyfit(codes, centres, 1)
    return float(np.sqrt(np.mean((centres - offset - slope * codes) ** 2)) / slope)


def figures_of(array, units, vref, figures):
    results = {"c_dummy_ff": array.dummy, "c_parasitic_ff": array.parasitic}

    # Parasitics near the two ends of the input range, where the bench measured them
    for side in ("low", "high"):
        name = f"top_{side}_ff"
        if name in figures:
            results[f"c_parasitic_{side}_ff"] = figures[name] - (array.total - array.parasitic)
    for name, device in CHECK_UNITS.items():
        if device in units:
            results[name] = units[device]

    results.update(linearity(array))
    results["dac_error_lsb"] = dac_error(array, vref)
    return results


def corner_volts(name):
    try:
        volts = float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} does not hold the corner's voltage") from None
    if not 0 < volts < 5:
        raise MeasureError(f"{name} = {volts} is no reference voltage")
    return volts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances and static linearity of the C-DAC from the cdac bench")
    parser.add_argument("log", nargs="?", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--vref", type=float, help="reference voltage (default: $SIGNOFF_VREF)")
    arguments = parser.parse_args(argv)

    # Find the run's output
    if arguments.log:
        path = Path(arguments.log)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        parser.error("no log given and SIGNOFF_DIR is not set")
    print(f"reading {path}", file=sys.stderr)

    try:
        vref = arguments.vref if arguments.vref is not None else corner_volts("SIGNOFF_VREF")
        if not 0 < vref < 5:
            raise MeasureError(f"{vref} V is no reference voltage")
        figures, units = read_log(path.read_text())
        array = array_of(figures, units)
        print(f"array of {array.total - array.parasitic:.1f} fF with {array.parasitic:.1f} fF of parasitics; "
              f"searching {CODES} codes", file=sys.stderr)
        results = figures_of(array, units, vref, figures)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each figure for the sign-off and the model
    # Rounding to a millionth keeps the rounding noise of an ideal array out of the figures.
    for name, value in results.items():
        print(f"{name} = {round(value, 6) + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
