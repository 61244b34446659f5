Run records
===========

Every figure here comes from ngspice with the leaves as schematics and the comparator as its extracted layout
(capacitance only), one ngspice thread a run. The conversion benches run the controller's gate netlist in d_cosim,
and the power and pd_current benches run it as sky130_fd_sc_hd cells on transistors. The sign-off run was made on a
clean clone, and the block and bench runs in working copies of the same sources. Times are CPU times, or wall
times where a table says so, on the 8-core machine of this project.

Sign-off run
------------

``.ci/run`` on a clean clone of commit c329c50, with an empty HOME, CI=true and no other environment than PATH,
PDK_ROOT, PYTHON_EXE and FLOW_HOME. It installed its packages, built every netlist, the layout, the logic, the
event-driven controller and the model from source, passed 340 pytest tests, and ran ``signoff run`` on both
configurations:

* signoff/sar_adc.toml ended SIGNOFF OPEN, with 31 of 32 spec items passed in 1002 s of wall time and its three
  planted faults caught (comparator_noise, rnd_bias and logic_bench). The one item that failed, sndr, is on the
  open list: one mismatch sample at ss_cold gives 53.6 dB (see SNDR with mismatch).
* signoff/sar_comparator.toml ended SIGNOFF PASS: DRC, LVS, extraction, comparator_noise at every corner, and its
  planted layout fault caught by LVS.

The whole CI run took 19 minutes 13 seconds of wall time and 97.2 minutes of CPU (user and system time of
``/usr/bin/time`` around ``.ci/run``). The CPU times of the benches are in CPU time below. The report holds every
run's deck and log under build/signoff/sar_adc/spec. The transistor figures below that are unchanged from the run of
107c7db are those of this run too. Two earlier CI runs are named where they matter. The run of 3b3611c ended
SIGNOFF FAIL, because the trip search of one mismatch sample at ss_cold ran out of its range, and it first showed
the SNDR miss (53.5 dB). The run of 77da4c9, with the search widened, ended SIGNOFF OPEN and showed that sample's
sine clipping at 40.3 dB, before the sine was centred on the middle code. A run before both stopped at the build,
because the environment named no kit variant, which the run script now sets.

Wake-up (R2)
------------

The wake bench holds PD high for 0.3 us and releases it 1 ns before a rising clock edge, so the first MSB decision
comes 333 ns after release. The first code is compared with the second, and VCM at the first MSB decision with VCM
at the same instant one conversion later. The event-driven controller takes that edge, so it gives the earliest
MSB decision that release can give.

``signoff run`` (rows wake_first_code and wake_vcm). Codes as first / second:

=======  ==========  ==========  ==========
VIN (V)  tt          ss_cold     ff_hot
=======  ==========  ==========  ==========
0.1      71 / 71     77 / 77     66 / 66
0.2981   247 / 247   251 / 251   243 / 243
0.4481   380 / 380   382 / 382   378 / 378
0.5971   512 / 512   514 / 514   511 / 511
0.6029   517 / 517   519 / 519   516 / 516
0.7527   650 / 650   650 / 650   651 / 651
0.9027   783 / 783   782 / 782   785 / 785
1.1      958 / 958   956 / 956   962 / 962
=======  ==========  ==========  ==========

The first and second codes agree at every level and corner (the first cut had up to 1 LSB between them). The VCM
error at the first MSB decision is 0.038 to 0.051 LSB.

Sine at tt
----------

``signoff run`` (rows function_tt and trip_spread_sine). Sixteen conversions of a 1 Vpp sine of 187.5 kHz (three
cycles in sixteen samples):

* SNDR of the sixteen codes: 64.8 dB (limit 54 dB).
* Codes: 834 921 506 102 207 692 958 676 195 108 523 927 822 337 71 353.
* Trip-point spread over the 176 decisions: -0.134 LSB (largest residue decided low -0.109, smallest decided high
  +0.025).
* Residue before each random decision, top plate against VCM: -0.11 -0.32 -0.22 -0.32 0.15 0.03 -0.27 0.14 -0.20
  0.37 0.14 0.23 -0.15 -0.36 0.33 -0.30 LSB.

Every random-decision residue lies within 0.5 LSB of the trip point, so the half-LSB pair centres the residue as
intended. The trip point sits about 0.04 LSB below VCM, where the extracted comparator's systematic offset and the
kick of its firing put it. The run of 22e599d, with the time grid, gave 61.9 dB with codes 109 and 72 in place of 108
and 71, which is all that moves the sixteen-point SNDR by 3 dB (see Step control). The first cut's sine run gave
59.6 dB, with one random-decision residue 0.34 LSB outside that window.

Event-driven controller (F1, F3, F5)
------------------------------------

The conversion benches (wake, transfer, sine_tt, pd_abort, demo and the second half of power) include
``benches/macro_cosim.spice``, which gives spice/sar_adc.spice a sar_ctrl of its own. ``make cosim`` builds it from
the same gate netlist that the kit-cell controller comes from. ``synth/sar_ctrl_cosim.tcl`` maps each kit
flip-flop to a clocked process (see the design failures, synchroniser one clock short), ``ngspice -- vlnggen``
builds that netlist with the kit's primitives.v and sky130_fd_sc_hd.v into build/cosim/sar_ctrl_cosim.so (about 25 s),
and ``scripts/cosim_spice.py`` wraps the library in a subcircuit with the port order of the kit-cell controller:

* adc_bridge on clk, pd and cmp, at 40 % and 60 % of VDD, 10 ps delay;
* d_cosim with Verilator's shim, every cell at zero delay and 0.2 ns on every output;
* dac_bridge with 0.1 ns edges, then a kit buf_1 on transistors (the drive strength of the flip-flop that drives the
  port in the product) for trk, cmp_en, ctlp, ctln, ctlhp and ctlhn;
* DOUT, RND and VALID straight from the bridge into the bench's kit inverters, because they drive no analog input and
  their buffers cost a third of the CPU time;
* on cmp the eight combinational kit cells that it drives in the product, on transistors with their other inputs
  low, and on clk and pd the Liberty capacitance of the 31 and 2 pins that they drive (56.7 fF and 3.1 fF).

The port order of the Verilated model is read from the headers that vlnggen writes, so a change of port order fails
the build instead of swapping bits. The power bench ties the two controllers together. It converts the first four
samples of the sine of sine_tt with the controller on kit-cell transistors and again in d_cosim, at every corner
(``signoff sim signoff/sar_adc.toml power --corner CORNER``):

=========  ===================  ===================  ==========  ==========  ====================
Corner     Transistors          d_cosim              Difference  Power (uW)  CPU (s), both runs
=========  ===================  ===================  ==========  ==========  ====================
tt         834 921 506 102      834 921 506 102      0           51.2        539 + 77
ss_cold    832 920 509 107      832 920 509 107      0           45.3        573 + 64
ff_hot     837 924 504 96       837 924 504 96       0           67.8        527 + 79
=========  ===================  ===================  ==========  ==========  ====================

