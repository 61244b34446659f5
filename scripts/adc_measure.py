# SAR ADC measurements

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

BITS = 10
# A name and a number, and the window that ngspice prints after an average
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$")
TRANSFER_CONVERSIONS = 8
SINE_CONVERSIONS = 16
SINE_CYCLES = 3
# Ten bit decisions and the random one
DECISIONS = BITS + 1
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sar_adc.limits.toml"
# Accept 1.02 to 1.06 codes per ideal LSB between the demo's end points. The top-plate parasitics shrink every DAC
# step, so the transfer and array runs give 1.027 to 1.050 over the corners, and rounding the end codes adds 0.003.
DEMO_GAIN = (1.02, 1.06)


class MeasureError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line; a name given twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable value in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"value is not finite in line: {line.strip()}")
        figures[match[1]] = value
    return figures


def series(figures, prefix, count):
    missing = [f"{prefix}_{index}" for index in range(count) if f"{prefix}_{index}" not in figures]
    if missing:
        raise MeasureError(f"missing from the run: {', '.join(missing)}")
    return np.array([figures[f"{prefix}_{index}"] for index in range(count)])


def codes_of(values):
    """Codes as read from the bench's probe, which gives whole numbers."""
    codes = np.rint(values)
    if np.any(np.abs(values - codes) > 0.05) or np.any(codes < 0) or np.any(codes > 2**BITS - 1):
        raise MeasureError(f"not a {BITS}-bit code: {values}")
    return codes.astype(int)


def end_point_line(levels, codes):
    """Levels and codes in rising order, the slope of the line through the end points in codes a volt, and each
    code less the line."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 3:
        raise MeasureError("need at least three levels, each with one code")
    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("two conversions at the same level")
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    return levels, codes, slope, codes - (codes[0] + slope * (levels - levels[0]))


def end_point_inl(levels, codes, vref):
    """End-point INL of codes taken at DC levels, with the gain and the input range it implies."""
    levels, codes, slope, inl = end_point_line(levels, codes)
    if np.any(np.diff(codes) < 0):
        raise MeasureError(f"transfer is not monotonic: codes {codes.astype(int).tolist()} at levels {levels.tolist()}")
    lsb = vref / 2**BITS
    ideal_span = (levels[-1] - levels[0]) / lsb
    span = codes[-1] - codes[0]
    if span < ideal_span / 2:
        raise MeasureError(f"codes span {span:.0f} LSB, under half the ideal {ideal_span:.0f}")

    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "gain": float(slope * lsb),
        "vin_min_v": float(levels[0] - codes[0] / slope),
        "vin_max_v": float(levels[0] + (2**BITS - 1 - codes[0]) / slope),
    }


def coherent_sndr(codes, cycles):
    """SNDR of a coherently sampled sine: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8:
        raise MeasureError(f"a record of {count} samples is too short")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


def supply_power(figures, vdd, vref):
    """Mean power from VDD and VREF in uW, with the charge that the reference decoupling gave up."""
    names = ["ivdd", "ivref", "vref_start", "vref_end", "power_span_s", "decoupling_f"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"missing from the run: {', '.join(missing)}")
    if figures["power_span_s"] <= 0 or figures["decoupling_f"] < 0:
        raise MeasureError("the power window or the decoupling is not positive")

    # Source currents are negative in ngspice
    droop = figures["vref_end"] - figures["vref_start"]
    reference_current = figures["ivref"] + figures["decoupling_f"] * droop / figures["power_span_s"]
    power = -(vdd * figures["ivdd"] + vref * reference_current)
    if power <= 0:
        raise MeasureError(f"supply power of {power:.3g} W is not positive")
    return 1e6 * power


def transfer(figures, vref):
    levels = series(figures, "level", TRANSFER_CONVERSIONS)
    codes = codes_of(series(figures, "code", TRANSFER_CONVERSIONS))
    residues, decisions = decision_record(figures, TRANSFER_CONVERSIONS)
    check_decisions(codes, None, decisions)
    return {**end_point_inl(levels, codes, vref), **trip_spread(residues, decisions)}


