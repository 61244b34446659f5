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
samples both ways to tie the two together. A real-number SystemVerilog model around the controller's RTL, set at
each corner and mismatch sample by runs of the array, the comparator on the real top plate and the switch, gives
the random bit's entropy over 640,000 conversions and the SNDR over mismatch, and agrees with the transistors
within 1 LSB. The controller also goes through the stock OpenROAD flow on sky130hd.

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
| PD | digital in | VDD | Power-down and reset, asynchronous, active high. Hold PD high while VDD comes up. Without that reset, the first codes that VALID flags after power-up can be wrong. |
| DOUT[9:0] | digital out | VDD | Code of the last conversion, straight binary, 0 after PD |
| RND | digital out | VDD | Masking bit of the last conversion, 0 after PD |
| VALID | digital out | VDD | High for one clock when DOUT and RND change |

## Results

The datasheet (doc/datasheet.rst) is the user guide: operation, ports, timing, every result with its source, the
input range, the random bit, the error budget and plots. Its figures come from the sign-off run of 09193d1 recorded
in doc/runs.rst, which ended SIGNOFF PASS for both configurations. The leaves are schematics and the comparator is
its extracted layout in every run. "transistors" marks the whole macro on transistors with the controller's gate
netlist in ngspice's d_cosim, "model" the real-number model set by block runs at the same corner and mismatch
sample. The power rows run the controller's cells on transistors from the kit's cell netlists. Those netlists carry
no junction or wiring capacitance, so the power rows understate the controller's share of the supply power. What is
not met yet is on the list in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| First code after wake against the second, worst of 8 levels | 2 LSB | 1 | 1 | 1 | transistors |
| End-point INL at the 8 levels | 2 LSB | 0.29 | 1.05 | 0.90 | transistors |
| Usable input range, from the 8-level codes | 0.1 to 1.1 V | 0.019 to 1.172 V | 0.015 to 1.179 V | 0.023 to 1.166 V | transistors |
| SNDR, sixteen conversions of a 1 Vpp sine, no noise | 54 dB | 61.9 | | | transistors |
| Total supply power at 1 MS/s | 150 uW | 54.3 | 50.3 | 70.5 | transistors |
| Power-down current, clock stopped | 10 uA | | | 0.80 | transistors |
| Comparator noise, estimate from .noise | 0.2 to 0.45 LSB | 0.271 | 0.258 | 0.299 | comparator, extracted |
| Comparator noise, each of 10 mismatch samples | 0.2 to 0.45 LSB | 0.269 to 0.276 | 0.255 to 0.262 | 0.293 to 0.308 | model's comparator runs, extracted |
| Signal-dependent kickback on the top plate | 0.25 LSB | 0.003 | 0.012 | 0.022 | comparator on the array, extracted |
| Comparator offset, one sigma of 10 samples | reported | 3.25 mV | 3.12 mV | 4.03 mV | comparator, extracted |
| Tracking error after one track phase | 0.5 LSB | 0.27 | 0.46 | 0.46 | switch, array and drivers |
| Model against transistors, codes at the 8 levels | 1 LSB | 1 | 1 | 1 | model |
| Inputs of the first and last transitions, 10 mismatch samples | 0.1 and 1.1 V | 0.023 and 1.167 V | 0.020 and 1.174 V | 0.027 and 1.156 V | model |
| Averaged entropy of RND, 64 inputs over one code | 0.5 (0.7 stretch) | 0.961 | 0.951 | 0.978 | model |
| Entropy of RND given DOUT[0] | | 0.603 | 0.588 | 0.645 | model |
| Bias of RND over one code | +-0.05 | +0.0004 | -0.0027 | -0.0008 | model |
| SNDR of a 1 Vpp sine, worst of 10 mismatch samples | 54 dB | 55.6 | 55.9 | 55.1 | model |
| Controller bench failures and unknown outputs after reset | 0 | 0 and 0 | | | Icarus, RTL and gate netlist |
| Flow violations, setup and hold slack at slow and fast, 5 % derate | 0, 0 ns, 0 ns | 0, 17.68 ns, 0.156 ns | | | OpenROAD |

The comparator offset at ss_cold and ff_hot is the model's samples' (row comparator_offset_model). Every row is met
at every corner and in every mismatch sample. The open list holds one crossing outside the sign-off's corners
(tracking at ss, 85 C, 1.62 V with passives low) and two CPU budgets of the plan: the whole sign-off took 158.6
minutes of CPU and 31 minutes 45 seconds on 8 cores against 150 and 30, and a model run 66 to 85 s against 60
(doc/runs.rst, CPU time).

## Running it

You need ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, Verilator with g++, Magic, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy, Matplotlib and pytest, and `signoff`,
the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. `$PDK` names the kit variant, and `make`
takes sky130A when it is unset. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

From a fresh clone, this converts four DC levels at the typical corner and prints the codes, the random bits and the
supply power (about 1.5 minutes of simulation after the build):

```
make demo
```

The demo fails when a code lies further from the line through the end codes than the specification's end-point INL
of 2 LSB allows, or when that line has fewer than 1.02 or more than 1.06 codes per ideal LSB.

This runs the tests and the whole sign-off of both configurations, as CI does (about 32 minutes on 8 cores and 159 minutes of CPU, over the plan's 30 and 150):

```
make check
```

`signoff sim signoff/sar_adc.toml BENCH --corner tt` runs a single bench while you work on a block.
`make flow` runs the controller through the stock OpenROAD flow into build/flow (about 3.5 minutes of CPU).
`make plots` draws the datasheet's plots into doc/ from the sign-off run in build/signoff/sar_adc, so run it after
`make check`. It fails when the run lacks a file or figure that a plot needs. Each plot names the bench, the corners
and the netlist it comes from.

`make offset-budget BUDGET_CORNER=ss_cold` budgets the comparator's offset and input-referred noise by device at one
corner. It runs cmp_noise with ten mismatch samples, steps the threshold of every device of the extracted comparator
around the nominal trip point, weighs each slope with the kit's threshold mismatch, and compares the sum with the
samples' sigma. The tables go to build/work/budget_ss_cold/budget/budget.md (about 11 minutes of CPU at tt and 32 at
ss_cold, on two cores).
Add `BUDGET_FLAGS=--schematic` to budget the schematic instead. The sign-off does not run it.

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
| model/ | Real-number model of the macro, its testbench and the error budget |
| doc/ | Datasheet and its plots, design review, design failures and run records |
