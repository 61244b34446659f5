#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import io
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

import adc_measure as measure
import bit_measure
import model_blocks as blocks
from bench_run import ROOT, BenchError
from model_bench import BITS_PER_INPUT, INPUTS, SINE_COUNT, SINE_CYCLES
from transfer_bench import LEVELS

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMITS = ROOT / "signoff/sar_adc.limits.toml"
BITS = 10
TRANSFER_FIGURES = ["inl_lsb", "gain", "vin_min_v", "vin_max_v"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# The comparator is the one drawn cell and every bench simulates its extraction, so a run that signoff marks
# as schematic had the other leaves as schematics
NETLISTS = {"schematic": "leaves as schematics, comparator extracted", "configured": "comparator extracted",
            "layout": "comparator extracted"}
# About 640 x 400 pixels, each file under 100 kB
SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000
FLOOR_DBFS = -160.0


class PlotError(Exception):
    pass


def read_text(path):
    print(f"datasheet_plots: reading {path}", flush=True)
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None


# Transfer at the eight levels

def read_transfer(path):
    """Codes of the transistors and of the model at the bench's levels, with the bench's own figures."""
    text = read_text(path)
    try:
        figures = measure.read_figures(text)
        codes = measure.codes_of(measure.series(figures, "code", len(LEVELS)))
        model_codes = measure.codes_of(measure.series(figures, "model_code", len(LEVELS)))
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    missing = [name for name in TRANSFER_FIGURES if name not in figures]
    if missing:
        raise PlotError(f"{path}: missing from the run: {', '.join(missing)}")
    return {"codes": codes, "model_codes": model_codes, **{name: figures[name] for name in TRANSFER_FIGURES}}


def end_point_residues(levels, codes):
    """Levels in rising order, their codes, and each code less the line through the two end points, in LSB."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.ndim != 1 or levels.size < 3:
        raise PlotError("need at least three levels, each with one code")
    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]
    if np.any(np.diff(levels) <= 0):
        raise PlotError("two codes at the same level")
    if codes[-1] <= codes[0]:
        raise PlotError(f"codes {codes.astype(int).tolist()} do not rise from the lowest level to the highest")
    line = codes[0] + (codes[-1] - codes[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    return levels, codes, codes - line


def transfer_corner(path):
    """Both transfers of one corner with their end-point INL at each level."""
    data = read_transfer(path)
    levels, codes, residues = end_point_residues(LEVELS, data["codes"])
    _, model_codes, model_residues = end_point_residues(LEVELS, data["model_codes"])

    # Check the levels against the bench's own INL, so that a level list out of the deck's order fails
    worst = float(np.max(np.abs(residues)))
    if abs(worst - data["inl_lsb"]) > 0.005:
        raise PlotError(f"{path}: the levels give an INL of {worst:.4f} LSB where the bench printed "
                        f"{data['inl_lsb']:.4f}")
    return {**data, "levels": levels, "codes": codes, "residues": residues, "model_codes": model_codes,
            "model_residues": model_residues}


# Model sine

def read_sine(path, count=SINE_COUNT):
    print(f"datasheet_plots: reading {path}", flush=True)
    try:
        _, codes = blocks.read_codes(path)
        codes = bit_measure.code_array(codes, "sine")
    except (BenchError, bit_measure.MeasureError) as error:
        raise PlotError(f"{path}: {error}") from None
    if codes.size != count:
        raise PlotError(f"{path}: {codes.size} codes where {count} are expected")
    return codes


def spectrum_dbfs(codes):
    """Bins 1 to N/2 and the amplitude in each against a full-scale sine, in dBFS."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise PlotError(f"a record of {codes.size} codes is too short for a spectrum")
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:] / codes.size

    # Halve the Nyquist bin, which has no mirror
    if codes.size % 2 == 0:
        amplitude[-1] /= 2
    full_scale = 2**BITS / 2
    dbfs = 20 * np.log10(np.maximum(amplitude / full_scale, 10 ** (FLOOR_DBFS / 20)))
    return np.arange(1, amplitude.size + 1), dbfs


