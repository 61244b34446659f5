Run records
===========

Every figure here comes from ngspice on the schematics (the leaves are not drawn yet), with the controller as
sky130_fd_sc_hd cells on transistors in the whole-macro runs, one ngspice thread a run. The sign-off run was made on
a clean clone, and the block benches in a working copy of the same sources. Times are wall times on the 8-core
machine of this project, with up to eight runs side by side.

Sign-off run
------------

``.ci/run`` on a clean clone of commit 9bad01b, with an empty HOME and CI=true. It installed its packages, built
every netlist and the logic from source, passed 41 pytest tests and ran ``signoff run signoff/sar_adc.toml``, which
ended SIGNOFF OPEN with 19 of 26 rows passed. The seven rows that failed are on the open list because their parts
are not built (model_agreement, entropy, sndr, logic_bench and the three flow rows). The whole CI run took 65 minutes
26 seconds of wall time and 289 minutes of CPU, and the sign-off's spec check 3,914 s. The report holds every run's
deck and log under build/signoff/sar_adc/spec.

A later commit moved the power arithmetic from the sine and demo decks into ``scripts/adc_measure.py``. Applied to
the same sine run's output it gives the same 45.64 uW, and ``signoff sim signoff/sar_adc.toml demo --corner tt``,
which ``make demo`` runs, went through it on a working copy (codes 381 381 381 381, random bits 0 0 0 0, 45.96 uW).
That commit was not run through CI here.

Wake-up (R2)
------------

The wake bench holds PD high for 0.3 us and releases it 1 ns before a rising clock edge, so the first MSB decision
comes 333 ns after release. The first code is compared with the second, and VCM at the first MSB decision with VCM
at the same instant one conversion later.

``signoff run`` (rows wake_first_code and wake_vcm). Codes as first / second, and the first-code error in LSB.

=======  ==============  ==============  ==============
VIN (V)  tt              ss_cold         ff_hot
=======  ==============  ==============  ==============
0.1      69 / 69, 0      73 / 73, 0      63 / 63, 0
0.2981   245 / 245, 0    248 / 248, 0    241 / 241, 0
0.4481   379 / 378, 1    380 / 380, 0    377 / 377, 0
0.5971   511 / 511, 0    512 / 512, 0    511 / 511, 0
0.6029   516 / 516, 0    516 / 517, 1    516 / 517, 1
0.7527   649 / 650, 1    648 / 648, 0    651 / 651, 0
0.9027   783 / 783, 0    781 / 781, 0    787 / 786, 1
1.1      958 / 959, 1    954 / 955, 1    965 / 964, 1
=======  ==============  ==============  ==============

The VCM error at the first MSB decision is 0.044 to 0.053 LSB at every corner and level. The first and second codes
differ by at most 1 LSB, in both directions and with no pattern over level or corner. With the first step control
they differed by up to 2 LSB.

Sine at tt
----------

``signoff run`` (rows power and function_tt), and ``signoff sim signoff/sar_adc.toml sine_tt --corner tt`` on a
working copy of the same sources, which gave the same figures. Sixteen conversions of a 1 Vpp sine of 187.5 kHz
(three cycles in sixteen samples):

* Total supply power from VDD and VREF over the sixteen conversions: 45.6 uW (limit 150 uW).
* SNDR of the sixteen codes: 59.6 dB (limit 54 dB).
* Codes: 835 921 505 99 206 692 959 676 193 107 523 929 822 335 69 352.
* Residue before each random decision, top plate against VCM: 0.27 0.82 0.27 1.04 0.49 1.05 0.20 0.22 0.40 0.19
  0.63 -0.15 0.51 0.61 0.79 0.65 LSB.

Fifteen residues lie within 0.19 to 1.05 LSB, a band of one LSB around the trip point. The sixteenth lies 0.34 LSB
below it. The run took 43 minutes of wall time in the sign-off run.

The first sine run, at reltol 1e-4 with the default trtol and a 1 ns maximum step, gave 51.8 dB, because in 6 of the
16 conversions the residue ended about 1 LSB outside that band.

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

