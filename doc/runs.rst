Run records
===========

Every figure here comes from ngspice with the leaves as schematics and the comparator as its extracted layout
(capacitance only), one ngspice thread a run. The conversion benches run the controller's gate netlist in d_cosim,
and the power and pd_current benches run it as sky130_fd_sc_hd cells on transistors. The sign-off run was made on a
clean clone, and the block and bench runs in working copies of the same sources. Times are CPU times, or wall
times where a table says so, on the 8-core machine of this project.

Sign-off run
------------

``.ci/run`` on a clean clone of commit 09193d1, with an empty HOME, CI=true and no other environment than PATH,
PDK_ROOT, PYTHON_EXE and FLOW_HOME. It installed its packages, built every netlist, the layout, the logic, the
event-driven controller and the model from source, passed 496 pytest tests, and ran ``signoff run`` on both
configurations:

* signoff/sar_adc.toml ended SIGNOFF PASS: 35 of 35 spec items passed in 1677 s of wall time, every row met at
  every corner and in every mismatch sample, and its three planted faults caught (comparator_noise, rnd_bias and
  logic_bench) in 136 s.
* signoff/sar_comparator.toml ended SIGNOFF PASS: DRC, LVS, extraction, comparator_noise at every corner, and its
  planted layout fault caught by LVS.

The lock check reads N/A in a clone outside the workplace, because the locked files sit beside the project and not
in it; ``signoff lock`` in the working tree compares them. The open list holds the tracking crossing at ss, 85 C
and 1.62 V and the plan's CPU budget (CPU time). The whole CI run took 31 minutes 45 seconds of wall time and 158.6
minutes of CPU (user and system time of ``/usr/bin/time`` around ``.ci/run``). The report holds every run's deck
and log under build/signoff/sar_adc/spec.

Two earlier CI runs of this issue are named where they matter. The run of ae94bcd ended SIGNOFF FAIL on
controller_codes (2 LSB at ss_cold, see Step control) and on the sndr row's open-list entry, which nothing failed
under any more. The run of 6c5425b ended SIGNOFF PASS, with the transistor controller at reltol 5e-5, the model's
new rows judged at tt alone, and 156 minutes of CPU in 33 minutes 53 seconds. The run of dd4d73c that the review
made, and c329c50 before it, are named for the comparator that came before.

Wake-up (R2)
------------

The wake bench holds PD high for 0.3 us and releases it 1 ns before a rising clock edge, so the first MSB decision
comes 333 ns after release. The first code is compared with the second, and VCM at the first MSB decision with VCM
at the same instant one conversion later. The event-driven controller takes that edge, so it gives the earliest
MSB decision that release can give.

``signoff run`` (rows wake_first_code and wake_vcm), sign-off run of 09193d1. Codes as first / second:

=======  ==========  ==========  ==========
VIN (V)  tt          ss_cold     ff_hot
=======  ==========  ==========  ==========
0.1      72 / 72     75 / 75     69 / 69
0.2981   248 / 248   249 / 249   247 / 247
0.4481   381 / 381   381 / 381   381 / 381
0.5971   513 / 513   512 / 513   514 / 514
0.6029   518 / 518   517 / 517   519 / 520
0.7527   651 / 651   649 / 649   654 / 654
0.9027   784 / 784   781 / 781   788 / 788
1.1      958 / 959   954 / 954   964 / 965
=======  ==========  ==========  ==========

The first and second codes differ by 1 LSB at four of the 24 points and agree at the others, inside the row's
2 LSB (the comparator of c329c50 gave no difference). The VCM error at the first MSB decision is 0.001 to 0.045 LSB.

Sine at tt
----------

``signoff run`` (rows function_tt and trip_spread_sine), sign-off run of 09193d1. Sixteen conversions of a 1 Vpp
sine of 187.5 kHz (three cycles in sixteen samples):

* SNDR of the sixteen codes: 61.9 dB (limit 54 dB).
* Codes: 835 922 507 103 208 693 959 677 196 110 524 928 823 338 73 354.
* Trip-point spread over the 176 decisions: -0.068 LSB (largest residue decided low -1.281, smallest decided high
  -1.213).
* Residues before the random decisions, top plate against VCM: -1.69 to -0.80 LSB, and RND was 1 in 9 of the 16.