These are the sign-off run's figures (rows power at tt and controller_codes at every corner). The power is taken
from VDD and VREF over four whole frames (350.5 ns to 4350.5 ns) with the controller on transistors, and the charge
that the reference decoupling gave up is counted. It is 51.2 uW at tt against the first cut's 45.6 uW, because the
1.2 um array takes 1.44 times the charge from VREF. The CPU times are those that the bench prints for each run.
In the run of 22e599d, with the transistor controller at reltol 1e-4, the ss_cold conversions 2 and 3 differed by
1 LSB in the LSB decision (919 and 508), whose residue lies within the trip point's own spread, and the power at
ff_hot read 67.5 uW. The transistor run is the longest of the sign-off, about 9 minutes at each corner.

Step control (F2)
-----------------

Every decision of a run should see one trip point. The transfer and sine benches print the residue (top plate
against VCM, 0.5 ns before the rising edge that fires the comparator) and the decision that the comparator output
holds 20 ns later, for all eleven decisions of every conversion. ``scripts/adc_measure.py`` checks that the ten bit
decisions give the code and the last one RND, and prints trip_spread_lsb, the largest residue decided low less the
smallest decided high. A negative spread means that the decisions agree. The rows trip_spread (transfer, every
corner) and trip_spread_sine (sine_tt at tt) hold it at 0.1 LSB or less.

The settings below were run by hand from the sign-off's own run folder (its run.sp, cells.spice and .spiceinit),
with only the options changed. The first table is the first five conversions of sine_tt at tt with the 1 x 1 um
array, before and after the flip-flop mapping (the codes of the first three rows are one clock early). Times are
wall times of one run with five to eight runs side by side on the 8-core machine, so they are a guide only.

=======================================================  ===========  ===========
Options (all KLU, 10 ns maximum step)                    Spread, LSB  Time
=======================================================  ===========  ===========
reltol 1e-4, trtol 3, bypass (first cut's setting)       +0.96        135 s
reltol 1e-5, trtol 3, bypass                             -0.28        296 s
reltol 1e-4, trtol 1, no bypass                          -0.09        266 s
reltol 1e-4, trtol 1, bypass                             -0.09        220 s
reltol 1e-4, trtol 2, bypass                             +0.48        133 s
reltol 3e-5, trtol 3, bypass                             -0.17        224 s
reltol 1e-4, trtol 3, bypass, chgtol 1e-16               -0.16        365 s
reltol 1e-4, trtol 3, bypass, gear                       -0.08        165 s
the same, sixteen conversions                            +0.31        474 s
reltol 1e-4, trtol 5, bypass, gear                       +0.68        171 s
reltol 1e-4, trtol 7, bypass, gear                       +1.73        150 s
reltol 2e-4, trtol 3, bypass, gear                       +0.65        152 s
reltol 1e-4, trtol 1, bypass, gear                       -0.17        171 s
reltol 1e-4, trtol 1, bypass, no buffers on DOUT         -0.08        135 s
=======================================================  ===========  ===========

With reltol 1e-4, trtol 1 and bypass the sixteen sine conversions held one trip point (+0.04 LSB, 320 s with the
1.2 um array), but the transfer at ss_cold with the 1.2 um array did not. The second table is that transfer (eight
conversions, 8.45 us):

===========================================================  ===========  ===========
Options (all KLU, 10 ns maximum step)                        Spread, LSB  Time
===========================================================  ===========  ===========
reltol 1e-4, trtol 1, bypass                                 +0.74        183 s
reltol 1e-4, trtol 1, no bypass                              +0.39        273 s
reltol 1e-4, trtol 1, bypass, gear                           +0.14        219 s
reltol 1e-5, trtol 1, bypass                                 -0.03        397 s
reltol 3e-5, trtol 1, bypass                                 -0.03        293 s
reltol 1e-4, trtol 1, bypass, chgtol 1e-15                   -0.02        347 s
reltol 1e-4, trtol 1, bypass, time grid                      -0.04        203 s
reltol 1e-4, trtol 3, bypass, time grid                      -0.03        173 s
===========================================================  ===========  ===========

The wrong decisions all lay within about 0.5 LSB of the trip point, and every setting that held put that trip point
between 0.49 and 0.56 LSB. The time grid was ten pulse sources in benches/macro_cosim.spice whose corners put
breakpoints 0.1 ns apart over the 4 ns after every rising clock edge, where the input pair pulls its charge from the
top plate (7.7 pF) and VCM (about 1.2 pF). It made the charge that sets the trip point independent of where ngspice
would have put its steps, and it cost less than a tighter reltol. Because ngspice cuts its first step after each
breakpoint to a tenth of the gap to the next, the grid cost about 195 time points per edge, 70 % of the points of a
wake run (counted on a 1.5 us wake run at ss_cold). With it, trtol 3 (set through xtrtol in the
configuration, because ngspice lowers trtol to 1 for XSPICE devices) held the transfer at tt (-0.08 LSB, 152 s) and
the sixteen sine conversions at tt (-0.08 LSB, 346 s), and the sign-off run of 22e599d used it.

Those two tables were run on the comparator before its third retuning (see Comparator). On the retuned, extracted
comparator of this record the grid costs more than it gives. The third table reruns the transfer at every corner
and the sine at tt from fresh ``signoff sim`` run folders, with only the options and the grid sources changed, all
at trtol 3 through xtrtol, KLU, bypass and a 10 ns maximum step. Points are ngspice's data rows. CPU is user time
from ``/usr/bin/time`` with three to seven runs side by side, so only runs of one batch compare; the batches are
marked a to e.

========================================  =========  =========  ======  ===========  ========  ==========
Setting                                   Bench      Spread     INL     Points       CPU (s)   Batch
========================================  =========  =========  ======  ===========  ========  ==========
reltol 1e-4, grid 0.1 ns over 4 ns        ss_cold    -0.151     0.98    30,982       266, 170  a, b
reltol 1e-4, grid 0.2 ns over 4 ns        ss_cold    -0.143     0.98    23,443       213       a
reltol 1e-4, grid 0.1 ns over 2 ns        ss_cold    -0.153     0.98    23,597       217       a
reltol 1e-4, grid 0.4 ns over 4.8 ns      ss_cold    -0.025     0.72    21,078       193       a
reltol 1e-4, grid 0.4 ns over 2.8 ns      ss_cold    -0.038     0.72    19,675       129       b
reltol 1e-4, no grid                      ss_cold    -0.159     0.98    17,750       125       b
reltol 1e-4, grid 0.4 ns over 2.8 ns      tt         -0.051     0.29    18,538       124       c
reltol 1e-4, no grid                      tt         -0.129     0.29    16,653       122       c
reltol 1e-4, grid 0.4 ns over 2.8 ns      ff_hot     -0.024     0.60    18,209       120       c
reltol 1e-4, no grid                      ff_hot     -0.037     0.60    16,249       118       c
reltol 2e-4, no grid                      ss_cold    -0.164     0.98    13,971       122       d
reltol 2e-4, no grid                      tt         -0.017     0.29    13,392       119       d
reltol 2e-4, no grid                      ff_hot     -0.161     0.75    12,892       117       d
========================================  =========  =========  ======  ===========  ========  ==========

The sixteen sine conversions at tt (sine_tt, spread in LSB, SNDR of the sixteen codes):

========================================  =========  =========  ===========  ========  ==========
Setting                                   Spread     SNDR (dB)  Points       CPU (s)   Batch
========================================  =========  =========  ===========  ========  ==========
reltol 1e-4, grid 0.1 ns over 4 ns        +0.036     61.85      58,238       not kept  e
reltol 1e-4, grid 0.4 ns over 2.8 ns      -0.004     61.92      36,087       272       e
reltol 1e-4, no grid                      -0.134     64.80      32,671       274       e
reltol 2e-4, no grid                      -0.029     61.85      26,206       253       d
========================================  =========  =========  ===========  ========  ==========

Every setting held one trip point. Without the grid the codes of the transfer are those of the grid run at every
corner, and two sine codes move by 1 LSB (109 to 108 and 72 to 71), which the sixteen-point SNDR turns into 3 dB.
Without the grid a run takes about a quarter less CPU; reltol 2e-4 takes a fifth fewer points again but hardly less
CPU, and it moved a code at ff_hot. So every conversion bench now runs at reltol 1e-4 and trtol 3 without the grid
(benches/macro_cosim.spice). The wake run at ss_cold and 0.5971 V gave 514 as first and as second code both with
and without the grid, in 9,225 and 5,039 points.

The controller on kit-cell transistors (the power and pd_current benches, benches/macro.spice) ran the power bench's
transistor half at every corner at reltol 1e-4 and 2e-4, six runs side by side. The 1e-4 runs are the transistor
halves of ``signoff sim signoff/sar_adc.toml power --corner tt,ss_cold,ff_hot``, whose d_cosim halves followed them;
the 2e-4 runs are copies of the same decks with only reltol changed. The last column is the change of the current
from VDD at 2e-4 against 1e-4:

=========  =====================  ==============  =====================  ==============  ============
Corner     Codes, reltol 1e-4     CPU (s)         Codes, reltol 2e-4     CPU (s)         VDD current
=========  =====================  ==============  =====================  ==============  ============
tt         834 921 506 102        677             834 921 506 102        516             +0.27 %
ss_cold    832 919 508 107        721             832 920 509 107        552             -0.35 %
ff_hot     837 924 504 96         662             837 924 504 96         511             +0.88 %
=========  =====================  ==============  =====================  ==============  ============

The d_cosim codes of that power run are 834 921 506 102, 832 920 509 107 and 837 924 504 96, so at reltol 2e-4 the
transistor codes equal them at every corner, and the current from VREF moves by less than 0.01 %. The transistor
controller now runs at reltol 2e-4 and trtol 3 with bypass, for a quarter less CPU; the first cut had held it at
1e-4 because looser step control moved the first-cut comparator's trip point. pd_current at ff_hot gives 0.778 uA at
2e-4 against 0.78 uA in the sign-off run of 22e599d.

Transfer (R1, S2)
-----------------

``signoff run`` (rows function, trip_spread, input_range_low and input_range_high). Eight conversions with VIN
stepped in the order 0.1, 1.1, 0.2981, 0.9027, 0.4481, 0.7527, 0.5971, 0.6029 V, so that tracking sees steps up to
1 V.

=======  =====================================  =====  =====  =========  =========  ===========  ========
Corner   Codes in that order                    INL    Gain   vin_min_v  vin_max_v  Trip spread  CPU (s)
=======  =====================================  =====  =====  =========  =========  ===========  ========
tt       71 958 247 783 380 650 512 517         0.29   1.039  0.020      1.173      -0.129       176
ss_cold  77 956 251 782 382 650 514 519         0.98   1.030  0.012      1.176      -0.159       181
ff_hot   66 962 243 785 378 651 511 516         0.60   1.050  0.026      1.168      -0.037       163
=======  =====================================  =====  =====  =========  =========  ===========  ========

The transfer bench is now a command bench (``scripts/transfer_bench.py``): after the transistor run it runs the
model's block benches at the same corner and converts the same levels in the model with its noise off (row
model_agreement). The sign-off run of c329c50 gave the same transistor codes, and the model's:

=======  =====================================  ===================  =================
Corner   Model codes in that order              Largest difference   CPU (s), all runs
=======  =====================================  ===================  =================
tt       72 958 247 783 380 650 512 517         1 LSB at 0.1 V       160
ss_cold  77 955 251 782 383 650 514 519         1 LSB at 1.1, 0.45   170
ff_hot   66 962 243 785 378 650 511 516         1 LSB at 0.75 V      149
=======  =====================================  ===================  =================

The first model gave codes up to 3 LSB under the transistors at tt. The design failures (Model) give the causes:
VCM 2.7 LSB below VREF/2, the comparator's offset on the real top plate against the one with ideal inputs, and the
switch's load on a moving top plate.

Gain is in codes per ideal LSB, so 1.04 means DAC steps 4 % smaller than ideal, because the top-plate parasitics
(about 259 fF) attenuate every step. The trip spread is in LSB over the 88 decisions of the run, and a negative
figure means that they agree on one trip point. That trip point lies at -0.09 to +0.04 LSB at tt, -1.64 to -1.48 LSB
at ss_cold and 0.61 to 0.65 LSB at ff_hot, from the systematic offset of the extracted comparator, which moves the
codes by about as much. The first cut, with the controller on transistors and the schematic comparator, gave an INL
of 0.90, 0.56 and 0.64 LSB. The input range stays wider than 0.1 to 1.1 V at every corner, and the comparator's
offset (22 mV one sigma, see Comparator) moves both ends by as much.

Capacitor array (F4)
--------------------

The cdac bench holds the switch open, the comparator in reset and the power-down path released, as in the macro,
with the top-level wire estimate of 30 fF on the top plate. A 1 V AC probe at 1 MHz drives the top plate at VCM,
and every bottom plate sits on its own source at its reset level, so each source's current gives the capacitance of
its half. The probe's own current gives the whole top plate, and two more runs give it at 0.1 V and 1.1 V. The
dummy's two units are read from ngspice's device listing, because instance names with brackets cannot be reached
as vectors. ``scripts/cdac_linearity.py`` then prints the dummy, the top-plate parasitics (the whole top plate less
the array), and the static transfer of the binary search with every step attenuated by the parasitics: the DNL of
codes 1 to 1022 and the end-point INL, both in LSB of the average step, the gain in codes per ideal LSB, and the rms
error of the code centres met by a coherent 1 Vpp sine (4096 samples, 1021 cycles) after a straight-line fit. Its
capacitor names (c_p8_ff to c_p0_ff, c_n8_ff to c_n0_ff, c_hp_ff, c_hn_ff, c_dummy_ff and c_parasitic_ff, in fF) are
the ones the real-number model reads.

