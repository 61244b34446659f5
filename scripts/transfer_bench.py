#!/usr/bin/env python3
"""Codes at eight stepped DC levels on transistors, then the model with its noise off on the same levels."""

import sys
from pathlib import Path

import numpy as np

import adc_measure as measure
import bit_measure
import model_blocks as blocks
from bench_run import ROOT, BenchError, environment, simulate, write_deck

DECK = ROOT / "benches/transfer.sp"
# Levels of the transfer deck, in the order it steps them
LEVELS = [0.1, 1.1, 0.2981, 0.9027, 0.4481, 0.7527, 0.5971, 0.6029]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vref = measure.corner_volts("SIGNOFF_VREF")

        # Convert on transistors with the controller in d_cosim
        figures = measure.read_figures(simulate(write_deck(DECK, folder, "transfer", kit_cells=True), "transfer"))
        results = measure.transfer(figures, vref)
        levels = measure.series(figures, "level", len(LEVELS))
        if np.any(np.abs(levels - LEVELS) > 1e-3):
            raise BenchError(f"the deck sampled {levels.tolist()}, not the levels {LEVELS}")
        codes = measure.codes_of(measure.series(figures, "code", len(LEVELS)))

        # Convert the same levels in the model, noise off
        parameters, printed = blocks.block_figures(folder, "transfer")
        arguments = blocks.corner_arguments(parameters) + ["+noise_on=0", "+mode=transfer", f"+count={len(LEVELS)}"]
        arguments += [f"+level_{index}={level}" for index, level in enumerate(LEVELS)]
        model_levels, model_codes = blocks.read_codes(blocks.run_model(arguments, folder, "model_transfer", "transfer"))
        if model_codes.size != len(LEVELS) or np.any(np.abs(model_levels - LEVELS) > 1e-9):
            raise BenchError(f"the model converted {model_levels.tolist()}, not the levels {LEVELS}")
        error = bit_measure.code_error(model_codes, codes)
        signed = bit_measure.code_error_signed(model_codes, codes)
    except (BenchError, measure.MeasureError, bit_measure.MeasureError) as error:
        print(f"transfer: error: {error}", file=sys.stderr)
        return 1

    # Print the transistor figures, both sets of codes and their difference
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for index, (code, model_code) in enumerate(zip(codes, model_codes)):
        print(f"code_{index} = {code}")
        print(f"model_code_{index} = {model_code}")
    print(f"model_error_lsb = {error}")
    print(f"model_error_signed_lsb = {signed}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