Every random-decision residue lies within 0.5 LSB of the trip point (-1.25 LSB), so the half-LSB pair centres the
residue as intended. The run of c329c50 gave 64.8 dB, with the trip point 0.04 LSB below VCM; the sixteen-point
SNDR moves by a few dB when one code moves by 1 LSB (see Step control).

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
tt         835 921 507 103      835 922 507 103      1           54.3        759 + 88
ss_cold    831 918 507 106      831 918 508 106      1           50.3        770 + 83
ff_hot     840 927 508 99       840 927 507 99       1           70.5        713 + 84
=========  ===================  ===================  ==========  ==========  ====================

These are the sign-off run's figures (rows power at tt and controller_codes at every corner), with the transistor
controller at reltol 1e-4. At every corner one code differs by 1 LSB, in the LSB decision, which a residue on the
trip point can give. The power is taken from VDD and VREF over four whole frames (350.5 ns to 4350.5 ns) with the
controller on transistors, and the charge that the reference decoupling gave up is counted. It is 54.3 uW at tt
against 51.2 uW with the comparator of c329c50. The CPU times are those that the bench prints for each run. The
transistor run is the longest of the sign-off, 12 to 13 minutes at each corner, and at ss_cold it can start only
after the locked rows' runs, 13.7 minutes into the sign-off run.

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

With the redesigned comparator, which integrates for up to 6 ns at ss_cold, the conversion benches run at reltol
5e-5 (design failures, Decisions off the trip point with the slower comparator; the transfer runs at ss_cold were
made on a working copy of the comparator schematic of dc81a85). The transistor controller at 2e-4 then put the
second ss_cold code 2 LSB from the d_cosim code in the CI run of ae94bcd. The ss_cold transistor half was run again
at three settings: at 2e-4 by ``signoff sim signoff/sar_adc.toml power --corner ss_cold`` on a working copy of
ae94bcd, whose d_cosim half gave 831 918 508 106, and at 1e-4 and 5e-5 by ngspice from copies of that run's deck
with only reltol changed. The three runs shared a loaded machine, so their CPU times are a guide only:

=========  =====================  ==============  ==============
reltol     Codes, transistors     VDD current     CPU (s)
=========  =====================  ==============  ==============
2e-4       831 920 507 106        14.273 uA       609
1e-4       831 918 507 106        14.328 uA       764
5e-5       831 918 507 106        14.303 uA       883
=========  =====================  ==============  ==============

At 1e-4 and 5e-5 the codes agree, and differ from d_cosim's by the 1 LSB that one decision on the trip point can
make. The transistor controller now runs at 1e-4.

Transfer (R1, S2)
-----------------

``signoff run`` (rows function, trip_spread, input_range_low, input_range_high and model_agreement) in the
sign-off run of 09193d1. Eight conversions with VIN stepped in the order 0.1, 1.1, 0.2981, 0.9027, 0.4481, 0.7527,
0.5971, 0.6029 V, so that tracking sees steps up to 1 V. The transfer bench is a command bench
(``scripts/transfer_bench.py``): after the transistor run it runs the model's block decks at the same corner and
converts the same levels in the model with its noise off.

=======  =====================================  =====================================  =====  =====  =========  =========  ===========  ========
Corner   Codes in that order                    Model codes                            INL    Gain   vin_min_v  vin_max_v  Trip spread  CPU (s)
=======  =====================================  =====================================  =====  =====  =========  =========  ===========  ========
tt       72 959 248 784 381 651 513 518         73 958 248 784 381 651 513 518         0.29   1.039  0.019      1.172      -0.032       276
ss_cold  75 954 250 781 381 649 513 517         76 954 250 781 382 649 512 517         1.05   1.030  0.015      1.179      +0.086       297
ff_hot   69 964 247 788 381 654 514 520         69 964 247 788 381 653 514 519         0.90   1.049  0.023      1.166      -0.050       303
=======  =====================================  =====================================  =====  =====  =========  =========  ===========  ========