def sine_figures(codes, cycles=SINE_CYCLES):
    try:
        sndr = measure.coherent_sndr(codes, cycles)
    except measure.MeasureError as error:
        raise PlotError(f"sine: {error}") from None
    bins, dbfs = spectrum_dbfs(codes)
    return {"bins": bins, "dbfs": dbfs, "sndr_db": sndr, "count": len(codes), "cycles": cycles}


# Random bit across one code

def read_entropy(path, count=INPUTS, bits=BITS_PER_INPUT):
    """Input, Shannon entropy and P(RND=1) at each input of the model's bit record, and the averaged entropy."""
    text = read_text(path)
    try:
        records = bit_measure.read_bit_record(text, count, bits)
        entropy = np.array([bit_measure.shannon_entropy(rnd) for _, rnd, _ in records])
        ones = np.array([bit_measure.ones_fraction(rnd) for _, rnd, _ in records])
    except bit_measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    vin = np.array([vin for vin, _, _ in records])
    if np.any(np.diff(vin) <= 0):
        raise PlotError(f"{path}: the inputs do not rise with the index")
    return {"vin": vin, "entropy": entropy, "ones": ones, "average": float(entropy.mean())}


# Sign-off values and limits

def read_values(path):
    """Rows of a sign-off's values.csv."""
    text = read_text(path)
    reader = csv.DictReader(io.StringIO(text))
    missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return [dict(line, source=f"{path} line {reader.line_num}") for line in reader]


def row_at_corners(values, row, corners=CORNERS):
    """Value, unit and netlist of one row at each corner."""
    found = {}
    for line in values:
        if line["row"] != row or line["where"] not in corners:
            continue
        where = line["where"]
        if where in found:
            raise PlotError(f"{line['source']}: {row} at {where} is given twice")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{line['source']}: unreadable value {line['value']!r} of {row}") from None
        if not math.isfinite(value):
            raise PlotError(f"{line['source']}: {row} is not finite")
        found[where] = (value, line["unit"], line["netlist"])
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"no value of {row} at {', '.join(missing)}")
    return found


def netlist_words(found):
    """How the runs behind a row were simulated, in the plot's words."""
    unknown = sorted({netlist for _, _, netlist in found.values() if netlist not in NETLISTS}, key=str)
    if unknown:
        raise PlotError(f"unknown netlist {', '.join(map(repr, unknown))}")
    return " and ".join(sorted({NETLISTS[netlist] for _, _, netlist in found.values()}))


def comparator_noise(values, corners=CORNERS):
    found = row_at_corners(values, "comparator_noise", corners)
    units = sorted({unit for _, unit, _ in found.values()}, key=str)
    if units != ["LSB"]:
        raise PlotError(f"comparator_noise is given in {', '.join(map(repr, units))}, not LSB")
    return {"noise": {corner: found[corner][0] for corner in corners}, "netlist": netlist_words(found)}


def spec_limits(path, name):
    """Lower and upper limit of one row of a limits file."""
    text = read_text(path)
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = [spec for spec in config.get("spec", []) if spec.get("name") == name]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} rows named {name}")
    limits = [rows[0].get(key) for key in ("min", "max")]
    if not all(isinstance(limit, (int, float)) and not isinstance(limit, bool) for limit in limits):
        raise PlotError(f"{path}: {name} has no min and max")
    return float(limits[0]), float(limits[1])


def gather(run, limits=LIMITS):
    """Everything the plots need, read before any plot is drawn."""
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv")
    return {
        "transfer": {corner: transfer_corner(spec / "transfer" / corner / "command.log") for corner in CORNERS},
        "transfer_netlist": netlist_words(row_at_corners(values, "function")),
        "sine": sine_figures(read_sine(spec / "model" / "tt" / "sine.txt")),
        "entropy": {corner: read_entropy(spec / "model" / corner / "entropy.txt") for corner in CORNERS},
        "noise": comparator_noise(values),
        "noise_limits": spec_limits(limits, "comparator_noise"),
    }


# Drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", verticalalignment="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, over {MAX_BYTES / 1000:.0f} kB")
    print(f"datasheet_plots: wrote {path} ({size / 1000:.0f} kB)", flush=True)


