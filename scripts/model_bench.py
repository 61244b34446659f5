#!/usr/bin/env python3
"""Block runs at the sign-off's corner and seed, then the real-number model for the random bit and a sine."""

import os
import sys
from pathlib import Path

import adc_measure as measure
import bit_measure
import model_blocks as blocks
from bench_run import BenchError, environment, has_mismatch

# Random bit: DC inputs across one LSB from mid-scale
# A mismatch sample converts a tenth as many bits. The entropy and bias rows judge the run without
# mismatch, and a sample's random-bit figures are printed for the record, where 10^3 bits an input moved the
# averaged entropy by at most 0.008 (0.715 against 0.723 in the worst tt sample); that saves about 5 s of CPU
# in each sample run.
INPUTS = 64
BITS_PER_INPUT = 10000
SAMPLE_BITS_PER_INPUT = 1000
# Coherent 1 Vpp sine about VREF/2
SINE_COUNT = 1024
SINE_CYCLES = 83
SINE_AMPLITUDE_V = 0.5
SINE_SKIP = 2
# Input range: the transitions to codes 1 and 1023 with the model's noise off, each searched between two
# levels that hold offsets of 0.3 V, in 20 halvings down to 0.7 uV
TRANSITIONS = {1: (-0.3, 0.4), 1023: (0.8, 1.5)}
TRANSITION_TRIALS = 20


def seed():
    value = os.environ.get("SIGNOFF_SEED", "0") or "0"
    try:
        return int(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED = {value} is not a whole number")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vref = measure.corner_volts("SIGNOFF_VREF")
        lsb = vref / 1024
        parameters, printed = blocks.block_figures(folder, "model")
        arguments = blocks.corner_arguments(parameters) + ["+noise_on=1", f"+seed={seed()}"]

        # Random bit at each input over one code width, which the top plate's parasitics make narrower than
        # VREF/1024, so that the inputs meet every residue of the code once
        code_width = lsb * blocks.array_fraction(parameters)
        bits = SAMPLE_BITS_PER_INPUT if has_mismatch() else BITS_PER_INPUT
        record = blocks.run_model(arguments + ["+mode=entropy", f"+count={INPUTS}", f"+bits={bits}",
                                               f"+low={vref / 2:.9e}", f"+step={code_width / INPUTS:.9e}"],
                                  folder, "entropy", "model")
        records = bit_measure.read_bit_record(record.read_text(), count=INPUTS, bits=bits)
        random = bit_measure.bit_figures(records)

        # Sine with every noise on, centred on the input of the middle code
        # The comparator's offset is untrimmed and moves the whole input range, so the sine follows it as a
        # test of SNDR would: in one sample at ss_cold it lay 97 mV low, and a sine about VREF/2 clipped.
        middle = parameters["vcm_v"] + parameters["offset_v"]
        record = blocks.run_model(arguments + ["+mode=sine", f"+count={SINE_COUNT}", f"+cycles={SINE_CYCLES}",
                                               f"+amplitude={SINE_AMPLITUDE_V}", f"+middle={middle:.9e}",
                                               f"+skip={SINE_SKIP}"],
                                  folder, "sine", "model")
        _, codes = blocks.read_codes(record)
        if codes.size != SINE_COUNT:
            raise BenchError(f"the sine record holds {codes.size} codes, not {SINE_COUNT}")
        sndr = measure.coherent_sndr(codes, SINE_CYCLES)

        # Input range without noise
        quiet = blocks.corner_arguments(parameters) + ["+noise_on=0", "+mode=transition",
                                                       f"+trials={TRANSITION_TRIALS}"]
        edges = {}
        for code, (low, high) in TRANSITIONS.items():
            record = blocks.run_model(quiet + [f"+code={code}", f"+low={low}", f"+high={high}"], folder,
                                      f"transition_{code}", "model")
            edges[code] = blocks.read_transition(record, code, TRANSITION_TRIALS,
                                                 (high - low) / 2**TRANSITION_TRIALS * 1.01)
    except (BenchError, measure.MeasureError, bit_measure.MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Print the model's figures, then the block figures that set it
    for name, value in random.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_db = {sndr:.6g}")
    print(f"sine_middle_v = {middle:.6g}")
    print(f"code_width_lsb = {code_width / lsb:.6g}")
    for code, level in edges.items():
        print(f"vin_code_{code}_v = {level:.6g}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"model_{name} = {value:.9g}")
    print(f"vref_v = {vref:.6g}")
    print(f"temperature_c = {float(environment('SIGNOFF_TEMP')):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