The model's codes lie within 1 LSB of the transistors' at every level. The CPU column is the whole command, the
transistor run (about 180 s) and the block runs. Gain is in codes per ideal LSB, so 1.04 means DAC steps 4 % smaller
than ideal, because the top-plate parasitics (about 270 fF) attenuate every step. The trip spread is in LSB over the
88 decisions of the run, and a negative figure means that they agree on one trip point; at ss_cold the decisions
disagree by up to 0.086 LSB, inside the row's 0.1. Read 0.5 ns before the edge that fires the comparator, the
residue at the trip point is -1.2 LSB at tt, -0.6 LSB at ss_cold and -1.7 LSB at ff_hot, where the comparator's
reset and firing and the top plate's shift put it. The INL at ss_cold and ff_hot, 1.05 and 0.90 LSB against 0.98 and 0.60 with
the comparator of c329c50, is inside the row's 2 LSB. The input range stays wider than 0.1 to 1.1 V at every corner,
and with mismatch in every model sample (Real-number model).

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

With the noise of the comparator of c329c50 (0.305, 0.302 and 0.353 LSB extracted) in place of 0.36, and the gains
of the cdac bench, the same sum gave 55.0 dB at tt and ss_cold and 54.6 dB at ff_hot. With the redesigned
comparator (0.271, 0.258 and 0.299 LSB, see Comparator) it gives 55.3, 55.4 and 55.1 dB, so the worst DAC sample
keeps the 1 dB margin at every corner. The model's own worst sample, ff_hot sample 6 with 0.365 LSB of DAC error
in its draw, gives 55.1 dB (SNDR with mismatch).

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

Comparator (F6, G1, H1 to H3)
-----------------------------

The comparator was redesigned after the review of dd4d73c found that its second stage set its trip point (design
failures, Second stage set the trip point). The first stage is an lvt pair of eight 2/0.15 um fingers a side, with
cascodes of 2/0.3 um whose gates sit on VDD, 0.5/0.15 um precharge devices and a narrow, long tail switch (0.42/0.7
um) that is clamped in power-down only and floats in reset. The second stage's latch supply turns on with the first
stage, and its 1/0.4 um inputs MRSP and MRSN hold the latch until the falling first-stage outputs release them, so
the latch fires at a first-stage level and not after a fixed delay. The latch PMOS is 4/0.3 um in two fingers, the
cross-coupled NMOS 0.6/0.15 um, and a NAND latch holds the decision. The reason for each size is beside the device in
xschem/sar_comparator.sch.

``layout/sar_comparator.tcl`` draws it in Magic (``make layout``, picture doc/sar_comparator.png by ``klayout -zz
-r scripts/layout_png.py``). The pair's sixteen fingers run A A B B B B A A B B A A A A B B with a dummy finger at
each end, so that both devices share one centroid, and the two halves of the pair, its cascodes, precharge devices
and second stage are mirrored about one axis. The cell is 472.45 um2. In the sign-off run of 09193d1, ``signoff run
signoff/sar_comparator.toml`` passed DRC with no violation, LVS with 42 devices and 8 ports matched (parallel
fingers as one), extraction with 104.3 fF of wiring, comparator_noise at every corner (0.258 to 0.299 LSB), and
its planted layout fault (tests/faults/open_pair_drain.patch, adapted to the sixteen-finger pair) caught by LVS.
The planted circuit fault of sar_adc.toml (tests/faults/large_integration_caps.patch) now widens the second-stage
inputs MRSP and MRSN, whose gates are most of the integration capacitance, from 1.0 to 3.5 um in the schematic and
the layout, as a designer might to lower the noise; it gave 0.167 LSB at ss_cold and 0.190 at tt on a patched
working copy (commit cb67841), and the sign-off run caught it on comparator_noise.

Every figure below is of the extracted comparator (capacitance only), from ``signoff sim signoff/sar_adc.toml
cmp_noise --corner CORNER`` or the crossing configuration described in Sampling network at the crossings, on a
working copy of the sources committed as 61bb4d4, one ngspice thread a run. The noise bench fires the comparator
after a reset as long as a conversion's, finds its trip point with ideal inputs to 2.4 uV, and times the
integration window 0.1 mV above it.

