#!/usr/bin/env python3
"""SNDR and random-bit bias of the model split among their causes, from the block figures of each model run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import adc_measure as measure  # noqa: E402
import cdac_linearity  # noqa: E402

BOLTZMANN = 1.380649e-23
CODES = 1024
SINE_AMPLITUDE_V = 0.5
HALVES = cdac_linearity.HALVES
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")
TERMS = ["quantisation", "ktc", "comparator", "dac_mismatch", "kickback"]


class BudgetError(Exception):
    pass


def need(figures, name, where):
    if name not in figures:
        raise BudgetError(f"{where}: the model run printed no {name}")
    return figures[name]


def array_of(figures, where):
    def value(name):
        return need(figures, f"model_{name}", where)

    return cdac_linearity.Array(
        np.array([value(f"c_p{bit}_ff") for bit in range(HALVES)]),
        np.array([value(f"c_n{bit}_ff") for bit in range(HALVES)]),
        value("c_hp_ff"), value("c_hn_ff"), value("c_dummy_ff"), value("c_parasitic_ff"))


def budget(figures, where):
    """Each cause's rms code error and bias, the SNDR that they add up to, and the model's own figures."""
    vref = need(figures, "vref_v", where)
    temperature = need(figures, "temperature_c", where) + 273.15
    lsb = vref / CODES
    array = array_of(figures, where)

    # Codes per ideal LSB: the parasitics attenuate every DAC step
    gain = array.total / (array.total - array.parasitic)
    signal = SINE_AMPLITUDE_V / lsb * gain / math.sqrt(2)

    # Rms code error of each cause, in LSB of the codes
    kick_top = [need(figures, f"model_kick_top_{side}_v", where) for side in (0, 1)]
    kick_vcm = [need(figures, f"model_kick_vcm_{side}_v", where) for side in (0, 1)]
    shift = abs((kick_top[1] - kick_vcm[1]) - (kick_top[0] - kick_vcm[0])) / lsb
    try:
        mismatch = cdac_linearity.dac_error(array, vref)
    except cdac_linearity.MeasureError as error:
        raise BudgetError(f"{where}: {error}")
    rms = {
        "quantisation": 1 / math.sqrt(12),
        "ktc": math.sqrt(BOLTZMANN * temperature / (array.total * 1e-15)) / lsb * gain,
        "comparator": need(figures, "model_noise_v", where) / lsb * gain,
        "dac_mismatch": mismatch,
        # A shift of the trip point that follows the decision before acts as an error of half its size
        "kickback": shift / 2 * gain,
    }
    total = math.sqrt(sum(value ** 2 for value in rms.values()))

    # Bias of the random bit: where the half-LSB pair leaves the residue's centre against the trip point,
    # and the charge that the LSB decision leaves on the top plate, which the random decision sees
    step = (array.positive[0] + array.negative[0]) / 2
    centre = (array.half_negative - array.half_positive) / 2 / step
    bias = {"dac_mismatch": centre, "kickback": (kick_top[0] + kick_top[1]) / 2 / lsb * gain}

    return {
        "rms": rms,
        "sndr_db": 20 * math.log10(signal / total),
        "model_sndr_db": need(figures, "sndr_db", where),
        "bias": bias,
        "model_bias": need(figures, "bias", where),
    }


def read_runs(folder):
    """Figures of every model run under a sign-off's spec/model folder, by corner and sample."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"no model runs in {folder}")
    runs = {}
    for path in sorted(folder.iterdir()):
        match = RUN.match(path.name)
        log = path / "command.log"
        if not match or not log.is_file():
            continue
        try:
            figures = measure.read_figures(log.read_text())
        except measure.MeasureError as error:
            raise BudgetError(f"{log}: {error}")
        runs[(match["corner"], int(match["sample"] or 0))] = figures
    if not runs:
        raise BudgetError(f"no model run with a command.log in {folder}")
    return runs


def table(runs):
    """Rows of the budget: each corner's nominal run and its sample with the lowest model SNDR."""
    rows = []
    for corner in CORNERS:
        samples = {sample: figures for (name, sample), figures in runs.items() if name == corner}
        if not samples:
            raise BudgetError(f"no model run at {corner}")
        chosen = [("nominal", samples[0])] if 0 in samples else []
        mismatched = {sample: figures for sample, figures in samples.items() if sample > 0}
        if mismatched:
            worst = min(mismatched, key=lambda sample: need(mismatched[sample], "sndr_db", f"{corner} {sample}"))
            chosen.append((f"sample {worst}", mismatched[worst]))
        for label, figures in chosen:
            rows.append((corner, label, budget(figures, f"{corner} {label}")))
    return rows


def render(rows):
    lines = [
        "| Corner | Run | Quantisation | kT/C | Comparator | DAC mismatch | Kickback | Budget SNDR | Model SNDR "
        "| Difference | Bias from DAC | Bias from kickback | Model bias |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, label, result in rows:
        rms = " | ".join(f"{result['rms'][term]:.3f}" for term in TERMS)
        difference = result["sndr_db"] - result["model_sndr_db"]
        lines.append(
            f"| {corner} | {label} | {rms} | {result['sndr_db']:.1f} dB | {result['model_sndr_db']:.1f} dB "
            f"| {difference:+.1f} dB | {result['bias']['dac_mismatch']:+.4f} | {result['bias']['kickback']:+.4f} "
            f"| {result['model_bias']:+.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error budget of SNDR and random-bit bias from the model runs")
    parser.add_argument("folder", nargs="?", default="build/signoff/sar_adc/spec/model",
                        help="spec/model folder of a sign-off run")
    arguments = parser.parse_args(argv)
    print(f"error_budget: reading {arguments.folder}", file=sys.stderr)
    try:
        print(render(table(read_runs(arguments.folder))))
    except BudgetError as error:
        print(f"error_budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