Mismatch draws. ``signoff sim -j 2 signoff/sar_adc.toml cdac --samples 10`` gives every unit instance its own draw.
Two units of the MSB half differ within each sample (3.735 and 3.591 fF in sample 1, 3.899 and 3.697 fF in sample 6),
and the first unit takes a new value in every sample (3.455 to 3.899 fF). The combined models that the sign-off
loads set the MIM mismatch at 0.47 % um on the side with its 0.15 um bias, which is 0.41 % for a 1 x 1 um unit and
seven times less than the 2.8 % of the kit's ngspice library. The bench sets the kit's parameter sw_mm_cmim, so
that the samples draw 2.8 % um of drawn side (2.33 % for the 1.2 um unit).

With the 1 x 1 um unit of the first cut, the same ten samples gave a DAC error of 0.047 to 0.410 LSB rms and a
smallest DNL of -0.72 LSB. The worst sample leaves 53.9 to 54.0 dB in the budget below, under the row. The unit is
now 1.2 x 1.2 um, with the switch, its boost capacitor and the drivers 1.38 times wider to keep the tracking row
at ss_cold.

As a check of the whole macro with the wider array, ``signoff sim signoff/sar_adc.toml wake --corner tt --at
vin=0.5971`` gave 511 for the first and the second code and 0.054 LSB of VCM error, as the first cut did (357 s of
CPU). The other conversion benches were not run again.

Figures of the 1.2 um array without mismatch (``signoff sim -j 1 signoff/sar_adc.toml cdac --corner CORNER
--samples 0``, 3 to 4 s of CPU each):

=========  =========  ========  =========  ==============  ============  ======  ========
Corner     unit (fF)  c_p8_ff   c_p0_ff    c_parasitic_ff  top (fF)      gain    DNL min
=========  =========  ========  =========  ==============  ============  ======  ========
tt         3.645      1866.2    7.29       258.6           7723.6        1.0347  0
ss_cold    4.656      2384.0    9.31       259.5           9795.5        1.0272  -0.0002
ff_hot     2.804      1435.4    5.61       257.3           5999.0        1.0448  -0.0009
=========  =========  ========  =========  ==============  ============  ======  ========

The parasitics are the array's own top-plate wiring (180 fF), the top-level wire (30 fF), the open switch, the
comparator input and the power-down clamp. They read 254.8 fF at 0.1 V and 259.3 fF at 1.1 V at tt. The small DNL
without mismatch comes from the six digits that ngspice prints.

Ten samples at tt with 2.33 % per unit (26 s of CPU for the ten runs and their scripts):

======  ========  ========  ========  =============
Sample  DNL min   DNL max   INL       DAC error rms
======  ========  ========  ========  =============
1       -0.155    0.306     0.373     0.131
2       -0.229    0.104     0.194     0.056
3       -0.441    0.253     0.533     0.213
4       -0.601    0.346     0.595     0.255
5       -0.323    0.356     0.322     0.040
6       -0.433    0.471     0.787     0.344
7       -0.235    0.620     0.650     0.263
8       -0.328    0.349     0.711     0.262
9       -0.349    0.328     0.323     0.081
10      -0.315    0.090     0.340     0.123
======  ========  ========  ========  =============

No code is missing in any sample, so the rows dac_missing_code (every corner) and dac_missing_code_mismatch (ten
samples at tt) are met. Every figure is in LSB and from the schematic.

SNDR budget
-----------

The noise terms add in quadrature, in codes. Quantisation is 0.289. The comparator noise, kT/C on the whole top
plate and the VCM noise are referred to the top plate, so they are multiplied by the gain, and so is the signal
(301.7 ideal LSB rms for 1 Vpp). The DAC error is already in codes. The comparator is taken at 0.36 LSB at every
corner, the top of the range it is being tuned to, and VCM at 0.07 LSB. The gains are those of the whole-macro
transfer runs of the first cut (1.043, 1.034 and 1.056), and the DAC error is the worst of the ten samples, 0.344
LSB (sample 6).

=========  =====  ==========  =====  =====  =====  ======  ========
Corner     Gain   Comparator  kT/C   VCM    DAC    Total   SNDR
=========  =====  ==========  =====  =====  =====  ======  ========
tt         1.043  0.375       0.021  0.073  0.344  0.590   54.5 dB
ss_cold    1.034  0.372       0.016  0.072  0.344  0.588   54.5 dB
ff_hot     1.056  0.380       0.026  0.074  0.344  0.594   54.6 dB
=========  =====  ==========  =====  =====  =====  ======  ========

The gains of the 1.2 um array from the cdac bench (1.035, 1.027 and 1.045) move every figure by less than 0.05 dB.
The worst sample leaves about 0.5 dB above the 54 dB row at every corner, not the 1 dB that was aimed at. A 1 dB
margin needs the DAC error at 0.28 LSB or less (a unit of about 1.5 x 1.5 um), or the comparator at 0.30 LSB at
every corner, which gives 55.1 dB with this array.

With the noise of the drawn comparator (0.305, 0.302 and 0.353 LSB extracted, see Comparator) in place of 0.36, and
the gains of the cdac bench, the same sum gives 55.0 dB at tt and ss_cold and 54.6 dB at ff_hot. The 1 dB margin
is missed at ff_hot, and the case is on the open list.

Tracking (R1, S1, S4, F8)
-------------------------

``signoff sim signoff/sar_adc.toml track --corner CORNER`` drives the switch, the real array and the real drivers
from 500 ohm, with each step applied as the track phase begins and the top plate holding the previous sample. The
figures below are for the 1.2 x 1.2 um array unit, with the switch and drivers widened 1.38 times (see Capacitor
array).

============  ===============  =================  ==================  ===================  =========  ===========  ==================  ========
Corner        track_error_lsb  tracked_error_lsb  pedestal_lsb_per_v  pedestal_offset_lsb  settling   droop_lsb    max_thin_v          CPU
============  ===============  =================  ==================  ===================  =========  ===========  ==================  ========
tt            0.271            0.008              -0.346              0.281                0.024      0.011        1.807 (1.895)       21 s
ss_cold       0.458            0.229              -0.531              0.468                0.085      0.014        1.635 (1.701)       24 s
ff_hot        0.458            0.001              -0.347              -0.018               0.041      0.009        1.987 (2.077)       30 s
============  ===============  =================  ==================  ===================  =========  ===========  ==================  ========

The tracking row reads track_error_lsb, the largest distance between the held top plate and the source over the
six steps. It holds the sampling pedestal as well as the settling. The bench fits a straight line to the signed held
error over VIN and prints its slope (pedestal_lsb_per_v) and its value at 0 V (pedestal_offset_lsb), which are a
gain and an offset of the conversion, and the worst residual from that line as settling_error_lsb (the column
settling). A settling error that grows with the step also tilts the line, so tracked_error_lsb, the top plate
against the source 1 ns before trk falls, is the direct figure of settling. At ss_cold the 0 to 1.2 V step is
0.23 LSB short when the switch opens. The column max_thin_v gives the switch's figure, with the drivers' in
parentheses. CPU times are for the whole command.