===========================================  =========  ===========  ==========
Corner or crossing                           noise_lsb  Window (ns)  Trip (mV)
===========================================  =========  ===========  ==========
tt                                           0.271      2.06         -0.021
ss_cold                                      0.258      5.28         -0.016
ff_hot                                       0.299      1.39         -0.026
ss, 85 C, 1.62 V, passives low               0.326      2.99         -0.023
ff, -40 C, 1.62 V, passives high             0.213      1.80         -0.013
ff, -40 C, 1.98 V, passives high             0.215      1.33         -0.013
ff, 85 C, 1.62 V, passives high              0.293      1.79         -0.021
===========================================  =========  ===========  ==========

The run folders keep no CPU time for these runs, and the sign-off run's cmp_noise times are in CPU time below.

ff_hot against ss_cold is 1.16, and the whole spread over the corners and crossings is 0.213 to 0.326 LSB, against
the review's window of 0.22 to 0.33 (H1) at the corners and the row's 0.2 to 0.45. The two fast cold crossings lie
0.005 and 0.007 LSB under 0.22 and above the row's floor. Without mismatch the comparator trips within 0.03 mV of
zero at every corner, where the comparator of dd4d73c tripped at -1.1 to -2.5 mV from its wiring.

Ten mismatch samples of the noise bench at each corner (``--samples 10 -j 2``; tt and ss_cold are the sample runs
of the offset budgets below, ff_hot a run of the same sources):

=========  ====================  ===================  ===============  =========================
Corner     Offset, one sigma     Range (mV)           Noise (LSB)      Before (dd4d73c)
=========  ====================  ===================  ===============  =========================
tt         3.25 mV               -4.44 to +5.52       0.268 to 0.275   22.0 mV, 0.23 to 0.35 LSB
ss_cold    3.12 mV               -3.98 to +6.37       0.255 to 0.262   29.3 mV, 0.17 to 0.58 LSB
ff_hot     4.03 mV               -7.67 to +3.39       0.293 to 0.308   0.31 to 0.40 LSB
=========  ====================  ===================  ===============  =========================

The review's budget of 8 mV one sigma (G1) is met at every corner, and the noise no longer follows the offset: at
ss_cold it spans 0.007 LSB over ten samples, against 0.41 LSB before.

Offset budget (G1, H2)
----------------------

``make offset-budget BUDGET_CORNER=CORNER`` runs the noise bench with ten mismatch samples and then
``scripts/offset_budget.py`` on the nominal run folder. For each device it steps the threshold by +-5 mV with a
source in series with the gate, and again with the kit's own delvto for every device above 1 % of the total,
finds how far the trip point moves with the bench's own search, and multiplies the slope by the device's one-sigma
threshold mismatch from the kit's model cards. The table lists the pairs above 0.5 % of the variance; every other
device moves the trip point by less than 0.001 mV per mV.

Before the redesign, on the extracted comparator of dd4d73c (budgets kept from the runs of that comparator), the second-stage
inputs MRSP and MRSN carried 89 % of the variance at tt and 91 % at ss_cold. Their trip-point slopes of 0.22 (tt)
and 0.31 (ss_cold) met 55.45 mV of threshold mismatch one sigma, since the kit gives a 0.42/0.15 um nfet_01v8 a
geometry factor of 4.15. The budget gave 18.0 mV at tt against 22.0 mV measured, and 25.8 against 29.3 mV at
ss_cold.

The redesigned comparator, extracted, on the sources of 6c5425b (``make offset-budget`` at tt and ss_cold):

====================  ==================  ===========  ============  ===========  ===========  ===========
Pair                  Fingers x W/L (um)  Sigma (mV)   Slope, tt     Share, tt    Slope, ss    Share, ss
====================  ==================  ===========  ============  ===========  ===========  ===========
MINP / MINN           8 x 2/0.15          3.52         0.964         83.8 %       0.984        93.4 %
MLPP / MLPN           2 x 2/0.3           5.35         0.240         12.0 %       0.142        4.5 %
MRSP / MRSN           1 x 1/0.4           8.42         0.079         3.2 %        0.052        1.5 %
MCASP / MCASN         1 x 2/0.3           6.20         0.061         1.0 %        0.046        0.6 %
Sum in quadrature                                                    5.25 mV                   5.07 mV
Measured, 10 samples                                                 3.25 mV                   3.12 mV
====================  ==================  ===========  ============  ===========  ===========  ===========

