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

Step control
------------

The wake run at tt and 0.6029 V, whose first and second codes read 517 and 515 in the first sign-off run, was run
again in ngspice from the sign-off's own deck with different step control. For each run, the residue at every
comparator decision of both conversions was read at the rising clock edge, and the table gives the largest residue
decided low and the smallest decided high. A run whose decisions agree with one trip point has the first below the
second.

===============================================  =========  =========  ===========  ==========
Options (all with KLU)                           Decided 0  Decided 1  Codes        Wall time
===============================================  =========  =========  ===========  ==========
reltol 1e-4, 1 ns maximum step (first setting)                         517 / 515    518 s
reltol 1e-4, 10 ns maximum step                  1.462      1.884      515 / 515    460 s
reltol 1e-4, trtol 3, 10 ns                      0.486      0.913      516 / 516    554 s
reltol 1e-4, trtol 1, 10 ns                      0.488      0.917      516 / 516    738 s
reltol 2e-5, 10 ns                               0.487      0.916      516 / 516    692 s
reltol 1e-4, trtol 3, 10 ns, device bypass       0.501      0.923      516 / 516    460 s
===============================================  =========  =========  ===========  ==========

Every run's decisions agree with one trip point, but at the default trtol of 7 that trip point sits about 1 LSB
higher, and it can move between decisions. The trip point holds the charge that the input pair pulls from both
inputs as the tail turns on, which lands on 5.4 pF at the top plate but on about 1.2 pF at VCM, so a loose
integration of that charge moves the trip point. Tighter settings agree within 0.02 LSB. In every run the step of
the top plate after each decision agrees with that decision (20 of 20 steps), so the 10 ns maximum step leaves the
controller's sequence intact. The whole-macro benches use the last row. The first row's wall time is from the sign-off run, the
others from up to six runs side by side, so they are only a guide.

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

Tracking (R1, S1, S4)
---------------------

``signoff sim signoff/sar_adc.toml track --corner CORNER`` drives the switch, the real array and the real drivers
from 500 ohm, with each step applied as the track phase begins and the top plate holding the previous sample.

============  ===============  =========  ===========  ==================
Corner        track_error_lsb  droop_lsb  max_thin_v   driver_max_thin_v
============  ===============  =========  ===========  ==================
tt            0.298            0.008      1.808        1.899
ss_cold       0.384            0.010      1.634        1.703
ff_hot        0.400            0.007      1.988        2.082
============  ===============  =========  ===========  ==================

The switch's R_on at ss_cold, measured in circuit with 10 uA, is 295 ohm at VIN 0 V and 514 ohm at 1.2 V. The
MSB-half driver is 548 ohm pulling up and 437 ohm pulling down at ss_cold. The switch adds 38 fF to the top plate
in hold. The 0.1 to 1.1 V step is in the same run, so max_thin_v covers the boosted-gate case of S1.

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

Comparator
----------

``signoff sim signoff/sar_adc.toml BENCH --corner CORNER``:

============  =========  ============  ==================  =================
Corner        noise_lsb  kickback_lsb  decision_shift_lsb  vcm_msb_shift_lsb
============  =========  ============  ==================  =================
tt            0.339      1.5e-4        3e-5                6e-5
ss_cold       0.275      6.4e-4        2e-5                4.9e-4
ff_hot        0.382      2.2e-4        1e-5                7e-6
============  =========  ============  ==================  =================

The noise is an estimate from .noise at the integration bias, integrated over the integration window (1.37 ns at
tt, 2.74 ns at ss_cold, 1.01 ns at ff_hot). The untrimmed offset is 13.6 mV one sigma over ten mismatch samples at
tt (``--samples 10``).

Comparator, drawn
-----------------

The comparator is drawn by ``layout/sar_comparator.tcl`` in Magic, which ``make layout`` runs into
build/layout/sar_comparator.gds (the picture is doc/sar_comparator.png, made by ``klayout -zz -r
scripts/layout_png.py``). The input pair has eight 2 um fingers in the order A A B B B B A A with a shorted dummy
at each end and a substrate ring around it. The first-stage outputs with their capacitors, the latch and the two
inverters on the latch outputs are mirrored about the same axis. The latch supply is switched by a slow inverter
(L 0.7 um) from the gated clock, so the first stage integrates for a delay that shortens at fast corners less than
the first stage speeds up. The estimated wire loads of the schematic are gone, and sar_adc.toml simulates the
extracted netlist (capacitance only) in every bench.

``signoff run signoff/sar_comparator.toml -j 2`` passed on a working copy with these sources: DRC with no
violation, LVS with 48 devices and 8 ports matched, comparator_noise at every corner, and the planted layout fault
(tests/faults/open_pair_drain.patch) caught by LVS. It took 37 s of wall time and 52 s of CPU, and 27 s and 47 s
on a clean clone after ``make all``. The layout is 612 um2 and adds 115 fF of wiring.

The planted circuit fault of sar_adc.toml (tests/faults/large_integration_caps.patch) was checked on a patched
clone with ``signoff sim signoff/sar_adc.toml cmp_noise``: 0.169 LSB at ss_cold, 0.214 at tt and 0.248 at ff_hot,
so comparator_noise fails at ss_cold. ``signoff run signoff/sar_adc.toml --only faults -j 2`` ran the row on its
own patched copy of an earlier, smaller version of the fault (0.187 LSB at ss_cold, failed), but its clean run
started every row of the configuration and was stopped, so the fault check itself did not finish here.