def decision_record(figures, conversions):
    """Residue before every decision, against VCM in LSB, and the decision taken, a row for each conversion."""
    residues = np.array([series(figures, f"residue_{index}", DECISIONS) for index in range(conversions)])
    decisions = np.array([series(figures, f"decision_{index}", DECISIONS) for index in range(conversions)])
    if np.any((decisions != 0) & (decisions != 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    return residues, decisions.astype(int)


def check_decisions(codes, bits, decisions):
    """The code must be the bit decisions and RND, where the run read it, the last one."""
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    decided = decisions[:, :BITS] @ weights
    for index, (code, value, random) in enumerate(zip(codes, decided, decisions[:, BITS])):
        if code != value:
            raise MeasureError(f"conversion {index}: code {code}, but the decisions read give {value}")
        if bits is not None and bits[index] != random:
            raise MeasureError(f"conversion {index}: RND {bits[index]}, but the random decision read is {random}")


def trip_spread(residues, decisions):
    """Largest residue decided low less the smallest decided high; above zero, two decisions disagree."""
    low = residues[decisions == 0]
    high = residues[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("every decision went the same way, so no trip point is bounded")
    return {"trip_spread_lsb": float(low.max() - high.min()),
            "trip_low_lsb": float(low.max()),
            "trip_high_lsb": float(high.min())}


def sine(figures):
    codes = codes_of(series(figures, "code", SINE_CONVERSIONS))
    bits = series(figures, "rnd", SINE_CONVERSIONS)
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("a random bit is neither 0 nor 1")
    bits = bits.astype(int)
    residues, decisions = decision_record(figures, SINE_CONVERSIONS)
    check_decisions(codes, bits, decisions)
    random = residues[:, BITS]
    return {
        "sndr_db": coherent_sndr(codes, SINE_CYCLES),
        **trip_spread(residues, decisions),
        "random_residue_min_lsb": float(random.min()),
        "random_residue_max_lsb": float(random.max()),
        "rnd_ones": int(bits.sum()),
    }


def function_limit(path=LIMITS):
    """Largest end-point INL that the function row of the locked limits allows, in LSB."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"can't read the limits in {path}: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == "function"]
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} function rows, not one")
    row = found[0]
    limit = row.get("max")
    if row.get("figure") != "transfer.inl_lsb" or row.get("unit") != "LSB" or isinstance(limit, bool) \
            or not isinstance(limit, (int, float)) or not 0 < limit < 2**BITS:
        raise MeasureError(f"the function row of {path} is no end-point INL limit in LSB")
    return float(limit)


def transfer_faults(levels, codes, vref, inl_limit):
    """Every way in which codes at DC levels miss the end-point INL limit or the design's gain window."""
    levels, codes, slope, inl = end_point_line(levels, codes)
    faults = []
    gain = slope * vref / 2**BITS
    if not DEMO_GAIN[0] <= gain <= DEMO_GAIN[1]:
        faults.append(f"the end-point line has {gain:.3f} codes per ideal LSB, "
                      f"outside {DEMO_GAIN[0]} to {DEMO_GAIN[1]}")
    for level, code, error in zip(levels, codes, inl):
        if abs(error) > inl_limit:
            faults.append(f"code {code:.0f} at {level:.4f} V lies {error:+.2f} LSB from the end-point line, "
                          f"beyond the {inl_limit:g} LSB of the function row")
    return faults


def demo(figures, vdd, vref, inl_limit):
    """Table of the demonstration run, with the power that it drew, and the faults of its transfer."""
    count = sum(1 for name in figures if re.fullmatch(r"code_\d+", name))
    if count == 0:
        raise MeasureError("the run printed no code")
    levels = series(figures, "level", count)
    codes = codes_of(series(figures, "code", count))
    bits = series(figures, "rnd", count)
    power = supply_power(figures, vdd, vref)
    lsb = vref / 2**BITS
    lines = ["Input (V)   Code   Ideal code   RND"]
    for level, code, bit in zip(levels, codes, bits):
        lines.append(f"{level:9.4f}   {code:4d}   {int(level // lsb):10d}   {int(bit):3d}")

    # Check the codes against the end-point line
    faults = transfer_faults(levels, codes, vref, inl_limit)
    _, _, slope, inl = end_point_line(levels, codes)
    lines += [
        "",
        f"The end-point line has {slope * lsb:.3f} codes per ideal LSB ({DEMO_GAIN[0]} to {DEMO_GAIN[1]} expected),",
        f"and the farthest code lies {np.max(np.abs(inl)):.2f} LSB from it ({inl_limit:g} LSB allowed).",
        f"Supply power from VDD and VREF: {power:.1f} uW at 1 MS/s. The controller runs here as its gate netlist",
        "in d_cosim, so its own switching is left out; the power bench measures it on kit-cell transistors.",
        "The transient has no device noise, so RND repeats at a fixed input. Its entropy comes from the model.",
    ]
    return "\n".join(lines), faults


def corner_volts(name):
    try:
        volts = float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} does not hold the corner's voltage") from None
    if not 0 < volts < 5:
        raise MeasureError(f"{name} = {volts} is no supply voltage")
    return volts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a SAR ADC bench from its ngspice output")
    parser.add_argument("bench", choices=["transfer", "sine", "power", "demo"])
    parser.add_argument("log", nargs="?", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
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
        figures = read_figures(path.read_text())
        if arguments.bench == "transfer":
            results = transfer(figures, corner_volts("SIGNOFF_VREF"))
        elif arguments.bench == "sine":
            results = sine(figures)
        elif arguments.bench == "demo":
            table, faults = demo(figures, corner_volts("SIGNOFF_VDD"), corner_volts("SIGNOFF_VREF"), function_limit())
            print(table)
            for fault in faults:
                print(f"error: {fault}", file=sys.stderr)
            return 1 if faults else 0
        else:
            results = {"power_uw": supply_power(figures, corner_volts("SIGNOFF_VDD"), corner_volts("SIGNOFF_VREF"))}
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each figure for the sign-off
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