The slopes are the delvto slopes in mV of trip point per mV of threshold. The pair now carries 84 % of the variance
at tt and 93 % at ss_cold. Both sums are about 1.6 times the measured sigma. Ten samples leave a sigma uncertain by
about 24 %, and the kit's mismatch model moves more than the threshold, so the budget is read as the split between
devices and not as a prediction of the sigma.

The ss_cold budget ran after a first attempt stopped: with the series sources in the deck, ngspice's time step
collapsed at the first time point of one trial, and a copy of that trial ran with gmin 1e-11 S. The script now
runs such a trial once more with that gmin and lists it. At ss_cold 78 of 422 trials ran again in that way, many of
them within microvolts of the trip point; at tt none did. The noise bench itself, run with gmin 1e-11 S throughout
as a check, collapsed in four of its fifteen trials, so the effect of that gmin on a decision could not be measured
apart. The ss_cold slopes of the devices that matter agree with their series-source slopes within 7 %, and the
shares follow those at tt. CPU time of the budgets' ngspice runs: 510 s at tt and 1771 s at ss_cold, plus about
2.5 minutes for each samples run.

The same script splits the bench's .noise by device: the pair gives 79 % of the noise power at tt and 83 % at
ss_cold, and the cascodes 16 % and 15 %. .noise sees the second stage only through its small-signal coupling
onto the first-stage outputs at one bias. Its own noise enters while the latch regenerates and is divided by the
first stage's gain then, which ngspice cannot simulate, as it has no periodic noise analysis and no device noise in
transient. As an estimate outside the repository, each second-stage device's thermal noise, 4kT gamma/gm with gamma
1.5 and gm averaged over the bench's integration window, was weighted by the window as the bench weighs white
noise and referred to the input through the device's offset slope at tt. On the schematic noise bench at tt,
ss_cold and ff_hot (``signoff sim ... cmp_noise --schematic``, sources of 6c5425b) it adds 1.7, 0.8 and 2.1 % to
the noise in quadrature, mostly from the latch PMOS, so the model's noise figures leave out about 2 % at most.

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

The model bench (``scripts/model_bench.py``) and the transfer bench run block decks at the sign-off's corner and
seed before the model (``scripts/model_blocks.py``). Each figure of a sample comes from one of two draws, or from
runs without mismatch:

=================================================  ================================  ===========================
Figure                                             Deck                              Draw
=================================================  ================================  ===========================
Capacitance of every half, pair and dummy          cdac                              the sample's MIM draw
Comparator noise                                   cmp_noise (.noise)                the sample's own comparator
Comparator trip point with ideal inputs            cmp_noise (its own search)        the same run
VCM                                                cdac                              the sample's run
Top plate's shift of the trip point, kicks,        cmp_trip_nominal, against         no mismatch
VCM coupling and parasitics                        cdac_nominal and
                                                   cmp_noise_nominal
Pedestal line and track memory                     track_nominal, with the           no mismatch
                                                   comparator on the top plate
=================================================  ================================  ===========================