def draw_transfer(transfer, netlist, path):
    plt = pyplot()
    figure, (codes_axes, inl_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.22, wspace=0.3)

    # Plot codes and residues of each corner
    for corner, data in transfer.items():
        colour = COLOURS[corner]
        codes_axes.plot(data["levels"], data["codes"], "o", color=colour, markersize=4,
                        label=f"{corner}, gain {data['gain']:.3f}")
        codes_axes.plot(data["levels"], data["model_codes"], "x", color=colour, markersize=6)
        inl_axes.plot(data["levels"], data["residues"], "o-", color=colour, markersize=4,
                      label=f"{corner}, {data['inl_lsb']:.2f} LSB")
        inl_axes.plot(data["levels"], data["model_residues"], "x--", color=colour, markersize=6)

    codes_axes.set(xlabel="input (V)", ylabel="code", ylim=(0, 2**BITS - 1))
    codes_axes.legend(loc="upper left", fontsize=7)
    inl_axes.set(xlabel="input (V)", ylabel="end-point INL (LSB)")
    inl_axes.axhline(0, color="0.5", linewidth=0.8)
    inl_axes.legend(loc="best", title="transistors, worst", fontsize=7, title_fontsize=7)
    figure.suptitle("Transfer at 8 levels: transistors (o) and model with noise off (x)")
    save(plt, figure, path, f"transfer bench at {', '.join(transfer)}: transistors ({netlist}, controller in "
                            "d_cosim),\nand the model set by block runs at the same corner")


def draw_spectrum(sine, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.17)
    axes.plot(sine["bins"], sine["dbfs"], color="tab:blue", linewidth=0.8)
    axes.set(xlabel="bin", ylabel="amplitude (dBFS)", xlim=(0, sine["bins"][-1]))
    axes.set_title(f"Model at tt, nominal: 1 Vpp sine, {sine['count']} codes, {sine['cycles']} cycles, "
                   f"SNDR {sine['sndr_db']:.1f} dB")
    save(plt, figure, path, "model bench at tt without mismatch, every noise on, set by block runs at tt")


def draw_entropy(entropy, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.17)

    # Plot entropy solid and P(RND=1) dashed for each corner
    for corner, data in entropy.items():
        offset_mv = (data["vin"] - data["vin"][0]) * 1e3
        axes.plot(offset_mv, data["entropy"], "-", color=COLOURS[corner],
                  label=f"{corner}, entropy {data['average']:.3f} averaged")
        axes.plot(offset_mv, data["ones"], "--", color=COLOURS[corner])

    axes.set(xlabel=f"input above the first of the {INPUTS} levels (mV)", ylabel="entropy (solid), P(RND=1) (dashed)",
             ylim=(0, 1.05))
    axes.legend(loc="lower right")
    axes.set_title("Random bit across one code, model")
    save(plt, figure, path, f"model bench at {', '.join(entropy)} without mismatch, {INPUTS} inputs of "
                            f"{BITS_PER_INPUT} conversions, set by block runs at each corner")


def draw_noise(noise, limits, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.17)
    corners = list(noise["noise"])
    axes.plot(corners, [noise["noise"][corner] for corner in corners], "o", color="tab:blue", markersize=7)
    for corner in corners:
        axes.annotate(f"{noise['noise'][corner]:.3f}", (corner, noise["noise"][corner]), xytext=(8, -3),
                      textcoords="offset points")
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.annotate(f"limit {limit:g} LSB", (0, limit), xycoords=("axes fraction", "data"), xytext=(4, 3),
                      textcoords="offset points", color="tab:red")
    axes.set(ylabel="input-referred noise (LSB rms)", ylim=(0, limits[1] * 1.2), xlim=(-0.5, len(corners) - 0.5))
    axes.set_title(f"Comparator noise, estimate from .noise, {noise['netlist']}")
    save(plt, figure, path, f"cmp_noise bench at {', '.join(corners)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/sar_adc", help="sign-off run folder")
    parser.add_argument("--out", default="doc", help="folder of the plots")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        data = gather(arguments.run)
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
        draw_transfer(data["transfer"], data["transfer_netlist"], out / "transfer_inl.png")
        draw_spectrum(data["sine"], out / "sndr_spectrum.png")
        draw_entropy(data["entropy"], out / "entropy_inputs.png")
        draw_noise(data["noise"], data["noise_limits"], out / "comparator_noise.png")
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