The figures below come from ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER -j 1``, on the extracted
comparator, and the same with ``--schematic`` on the schematic, one ngspice thread each. Times are CPU times of
each run.

=========  ===========  =========  ============  ==================  =================  ==========
Corner     View         noise_lsb  kickback_lsb  decision_shift_lsb  vcm_msb_shift_lsb  CPU (s)
=========  ===========  =========  ============  ==================  =================  ==========
tt         schematic    0.395      3.7e-4        1.7e-4              6.5e-5             7 + 65
tt         extracted    0.290      8.2e-4        1.0e-4              5.0e-4             11 + 93
ss_cold    schematic    0.385      6.5e-4        2.1e-4              2.9e-4             9 + 82
ss_cold    extracted    0.275      3.9e-4        2.4e-4              1.1e-3             10 + 106
ff_hot     schematic    0.450      5.0e-4        1.1e-4              3.1e-5             8 + 76
ff_hot     extracted    0.327      1.8e-3        1.2e-4              1.5e-4             9 + 106
=========  ===========  =========  ============  ==================  =================  ==========

The CPU column gives cmp_noise, then kickback. The noise bench first finds the trip point to 2.4 uV and then
times the integration window 0.1 mV above it. The extracted comparator trips at -1.37 mV (tt), -2.40 mV
(ss_cold) and -1.12 mV (ff_hot) without mismatch, from its wiring, and its windows are 1.22, 1.75 and 0.89 ns.
The schematic has no wiring at all now, so its first-stage nodes carry about 13 to 15 fF instead of 20 to 21 fF
and its noise reads 36 to 40 % higher. At ff_hot the schematic alone reads 0.4505 LSB, just over the row's 0.45.
The extracted figures are the ones the row judges.

Offset over ten mismatch samples at tt (``--samples 10``):

===========  ===================  ==========================  ===============  =======
View         Offset, one sigma    Range                       Decision time    CPU (s)
===========  ===================  ==========================  ===============  =======
schematic    17.0 mV              -34.0 to 17.8 mV            0.36 to 0.51 ns  206
extracted    23.7 mV              -42.8 to 38.3 mV            0.61 to 1.01 ns  325
===========  ===================  ==========================  ===============  =======

The offset is larger than the first cut's 13.6 mV. The delayed latch leaves the first stage less gain at the
decision than the first cut had, so the latch's own mismatch counts for more. The offset is folded into the trip
point of every decision and gates nothing, but it moves the usable input range by as much, which the 8-level rows
at nominal devices cannot see.

At ss_cold the slowest decision within microvolts of the trip point takes 2.21 ns of the 41.7 ns half clock. That
is the offset bench's decision time on the extracted comparator without mismatch, run from a scratch copy of
signoff's deck (42 s of wall time). The power-down paths are those of the first cut, and pd_current was not run.

Noise at the crossings, run once outside CI. Each run is signoff's own deck for cmp_noise (its run.sp header, the
netlist and its .spiceinit), copied into a scratch folder with the corner files, temperature and supply changed by
hand, and run by ngspice with one thread. Passives follow the specification's crossings, although the comparator
holds no resistor or MIM capacitor. Times are wall times.

===========================================  =========  =========  =================
Crossing                                     Schematic  Extracted  Wall (s), both
===========================================  =========  =========  =================
ss, 85 C, 1.62 V, passives low               0.359      0.263      8 + 13
ff, -40 C, 1.62 V, passives high             0.313      0.222      10 + 13
ff, -40 C, 1.98 V, passives high             0.336      0.252      10 + 14
ff, 85 C, 1.62 V, passives high              0.379      0.267      9 + 12
===========================================  =========  =========  =================

Over the three corners and four crossings the extracted noise spans 0.222 to 0.327 LSB, against 0.240 to 0.445
for the first cut's schematic, and ff_hot against ss_cold is 1.19 instead of 1.39. The plan's 0.30 to 0.36 LSB at
the three corners is met at ff_hot only: ss_cold reads 0.275 and tt 0.290. The lowest crossing, ff at -40 C and
1.62 V, is 0.022 LSB over the row's floor of 0.2.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI.

==========================================  =====================  ========
Crossing                                    Figure                 Value
==========================================  =====================  ========
ss, 85 C, 1.62 V, passives low              track_error_lsb        0.643
ff, -40 C, 1.62 V, passives high            track_error_lsb        0.260
ss, 85 C, 1.62 V                            noise_lsb              0.445
ff, -40 C, 1.62 V                           noise_lsb              0.264
ff, -40 C, 1.98 V                           noise_lsb              0.240
ff, 85 C, 1.62 V                            noise_lsb              0.399
==========================================  =====================  ========

The tracking error at ss and 85 C misses 0.5 LSB. The dummy's body effect leaves a slope of about -0.4 LSB/V in
the pedestal, which no size of the dummy removes. The case is on the open list. The noise at ss and 85 C is 1 %
under its limit.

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