The sample's offset is its trip point with ideal inputs plus the top plate's shift without mismatch (the top
plate's trip point less the trip point with ideal inputs, both searched to 39 uV), which is -0.31 mV at tt,
+0.06 mV at ss_cold and -0.97 mV at ff_hot. No
.noise runs in a deck with the switch in hold (review case H4). The noise bench's search covers 40 mV on each side
in twelve halvings, down to 20 uV, in a sample run, and fifteen in the comparator_noise row's own run. The parasitics
are the nominal steps less the nominal array, so the sample's MIM draw does not leak into them. A run without
mismatch is its own nominal run. Every sample prints offset_mv, offset_ideal_inputs_mv, offset_shift_mv and
noise_lsb.

The trip run (``benches/cmp_trip.sp``) puts the comparator on the real array, drivers, VCM node and switch in hold,
fires it after a reset as long as a conversion's, and searches the trip point of the first decision over 2.5 mV on
each side of the trip point with ideal inputs in seven trials. It reads the trip point against VCM's level without
the comparator, each input's move after a decision of either outcome, and the top plate's move over an MSB step of
each half, which gives the whole top-plate capacitance. The track run has the extracted comparator and the VCM
divider on the top plate, clocked as in a conversion, so its pedestal holds the charge that the comparator's reset
draws. The model then converts 64 DC inputs across one code width from VREF/2, 10^4 times each (10^3 in a
mismatch sample, whose random-bit figures no row reads), for the random bit, and a coherent 1 Vpp sine of 1024
conversions (83 cycles) about the input of the middle code for SNDR. The inputs of the 0 to 1 and 1022 to 1023
transitions are found with the model's noise off, in twenty halvings. The transfer bench converts the eight levels
of the transistor run with the model's noise off.

The sign-off run of 09193d1 gave, without mismatch (the model bench, rows entropy, rnd_bias and sndr):

=========================================  =========  =========  =========
Figure                                     tt         ss_cold    ff_hot
=========================================  =========  =========  =========
Averaged entropy of RND                    0.961      0.951      0.978
Entropy given DOUT[0]                      0.603      0.588      0.645
Bias of RND                                +0.0004    -0.0027    -0.0008
SNDR without mismatch (dB)                 57.8       57.7       57.7
Comparator noise (LSB)                     0.270      0.258      0.298
Offset on the top plate (mV)               -0.34      +0.05      -1.00
VCM against VREF/2 (LSB)                   -2.71      -2.66      -2.93
Top-plate parasitics, steps (fF)           269.7      271.2      268.1
Top-plate parasitics, small signal (fF)    257.2      258.8      255.3
Pedestal slope (LSB/V)                     1.22       0.67       1.85
Codes per ideal LSB from the model         1.036      1.028      1.047
=========================================  =========  =========  =========

The samples are in SNDR with mismatch. Each model run, block runs included, took 66 to 83 s of CPU in the sign-off
run (33 runs, 42.4 minutes), and 60 to 80 s (38.2 minutes) in the CI run of 6c5425b with the same decks, which is
the spread that the machine's load gives. Averages of the sign-off run: cdac 1.6 s, cmp_noise 14.4 s, and in a
sample run cdac_nominal 1.5 s, cmp_noise_nominal 7.9 s, cmp_trip_nominal 26.9 s and track_nominal 24.4 s; the
model converts 640,000 times in 4 to 8 s without mismatch and 64,000 times in under 1 s in a sample. The plan's
60 s a run is missed (CPU time). ``model/error_budget.py`` reads the same runs; its table is in the datasheet.

SNDR with mismatch (F4, G1 to G4)
---------------------------------

With the comparator of dd4d73c the model missed the sndr row in one of thirty samples (ss_cold sample 4, 53.6 dB),
because cmp_noise estimated 0.58 LSB of comparator noise in that sample's draw, and the row was listed as out of
reach after three attempts on the comparator's latch delay, tail switch and pair width. The review of dd4d73c found
the cause in the comparator's second stage (Comparator, Offset budget), and found that the model had paired one
comparator's noise with another's offset. With the redesigned comparator, one draw a sample, the sign-off run of
09193d1 gave over the ten mismatch samples of each corner:

=========================================  ===============  ===============  ===============
Figure, ten samples                        tt               ss_cold          ff_hot
=========================================  ===============  ===============  ===============
SNDR (dB)                                  55.6 to 57.8     55.9 to 58.0     55.1 to 57.5
Comparator noise (LSB)                     0.269 to 0.276   0.255 to 0.262   0.293 to 0.308
Offset on the top plate (mV)               -4.8 to +5.2     -3.9 to +6.5     -8.6 to +2.4
Offset, one sigma (mV)                     3.25             3.12             4.03
Input of the 0 to 1 transition (V)         0.013 to 0.023   0.010 to 0.020   0.015 to 0.027
Input of the 1022 to 1023 transition (V)   1.167 to 1.178   1.174 to 1.184   1.156 to 1.169
=========================================  ===============  ===============  ===============

Without mismatch the model gives 57.8, 57.7 and 57.7 dB. The worst sample, ff_hot sample 6, gives 55.1 dB, 1.1 dB
over the row; its DAC draw carries 0.365 LSB of error and its comparator 0.321 LSB of noise in codes, and the error
budget (datasheet) sums them to 54.9 dB. Every sample meets comparator_noise_mismatch and both input-range rows with
margin. The noise spans 0.007 to 0.015 LSB within a corner, where it spanned 0.41 LSB at ss_cold before.

CPU time (R6, F1)
-----------------

Each run's time in the sign-off run of 09193d1, from the time stamps of its run folder (first file written to
last). Every run is one ngspice thread (or one Verilator, Icarus or OpenROAD process), and up to eight ran side by
side on the eight cores, so each run took its time in CPU as well. The sign-off's spec check took 1677 s of wall
time and its faults 136 s. The last columns are the CI run of 6c5425b, whose benches differ only in the transistor
controller's reltol (5e-5 against 1e-4) and the sample's random bits (10^4 against 10^3), and the run of c329c50
with the comparator before the redesign.

