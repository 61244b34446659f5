# SAR ADC with masking bit for SKY130

This macro is a 10-bit, 1 MS/s single-ended SAR ADC for SKY130 microcontrollers that also delivers one random
masking bit with every code. After the LSB decision a half-LSB capacitor moves the residue back onto the trip
point, and one more comparison resolves on the comparator's own noise. The binary search has already folded the
comparator offset into the trip point, so the random bit needs no offset calibration. The comparator noise is held
near 0.3 LSB on purpose and is not minimised.

The five analog leaves are xschem schematics on the SKY130 kit, the controller is SystemVerilog synthesised to
sky130_fd_sc_hd, and the top level is a hand-written SPICE subcircuit. The comparator with its clock gate and latch
is also drawn in Magic, and every bench simulates its extracted netlist. The conversion benches run the controller's
gate netlist in ngspice's event-driven d_cosim (Verilator), with kit cells on transistors at every analog input it
drives. The power and power-down benches run it as kit cells on transistors, and the power bench converts the same
samples both ways to tie the two together.

## Block diagram

```
 VIN ---> sar_switch ---+--- top plate ---> sar_comparator ---> cmp ---> sar_ctrl ---> DOUT[9:0], RND, VALID
          (bootstrapped, |                  (double tail,                (kit cells)  <--- CLK, PD
           thick oxide)  |                   SR latch)  ^ VCM               |
                         |                              |                   | trk, cmp_en, ctl[19:0]
                    sar_cdac <--- bot[19:0] --- sar_drivers <---------------+
                    (2048 MIM units)            (20 inverters on VREF)
                                       sar_pd: VCM = VREF/2, cut-off and clamps in power-down
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Analog and logic supply |
| VSS | supply | 0 V | Ground |
| VREF | supply | 1.2 V | DAC reference from an outside buffer |
| VIN | analog in | see the input range below | Input, sampled on the top plate |
| CLK | digital in | VDD | 12 MHz clock, twelve clocks a conversion |
| PD | digital in | VDD | Power-down and reset, asynchronous, active high |
| DOUT[9:0] | digital out | VDD | Code of the last conversion, straight binary, 0 after PD |
| RND | digital out | VDD | Masking bit of the last conversion, 0 after PD |
| VALID | digital out | VDD | High for one clock when DOUT and RND change |

## Results

Figures from the sign-off run of 107c7db recorded in doc/runs.rst. The leaves are schematics and the comparator is its extracted
layout in every run. "d_cosim" marks the whole-macro runs with the controller's gate netlist in ngspice's
event-driven simulation, and "transistors" those with the controller as kit cells on transistors. Every row that is
not met or not built yet is on the list in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|---|
| First code after wake against the second, worst of 8 levels | 2 LSB | 0 | 0 | 0 | whole macro, d_cosim |
| End-point INL at the 8 levels | 2 LSB | 0.29 | 0.98 | 0.60 | whole macro, d_cosim |
| Trip-point spread over every decision of the 8 levels | 0.1 LSB | -0.13 | -0.16 | -0.04 | whole macro, d_cosim |
| Usable input range, from the 8-level codes | 0.1 to 1.1 V | 0.020 to 1.173 V | 0.012 to 1.176 V | 0.026 to 1.168 V | whole macro, d_cosim |
| Codes per ideal LSB (top-plate parasitics) | | 1.039 | 1.030 | 1.050 | whole macro, d_cosim |
| SNDR, sixteen conversions of a 1 Vpp sine | 54 dB | 64.8 | | | whole macro, d_cosim |
| Trip-point spread over every decision of the sixteen | 0.1 LSB | -0.13 | | | whole macro, d_cosim |
| Total supply power at 1 MS/s | 150 uW | 51.2 | 45.3 | 67.8 | whole macro, transistors |
| Codes of four sine conversions, transistors against d_cosim | 1 LSB | 0 | 0 | 0 | whole macro, both |
| Power-down current, clock stopped | 10 uA | | | 0.78 uA | whole macro, transistors |
| Comparator noise, estimate from .noise | 0.2 to 0.45 LSB | 0.305 | 0.302 | 0.353 | comparator, extracted |
| Signal-dependent kickback on the top plate | 0.25 LSB | 0.0006 | 0.0004 | 0.0014 | comparator on the array, extracted |
| Comparator offset, one sigma of 10 samples | reported | 22.0 mV | | | comparator, extracted |
| Smallest DNL of the array, worst of 10 mismatch samples | above -1 LSB | -0.60 | | | array, schematic |
| Tracking error after one track phase | 0.5 LSB | 0.27 | 0.46 | 0.46 | switch, array and drivers, schematic |
| Hold droop over 0.92 us | 0.1 LSB | | | 0.009 | switch, array and drivers, schematic |

The power at ss_cold and ff_hot is printed by the same bench, and the row holds it at tt only. The real-number
model, the entropy of the random bit and the model's SNDR over corners and mismatch are not built yet.

The input range is narrower than 0 to VREF because the switch, the wiring and the comparator add about 259 fF to
the top plate, which attenuates every DAC step by 3 to 5 %. The comparator offset moves the range further, by
22 mV one sigma.

## Running it

You need ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, Verilator, Magic, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy and pytest, and `signoff`,
the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

From a fresh clone, this converts four DC levels at the typical corner and prints the codes, the random bits and the
supply power (about 1.5 minutes of simulation after the build):

```
make demo
```

This runs the tests and the whole sign-off of both configurations, as CI does (about 16 minutes on 8 cores and 82 minutes of CPU):

```
make check
```

`signoff sim signoff/sar_adc.toml BENCH --corner tt` runs a single bench while you work on a block.
`make flow` runs the controller through the stock OpenROAD flow into build/flow (about 3.5 minutes of CPU).
`make plots` draws the datasheet's plots into doc/ from the sign-off run in build/signoff/sar_adc, so run it after
`make check`. It needs Matplotlib, which CI does not install, and fails when the run lacks a file or figure that a plot
needs. Each plot names the bench, the corners and the netlist it comes from.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols |
| spice/ | Top level with the wire estimates between blocks |
| rtl/ | Controller |
| flow/ | OpenROAD flow configuration, constraints and timing script of the controller |
| benches/ | ngspice decks |
| scripts/ | Measurements, the logic netlist writer, the logic bench, the flow bench and the datasheet plots |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| layout/ | Magic Tcl script of the comparator |
| synth/ | Synthesis script, and the flip-flop map of the event-driven netlist |
| tests/ | pytest, tests/cases/ with the project's own inputs, tests/logic/ with the controller's testbench around the model, tests/faults/ with the planted faults |
| doc/ | Design review, design failures and run records |
