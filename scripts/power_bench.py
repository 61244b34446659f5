#!/usr/bin/env python3
"""Supply power with the controller on transistors, and its codes against the event-driven controller."""

import sys
from pathlib import Path

import adc_measure as measure
from bench_run import ROOT, BenchError, environment, simulate, write_deck

DECK = ROOT / "benches/power.sp"
FIXTURES = {"transistors": "macro.spice", "cosim": "macro_cosim.spice"}
CONVERSIONS = 4


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = measure.corner_volts("SIGNOFF_VDD")
        vref = measure.corner_volts("SIGNOFF_VREF")

        figures = {}
        for fixture, name in FIXTURES.items():
            deck = write_deck(DECK, folder, f"power_{fixture}", swaps={FIXTURES["transistors"]: name}, kit_cells=True)
            figures[fixture] = measure.read_figures(simulate(deck, "power"))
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