The first cut (1 x 1 um unit) read 0.298, 0.384 and 0.400 LSB at tt, ss_cold and ff_hot. The wider array and
switch leave less margin at ss_cold and ff_hot, where the pedestal at 0 V and at 1.2 V sets the figure.

The switch's R_on at ss_cold in the first cut, measured in circuit with 10 uA, was 295 ohm at VIN 0 V and 514 ohm at
1.2 V, and the MSB-half driver 548 ohm pulling up and 437 ohm pulling down. They were not measured again after the
widening. The 0.1 to 1.1 V step is in the same run, so max_thin_v covers the boosted-gate case of S1.

Power-down (R3, R5)
-------------------

``signoff run`` (rows pd_current, pd_abort_low and pd_abort_high). PD raised in state 5 of the first conversion,
with the controller in d_cosim:

=======  =====  ===========  ===================  ======================
Corner   VIN    top_min_v    top_headroom_v       top plate after 0.41 us
=======  =====  ===========  ===================  ======================
tt       0.1    0.0006       1.218                0.0006
tt       1.1    0.0123       0.700                0.0123
ss_cold  0.1    0.0014       1.037                0.0014
ss_cold  1.1    0.0385       0.520                0.0385
ff_hot   0.1    0.0001       1.399                0.0001
ff_hot   1.1    0.0022       0.880                0.0022
=======  =====  ===========  ===================  ======================

The top plate stays within the rails and is clamped toward VSS. The clamp now takes the 1.44 times larger array, so
at ss_cold and 1.1 V the top plate is still 38 mV above VSS at the end of the run, against 9 mV in the first cut. The
power-down current at ff_hot, clock stopped and the controller on transistors, is 0.78 uA from VDD and VREF
together.

Controller bench (R2, R4)
-------------------------

``signoff sim signoff/sar_adc.toml logic_bench`` runs ``scripts/logic_bench.py``. It simulates
tests/logic/sar_ctrl_tb.sv in Icarus twice, once around the RTL and once around the gate netlist
build/logic/sar_ctrl.v with the kit's functional cell models and 1 ns on every cell. In both views the testbench
drives the real-number model with no plusargs, so the switch, the array and the comparator are ideal and
noise-free, and the controller inside the model must give exactly the code of an ideal converter. The testbench
reads the macro's ports and, inside the model, the controller's outputs and its state register. Every failed check
is printed and counted, and the script prints the sum over both views as ``failures`` (row logic_bench) and the
unknown output bits after reset as ``unknown_outputs`` (row logic_reset). It exits with an error only when a view
cannot be compiled or stops before its end, or when the netlist is older than the RTL.

=============  ===================================================================================================
Part           What is checked
=============  ===================================================================================================
Reset          PD high while CLK, the comparator output and VIN take unknown or random values for 40 steps. The
               unknown bits among the controller's 34 output bits are counted.
Codes          138 levels converted back to back after one release: both ends and 2 LSB beyond them, 0.01 LSB on
               either side of 25 transitions (every multiple of 64 LSB, and 2 to 32 LSB from either end), on
               either side of the middle of 7 codes, codes with one bit set or clear, and 40 fixed-seed levels.
               DOUT must equal floor(VIN/LSB) clamped to 0 to 1023, and RND must be 1 exactly when VIN lies above
               the middle of its code.
Sequence       Every output at each falling edge against a reference sequencer, and the state register at each
               rising edge. The comparator fires on every rising edge from the tracking state on. No output moves
               more than 5 ns after a falling edge, DOUT and RND move only with the rise of VALID, VALID is high
               for one clock, TRK for one clock, the code appears 11 clocks after the sampling instant, and samples
               are 12 clocks apart.
Power-down     PD raised in each of the 14 states (IDLE, WAIT and the 12 conversion states), 2 ns after the rising
               edge, 2 ns after the falling edge and 2 ns before the next rising edge. A conversion state is taken
               in the second conversion after release, so DOUT and RND hold a code. The drivers must be back at the
               reset pattern and DOUT, RND and VALID at 0 within 5 ns, and stay there for two clocks.
Release        Six phases: 1 ns before and after a rising edge, 1 ns before and after a falling edge, and a quarter
               and three quarters of a period. Each release checks that the first MSB decision comes at least
               250 ns after release and that the first code is right.
=============  ===================================================================================================

Figures of the run on this tree (Icarus simulation of the model with the RTL or the gate netlist):

============================================  ====================  ====================  =====
Figure                                        RTL                   Gate netlist          Limit
============================================  ====================  ====================  =====
Conversions checked                           175                   175
Releases                                      43                    43
Earliest first MSB decision after release     334.3 ns              334.3 ns              250 ns
Unknown output bits after reset               0                     0                     0
Failed checks                                 0                     0                     0
============================================  ====================  ====================  =====