============  =====  ===========  =============  ==========  =========================  ===========  ===========
Bench         Runs   Simulated    CPU a run (s)  CPU in all  Controller                 6c5425b      c329c50
============  =====  ===========  =============  ==========  =========================  ===========  ===========
model         33                  66 to 85       42.9 min    RTL in the model           38.6 min     24.2 min
power         3      2 x 4.45 us  798 to 854     41.7 min    transistors, then d_cosim  49.8 min     26.4 min
wake          24     2.62 us      52 to 67       24.1 min    d_cosim                    22.8 min     14.9 min
transfer      3      8.45 us      278 to 306     14.7 min    d_cosim, then the model    11.8 min     8.0 min
sine_tt       1      16.4 us      430            7.2 min     d_cosim                    5.7 min      3.5 min
cmp_offset    10                  34 to 44       6.4 min     none                       6.4 min      4.9 min
kickback      3                   114 to 126     5.9 min     none                       5.7 min      4.5 min
logic_flow    1                   259            4.3 min     OpenROAD                   4.0 min      3.1 min
pd_abort      6      1.2 us       15 to 24       1.9 min     d_cosim                    2.0 min      1.2 min
track         3      3.8 us       18 to 23       1.0 min     none                       0.9 min      0.9 min
cmp_noise     3                   14 to 19       0.8 min     none                       0.9 min      0.4 min
cdac          13                  1 to 2         0.4 min     none                       0.4 min      0.3 min
pd_current    1      1.2 us       16             0.3 min     transistors                0.2 min      0.2 min
logic_bench   1                   1              0.0 min     Icarus                     0.0 min      0.0 min
============  =====  ===========  =============  ==========  =========================  ===========  ===========

The runs add up to 151.6 minutes, and the whole CI run to 158.6 minutes of CPU and 31 minutes 45 seconds on 8
cores, against the plan's 150 minutes of CPU and 30 minutes on 8 cores, with at most 60 s for each model run. The
run of 6c5425b took 156.0 minutes and 33 minutes 53 seconds. Both miss the budget, by about 6 % of CPU and of wall
time, and the item is on the open list.

Where it goes. The redesigned comparator integrates for up to 6 ns at ss_cold, so the conversion benches run at
reltol 5e-5 in place of 1e-4, which holds one trip point (Step control) and costs the wake, transfer and sine runs
about half as much again as in c329c50, together with the comparator's larger extracted netlist. One draw a sample
makes every model sample run the array, the comparator's search with ideal inputs, the top plate's trip run and the
track run without mismatch as well as its own decks, since runs share no results, and the track run now carries the
extracted comparator. That is about 50 s of each sample run's 66 to 85 s. The wall time follows the transistor
power run at ss_cold: its job is queued behind every run of the locked rows, starts 12 to 14 minutes into the
sign-off, and takes 13 to 18 minutes.

What was tried. The transistor controller went from reltol 5e-5 to 1e-4 (same codes at ss_cold, about 13 % less CPU
in that run); a mismatch sample converts 10^3 random bits an input (about 5 s a run); the model's searches lost the
trials that did not set their resolution. A 0.2 ns step in the top plate's trip run, a coarse step in the noise
bench's reset, and KLU for the comparator-only decks either moved a trip point or saved nothing measurable (design
failures, Model run over its CPU budget). The same decks also ran 10 to 25 % slower in one CI run than in the
other, so a figure a few percent under the budget would not hold from run to run. The next step is a model whose
samples need no runs without mismatch, or a transistor power run that starts first.

Each run also spends a few seconds before its first time point reading the kit under the sign-off's .spiceinit
(ngbehavior=hsa). The demo bench has no row, so the sign-off does not run it.