=========  ===================  ===================  ==========  =============
Corner     Transistors          d_cosim              Difference  Power (uW)
=========  ===================  ===================  ==========  =============
POWERTABLE
=========  ===================  ===================  ==========  =============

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
reltol 1e-4, trtol 5 or 7, bypass, gear                  +0.68, +1.73 150 to 171 s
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
between 0.49 and 0.56 LSB. The time grid is ten pulse sources in benches/macro_cosim.spice whose corners force time
points 0.1 ns apart over the 4 ns after every rising clock edge, where the input pair pulls its charge from the top
plate (7.7 pF) and VCM (about 1.2 pF). It makes the charge that sets the trip point independent of where ngspice
would have put its steps, and it costs less than a tighter reltol. With it, trtol 3 (set through xtrtol in the
configuration, because ngspice lowers trtol to 1 for XSPICE devices) held the transfer at tt (-0.08 LSB, 152 s) and
the sixteen sine conversions at tt (-0.08 LSB, 346 s), and it is the setting of every conversion bench. The
controller on kit-cell transistors (the power bench) keeps reltol 1e-4, trtol 3 and bypass, which held one trip
point in the first cut.

Transfer (R1, S2)
-----------------

``signoff run`` (rows function, input_range_low and input_range_high). Eight conversions with VIN stepped in the
order 0.1, 1.1, 0.2981, 0.9027, 0.4481, 0.7527, 0.5971, 0.6029 V, so that tracking sees steps up to 1 V.

=======  =====================================  ========  =====  ===========  ===========
Corner   Codes in that order                    INL       Gain   vin_min_v    vin_max_v
=======  =====================================  ========  =====  ===========  ===========
tt       69 959 245 783 379 649 511 516         0.90      1.043  0.022        1.172
ss_cold  73 955 248 781 380 649 511 516         0.56      1.034  0.017        1.177
ff_hot   63 964 241 786 376 651 511 516         0.64      1.056  0.030        1.165
=======  =====================================  ========  =====  ===========  ===========

Gain is in codes per ideal LSB, so 1.04 means DAC steps 4 % smaller than ideal. With the first step control the INL
was 1.46, 2.05 and 1.11 LSB, and at ss_cold the level 0.5971 V read 513 where the end-point line gives 511.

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

``signoff run`` (rows pd_current, pd_abort_low and pd_abort_high). PD raised in state 5 of the first conversion:

=======  =====  ===========  ===================  ======================
Corner   VIN    top_min_v    top_headroom_v       top plate after 0.41 us
=======  =====  ===========  ===================  ======================
tt       0.1    0.0001       1.217                0.0001
tt       1.1    0.0018       0.700                0.0018
ss_cold  0.1    0.0003       1.038                0.0003
ss_cold  1.1    0.0089       0.520                0.0089
ff_hot   0.1    0.00001      1.331                0.00001
ff_hot   1.1    0.0002       0.880                0.0002
=======  =====  ===========  ===================  ======================

The top plate stays within the rails and is clamped toward VSS. The power-down current at ff_hot, clock stopped, is
0.75 uA from VDD and VREF together.

Controller reset (R4)
---------------------

``signoff sim signoff/sar_adc.toml logic_bench`` runs the Icarus testbench on the RTL and on the gate netlist. Both
report 0 unknown output bits after reset, and the testbench's sequence checks pass over 13 conversions and four
wakes at different release phases.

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

CPU time (R6)
-------------

Wall time of each run of the sign-off run above, from ngspice's own total for the .tran decks and from the run
folder's files for the others:

==============================  =====  ============  =================
Bench                           Runs   Simulated     Wall time a run
==============================  =====  ============  =================
wake                            24     2.62 us       379 to 476 s
transfer                        3      8.45 us       1,268 to 1,407 s
sine_tt                         1      16.4 us       2,578 s
pd_abort                        6      1.2 us        157 to 196 s
pd_current                      1      1.2 us        16 s
kickback                        3                    101 to 110 s
cmp_offset                      10                   about 29 s
track                           3      3.8 us        22 to 28 s
cmp_noise                       3                    about 1 s
==============================  =====  ============  =================

One whole-macro conversion, a microsecond simulated, costs about 150 s at tt (the sine run). Every run also spends
about 80 s before its first time point expanding the kit's transistor subcircuits. The first setting cost about
200 s a microsecond and gave wrong decisions. The locked rows put the 24 wake runs first, so the sine run starts after
them, at 22 minutes, and ends the whole run at 65 minutes. That misses the 45-minute aim and is on the open list.