The earliest MSB decision comes with PD released 1 ns before a rising edge, the latest (415.7 ns) with PD
released 1 ns after one. The bench took 3.6 s of CPU (user and system time of ``/usr/bin/time`` around
``signoff sim``) and 2.9 s of wall time, of which compiling and simulating took 0.5 s for the RTL and 0.8 s for the
gate netlist (the script's own figures).

The planted fault tests/faults/rnd_from_lsb.patch loads RND from ctlhp, which still holds the inverted LSB
decision, in place of the random comparison. With it applied, ``make logic`` and the same command gave
``failures = 100`` (50 of the 175 codes in each view had the wrong RND) and ``unknown_outputs = 0``, so
logic_bench missed and logic_reset was met. The fault was applied by hand in a clone, and its [[fault]] entry has
not yet been run by ``signoff run``.

Controller layout flow
----------------------

``signoff sim signoff/sar_adc.toml logic_flow`` runs ``scripts/logic_flow.py``. It takes rtl/sar_ctrl.sv through
the stock OpenROAD flow on sky130hd (``flow/run.sh``, one thread, synthesis through read_slang) to a routed and
finished design, then times 6_final.odb with the flow's extracted 6_final.spef in a fresh OpenROAD session
(``flow/final_timing.tcl``). That session reads the slow and fast Liberty views and flow/sar_ctrl.sdc against the
built tree, with the 5 % derate on every cell and net. The flow itself repairs at both corners, and repairs timing
after the clock tree with the constraints read again, because the port delays count from the tree's mean arrival.

Three runs were made, each from a clean folder, the second with an empty HOME as in CI. All gave the same
figures:

==============================  ==========================  ==========================  ==============
Figure                          slow (ss, -40 C, 1.60 V)    fast (ff, -40 C, 1.95 V)    Limit
==============================  ==========================  ==========================  ==============
Worst setup slack               17.680 ns                   19.292 ns                   0 ns or more
Worst hold slack                0.645 ns                    0.156 ns                    0 ns or more
Routing DRC errors                                                                      0
Antenna violations                                                                      0
==============================  ==========================  ==========================  ==============

The flow's own final report gave the same worst slacks (17.68 and 0.156 ns). The smallest setup slack is PD's
20 ns bound to the set pin of ctlp[8]. The clocked paths with the least setup slack are cmp to ctln[2] (19.21 ns)
and ctlp[7] to its port (19.23 ns). The worst hold path is sync[0] to sync[1] at the fast corner, after the
flow's hold repair with a 0.1 ns margin. On the same layout the hot slow view (ss, 100 C, 1.60 V) gave 18.115 ns
of setup slack, so the cold one is timed, and the hot fast view (ff, 100 C, 1.95 V) gave 0.170 ns of hold slack
against the cold view's 0.156 ns.

The design has 212 logic cells with 40 flip-flops, and 52 tap cells, on a die of 72.6 x 72.6 um. The cells
cover 50 % of the core.

Two limits of this timing remain. One extraction with the platform's nominal OpenRCX rules serves both corners, so
neither corner sees its own wire RC, and the kit's fastest view is 1.95 V, short of the 1.98 V supply maximum.
Setup keeps 17.7 ns against the first. Both leave the fast corner a little slower than the fastest case, which can
move hold slack either way by an amount that was not measured, so the 0.156 ns of hold slack at the fast corner is
the figure with the least room.

The flow's GDS (6_final.gds of the second run) was checked once by hand, outside the bench. KLayout with the
kit's sky130A_mr.drc, front and back end on one thread, found nothing in 161 rule categories (10.5 s of CPU), and
Magic's drc(full) found no error (2.3 s). The conb_1 tie cell needed no padding, because no npc.2 error appeared.

The bench took 198.7, 180.1 and 190.7 s of CPU (user and system) in the three runs, and 3 minutes 17 seconds, 2
minutes 58 seconds and 3 minutes 8 seconds of wall time, measured by ``/usr/bin/time`` around ``signoff sim``.
Global and detailed routing took 114 s of the second run, 80 s of that in pin access, which the global and the
detailed router each run. ``make flow`` runs the same flow into build/flow.

Comparator (F6)
---------------

The comparator is drawn by ``layout/sar_comparator.tcl`` in Magic, which ``make layout`` runs into
build/layout/sar_comparator.gds (the picture is doc/sar_comparator.png, made by ``klayout -zz -r
scripts/layout_png.py``). The input pair has eight 2 um fingers in the order A A B B B B A A with a shorted dummy
at each end and a substrate ring around it. The first-stage outputs with their capacitors, the latch and the two
inverters on the latch outputs are mirrored about the same axis. The latch supply is switched by a slow inverter
(L 0.7 um) from the gated clock, so the first stage integrates for a delay that shortens at fast corners less than
the first stage speeds up. The tail switch has L 0.3 um, the latch PMOS is 4/0.3 um, the cross-coupled latch NMOS
is 0.6/0.15 um and the integration capacitors are 1.1 x 1.0 um, which together hold the noise estimate in its
band (see the design failures, Comparator). The estimated wire loads of the schematic are gone, and sar_adc.toml
simulates the extracted netlist (capacitance only) in every bench.

``signoff run signoff/sar_comparator.toml -j 2`` passed on a working copy with these sources: DRC with no
violation, LVS with 48 devices and 8 ports matched, comparator_noise at every corner (0.302 to 0.353 LSB), and the
planted layout fault (tests/faults/open_pair_drain.patch) caught by LVS. It took 20 s of wall time and 36 s of
CPU. The layout is 612 um2 and adds 116 fF of wiring.

The planted circuit fault of sar_adc.toml (tests/faults/large_integration_caps.patch) enlarges the integration
capacitors to 4.0 x 2.4 um. It was checked on a patched working copy with ``signoff sim signoff/sar_adc.toml
cmp_noise --corner CORNER -j 1`` after ``make netlists layout``: 0.186 LSB at ss_cold, 0.228 at tt and 0.253 at
ff_hot (12, 15 and 13 s of CPU), so comparator_noise fails at ss_cold. The 3.0 x 2.4 um capacitors of its earlier
version gave 0.198 LSB at ss_cold with these sources, too close to the floor to rely on. ``signoff run
signoff/sar_adc.toml --only faults -j 2`` once ran the row on its own patched copy of a still earlier version
(0.187 LSB at ss_cold, failed), but its clean run started every row of the configuration and was stopped, so the
fault check itself did not finish here.

The figures below come from ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER -j 1``, on the extracted
comparator, and the same with ``--schematic`` on the schematic, one ngspice thread each. Times are CPU times of
each run.

=========  ===========  =========  ============  ==================  =================  ==========
Corner     View         noise_lsb  kickback_lsb  decision_shift_lsb  vcm_msb_shift_lsb  CPU (s)
=========  ===========  =========  ============  ==================  =================  ==========
tt         schematic    0.390      3.4e-4        1.6e-4              5.6e-5             7 + 73
tt         extracted    0.305      6.2e-4        1.0e-4              4.5e-4             10 + 85
ss_cold    schematic    0.339      6.2e-5        2.2e-4              2.4e-4             7 + 86
ss_cold    extracted    0.302      4.5e-4        1.8e-4              1.1e-3             9 + 86
ff_hot     schematic    0.465      3.2e-4        6.8e-5              2.7e-5             6 + 87
ff_hot     extracted    0.353      1.4e-3        5.0e-5              2.4e-4             9 + 103
=========  ===========  =========  ============  ==================  =================  ==========

The CPU column gives cmp_noise, then kickback. The noise bench first finds the trip point to 2.4 uV and then
times the integration window 0.1 mV above it. The extracted comparator trips at -1.39 mV (tt), -2.52 mV
(ss_cold) and -1.14 mV (ff_hot) without mismatch, from its wiring, and its windows are 1.19, 1.57 and 0.85 ns.
The schematic has no wiring at all now, so its first-stage nodes carry about 10 to 14 fF instead of 17 to 19 fF
and its noise reads 12 to 32 % higher. At ff_hot the schematic alone reads 0.465 LSB, over the row's 0.45. The
extracted figures are the ones the row judges.

The kickback bench's fixture (benches/top_plate.spice, shared with the model's trip run) now also holds the switch
in hold on the top plate. In the sign-off run of c329c50 it gave 6.0e-4, 4.4e-4 and 1.3e-3 LSB of kickback and
decision shifts of 9.9e-5, 1.8e-4 and 4.9e-5 LSB at tt, ss_cold and ff_hot, within 0.2e-4 LSB of the figures above.

Offset over ten mismatch samples at tt (``--samples 10 -j 2``):

===========  ===================  ==========================  ===============  =======
View         Offset, one sigma    Range                       Decision time    CPU (s)
===========  ===================  ==========================  ===============  =======
schematic    15.6 mV              -30.6 to 15.7 mV            0.28 to 0.34 ns  268
extracted    22.0 mV              -19.0 to 45.2 mV            0.57 to 0.85 ns  307
===========  ===================  ==========================  ===============  =======

The offset is larger than the first cut's 13.6 mV. The delayed latch leaves the first stage less gain at the
decision than the first cut had, so the latch's own mismatch counts for more. The offset is folded into the trip
point of every decision and gates nothing, but it moves the usable input range by as much, which the 8-level rows
at nominal devices cannot see.

At ss_cold the slowest decision within microvolts of the trip point takes 1.91 ns of the 41.7 ns half clock. That
is the offset bench's decision time on the extracted comparator without mismatch (offset -2.52 mV), run by
ngspice from a scratch copy of signoff's deck with the ss_cold corner files, temperature and supply (31 s of
CPU). The power-down paths are those of the first cut, and pd_current was not run.

Noise at the crossings, run once outside CI. Each run is signoff's own deck for cmp_noise (its run.sp header, the
netlist and its .spiceinit), copied into a scratch folder with the corner files, temperature and supply changed by
hand, and run by ngspice with one thread. Passives follow the specification's crossings, although the comparator
holds no resistor or MIM capacitor. Times are CPU times.

===========================================  =========  =========  ================
Crossing                                     Schematic  Extracted  CPU (s), both
===========================================  =========  =========  ================
ss, 85 C, 1.62 V, passives low               0.342      0.281      5 + 7
ff, -40 C, 1.62 V, passives high             0.255      0.230      6 + 7
ff, -40 C, 1.98 V, passives high             0.373      0.279      6 + 8
ff, 85 C, 1.62 V, passives high              0.369      0.286      6 + 7
===========================================  =========  =========  ================

Over the three corners and four crossings the extracted noise spans 0.230 to 0.353 LSB, and ff_hot against
ss_cold is 1.17. The plan's 0.30 to 0.36 LSB is met at all three corners, with little margin at ss_cold (0.002
LSB) and tt (0.005 LSB). Every crossing is well under 0.45, and the lowest, ff at -40 C and 1.62 V, is 0.030 LSB
over the row's floor of 0.2.

Sampling network at the crossings
---------------------------------

The track and cdac benches were run on the 1.2 um array at every temperature and supply crossing of ss and ff, with
the passives against the transistors (low with ss, high with ff). ``signoff sim`` takes only the corners of its
configuration, so a scratch configuration outside the repository carried them. It copies the [library], [spice] and
the two benches of signoff/sar_adc.toml, and its own corner list holds these six corners beside tt, so that you
run, for example, ``signoff sim /tmp/cross.toml track --corner ss_hot_low --out build/cross/track_ss_hot_low``. CPU
times are for the whole command.

==========================  ===============  =================  ==================  ==========  =========  ======  ======
Crossing                    track_error_lsb  tracked_error_lsb  pedestal_lsb_per_v  max_thin_v  droop_lsb  gain    CPU
==========================  ===============  =================  ==================  ==========  =========  ======  ======
ss, 85 C, 1.62 V, low       0.588            0.009              -0.548              1.628       0.009      1.0454  22 s
ss, 85 C, 1.98 V, low       0.299            0.001              -0.389              1.989       0.009      1.0454  30 s
ss, -40 C, 1.98 V, low      0.230            0.000              -0.319              1.990       0.008      1.0452  30 s
ff, -40 C, 1.62 V, high     0.281            0.057              -0.355              1.629       0.013      1.0269  27 s
ff, 85 C, 1.62 V, high      0.386            0.225              -0.563              1.626       0.014      1.0270  30 s
ff, -40 C, 1.98 V, high     0.344            0.015              -0.172              1.986       0.013      1.0269  32 s
==========================  ===============  =================  ==================  ==========  =========  ======  ======

The gain column is the cdac bench's, in codes per ideal LSB, and every cdac run there gives a smallest DNL of
-0.0009 LSB or better without mismatch, in 3 to 4 s of CPU. The drivers' largest thin-oxide voltage is 2.097 V,
at ss, 85 C and 1.98 V.

The tracking error at ss, 85 C, 1.62 V with passives low misses 0.5 LSB. At 0 V the held top plate is 0.59 LSB
high, because the charge dummy takes back more than the switch leaves there. Three attempts to mend it are in the
design failures, and the case is on the open list. With the 1 x 1 um array of the first cut it read 0.643 LSB.

Real-number model
-----------------

model/sar_adc_model.sv has the macro's ports with VIN, VREF, VDD and VSS as reals, and instantiates the
controller's RTL unchanged. Its top plate holds the sampled charge, with the switch's pedestal as a line over VIN,
the part of the previous sample that one track phase leaves, and kT/C noise of the whole top plate. Each DAC step
moves it by charge conservation over the capacitance of every half, the half-LSB pair, the dummy and the
parasitics, whose capacitance grows linearly with the level. The comparator decides on the top plate against VCM
plus its offset, with Gaussian noise at every decision. Each decision leaves a shift that depends on its outcome on
both inputs, and part of each DAC step reaches VCM through the input pair by the next decision. Every draw comes
from one seeded generator, so Icarus and Verilator give the same bits. ``make model`` builds it with its testbench
into one Verilator binary, and the block runs set it through plusargs.

The model bench (``scripts/model_bench.py``) and the transfer bench run four block decks at the sign-off's corner
and seed before the model: cdac (capacitances, with the sample's MIM mismatch), cmp_noise (noise from .noise),
cmp_trip and track (pedestal line and track memory fitted over six steps, with the holds shortened to 120 ns). The
trip run (``benches/cmp_trip.sp``) puts the comparator on the real array, drivers, VCM node and switch in hold, and
searches the trip point of the first decision over 80 mV on each side of VCM in twelve trials. It reads VCM, the
offset against VCM, each input's move after a decision of either outcome, and the top plate's move over an MSB step
of each half, which gives the whole top-plate capacitance. The model then converts 64 DC inputs across one code
width from VREF/2, 10^4 times each, for the random bit, and a coherent 1 Vpp sine of 1024 conversions (83 cycles)
for SNDR. The transfer bench converts the eight levels of the transistor run with the model's noise off.

The sign-off run of c329c50 gave, without mismatch (the model bench, rows entropy, rnd_bias and sndr), and over the
ten mismatch samples of each corner:

=========================================  =========  =========  =========
Figure                                     tt         ss_cold    ff_hot
=========================================  =========  =========  =========
Averaged entropy of RND                    0.979      0.976      0.992
Entropy given DOUT[0]                      0.651      0.647      0.722
Bias of RND                                -0.0006    -0.0005    +0.0023
SNDR without mismatch (dB)                 57.4       57.5       56.6
SNDR over ten samples (dB)                 55.3-57.6  53.6-58.9  54.6-57.2
Averaged entropy over ten samples          0.93-0.99  0.83-1.00  0.98-1.00
Comparator noise over ten samples (LSB)    0.23-0.35  0.17-0.58  0.31-0.40
Offset on the top plate over ten (mV)      -36 to 31  -97 to 36  -30 to 32
VCM against VREF/2 (LSB)                   -2.71      -2.66      -2.93
Top-plate parasitics, steps (fF)           285.6      285.5      284.8
Top-plate parasitics, small signal (fF)    275.4      275.7      274.5
Codes per ideal LSB from the model         1.038      1.030      1.050
=========================================  =========  =========  =========

Each model run, block runs included, took 38 to 52 s of CPU (33 runs, 24.2 minutes). The block runs take about
nine tenths of it: cdac 1 to 2 s, cmp_noise 7 to 15 s, cmp_trip 17 to 27 s and track 7 to 12 s; the model itself
converts 640,000 times in 4.6 to 7.9 s. ``model/error_budget.py`` reads the same runs; its table is in the datasheet.

SNDR with mismatch (F4)
-----------------------

The model misses the sndr row in one of the thirty mismatch samples: ss_cold sample 4 gives 53.6 dB, because
cmp_noise estimates 0.58 LSB of comparator noise in that sample's draw. The estimate at ss_cold follows the trip
point that the same draw finds (``signoff sim -j 8 signoff/sar_adc.toml cmp_noise --corner ss_cold --samples 10``,
extracted comparator, 1 minute 44 seconds of CPU):

===========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Trip (mV)    -39.2  -19.9  -19.2  -9.0   2.8    6.9    13.9   26.6   46.7   50.6
Noise (LSB)  0.584  0.366  0.352  0.318  0.279  0.286  0.247  0.226  0.179  0.174
===========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

At a negative trip point the input on the top plate's side sits below VCM, where the lvt pair at -40 C is near
threshold. In sample 4 with the other input raised by 19.6 mV, so that the common mode at the trip point is 0.6 V,
the estimate is 0.33 LSB (run by hand from that sample's deck with the sign-off's .spiceinit). In the macro the top
plate meets the trip point at VCM plus the offset, so the same happens there.

Three changes were tried on the comparator schematic (``signoff sim ... cmp_noise --schematic``, ten samples at
ss_cold, and tt and ff_hot without mismatch). The schematic comparator, without the layout's parasitics, gives
0.39 LSB at tt and 0.46 LSB at ff_hot, and 0.25 to 0.80 LSB over the ten samples at ss_cold.

=======================================  =====================  ==========  ==========  ==================================
Change                                   ss_cold, ten samples   tt          ff_hot      Result
=======================================  =====================  ==========  ==========  ==================================
Schematic as drawn                       0.25 to 0.80 LSB       0.390 LSB   0.465 LSB
Latch delay MDLN/MDLP L 0.7 to 1.0 um    0.21 to 0.63 LSB       0.371 LSB   0.452 LSB   spread kept, the window shortens
Tail switch 2 um at L 0.15 um            0.19 to 0.68 LSB       0.349 LSB   0.433 LSB   spread kept
Input pair 16 um in eight fingers        seven searches failed  0.273 LSB   0.371 LSB   trip searches out of range
=======================================  =====================  ==========  ==========  ==================================

None narrows the spread, which follows the pair's common mode at the trip point rather than the latch timing or the
pair current. The row stays open with its best figure, 53.6 dB, and the next step is a first stage whose gain at the
latch's firing does not fall with the common mode. A higher VCM would also help, but it moves the input range and
the plan's VCM of VREF/2.

CPU time (R6, F1)
-----------------

Each run's time in the sign-off run of c329c50 above, from the time stamps of its run folder (first file written
to last). Every run is one ngspice thread (or one Verilator, Icarus or OpenROAD process), and up to eight ran side
by side on the eight hardware threads, so each run here took its time in CPU as well. The sign-off's spec check took
1002 s of wall time and its faults 84 s. The last column is the run of 107c7db, before the model, the flow and the
logic bench around the model.

============  =====  ===========  =============  ==========  =========================  ===========
Bench         Runs   Simulated    CPU a run (s)  CPU in all  Controller                 107c7db
============  =====  ===========  =============  ==========  =========================  ===========
power         3      2 x 4.45 us  512 to 550     26.4 min    transistors, then d_cosim  31.2 min
model         33                  38 to 52       24.2 min    RTL in the model
wake          24     2.62 us      33 to 43       14.9 min    d_cosim                    19.9 min
transfer      3      8.45 us      149 to 170     8.0 min     d_cosim, then the model    8.7 min
cmp_offset    10                  25 to 34       4.9 min     none                       6.1 min
kickback      3                   84 to 96       4.5 min     none                       5.3 min
sine_tt       1      16.4 us      210            3.5 min     d_cosim                    5.2 min
logic_flow    1                   186            3.1 min     OpenROAD
pd_abort      6      1.2 us       11 to 14       1.2 min     d_cosim                    1.9 min
track         3      3.8 us       15 to 20       0.9 min     none                       1.1 min
cmp_noise     3                   8 to 9         0.4 min     none                       0.6 min
cdac          13                  1 to 2         0.3 min     none                       0.3 min
pd_current    1      1.2 us       11             0.2 min     transistors                0.3 min
logic_bench   1                   1              0.0 min     Icarus                     0.0 min
============  =====  ===========  =============  ==========  =========================  ===========

The runs add up to 92.4 minutes, and the whole CI run to 97.2 minutes of CPU and 19 minutes 13 seconds on 8 cores,
against a budget of 150 minutes of CPU and 30 minutes on 8 cores, with at most 60 s for each model run (the build, pytest, the three faults, which rerun comparator_noise, rnd_bias and logic_bench at every corner, and
the comparator's own sign-off take the rest). The benches that did not change ran 10 to 30 % faster than in the
run of 107c7db, from a lighter load on the machine: runs of one deck in different batches differ by up to 1.5
times (Step control). The CI runs of 3b3611c and 77da4c9, with the same benches but for the model's trip search
and sine, took 93.8 and 129.7 minutes of CPU and 18 minutes 52 seconds and 24 minutes 47 seconds, within both
budgets too. The demo bench has no row, so the sign-off does
not run it; ``make demo`` took 1 minute 30 seconds on a built tree, the table included (run of 107c7db).

The first cut took 289 minutes of CPU and 65 minutes on 8 cores. With the controller in d_cosim a microsecond of
conversion costs about 16 to 21 s of CPU at the chosen step control, against about 125 s with the controller on
transistors. Each run also spends a few seconds before its first time point reading the kit under the sign-off's
.spiceinit (ngbehavior=hsa). The 80 s that the first cut's records gave was a deck run by hand without it.

The sign-off now takes 16 minutes on 8 cores and 82 minutes of CPU, inside the 30 minutes and the 90 minutes that
the part before the model may take. That leaves about 68 minutes of the 150 for the model (30 runs of at most 60 s),
the flow and the faults.
