Design failures
===============

Each entry is a fault that a simulation showed while the macro was built, with its cause and the fix. Every figure
is from a schematic simulation: those of the switch from the track bench, those of the comparator from the
cmp_noise, kickback and cmp_offset benches, those of the controller from a short ngspice run of the controller
alone, and those of the benches from the whole-macro runs in the run records.

Sampling switch
---------------

Large sampling pedestal
   The held top plate was off by -3.3 LSB at ss_cold and -10.7 LSB at ff_hot, with 1.4 LSB of bow over the input
   range. The channel and overlap charge of the switch landed on the top plate, and the bottom plate of the boost
   capacitor was reset while the switch was still opening, which pulled on VIN. The boost capacitor is now cut off
   the gate first (Mlock), its bottom plate is reset about 3 ns after opening, the input device was cut to 1 um, the
   switch to 14 um, and a 10 um thick-oxide dummy with both ends on the top plate takes back most of the charge.

Closing delay too short
   The first RC gave 0.7 ns at ff_hot, because the sheet resistance of another resistor type was used. The resistor
   went to 22 um and the capacitor to 7 x 7 um, which gives 2.4 to 5.3 ns over the corners.

Switch failed to close at ss_cold
   With a 1 um gate pull-down the switch lost its boost charge and stopped up to 170 LSB short. A 10 um pull-down
   (Moff) with Mlock fixed it.

Thin oxide overstressed in the phase logic
   The middle node of the NAND fell to -0.14 V, so one device saw 2.12 V, and coupling pushed two inverter outputs
   16 to 21 mV below VSS. The NAND stack was reordered, and those two inverters are thick oxide.

Rejected dummy variants
   A dummy with its body on the top plate (in a deep n-well) removed the pedestal's slope over VIN but tracked the
   corners badly, -0.9 LSB at ff_hot against +0.3 LSB at ss_cold. A diode-clamped dummy drive failed at ss_cold.
   Both were dropped.

Pedestal too high at ss, 85 C, 1.62 V with passives low
   The held top plate at 0 V reads 0.59 LSB above the source (0.643 LSB with the 1 x 1 um array), against 0.5 LSB.
   Run without its dummy, the switch alone leaves -3.3 LSB there and -5.3 LSB at ff_hot, nearly flat over VIN,
   while the dummy gives back 3.7 and 5.0 LSB at 0 V, less at 1.2 V. The dummy's charge changes only 1.37 times
   from ss, 85 C, 1.62 V to ff_hot where the switch's changes 1.61 times, and its body effect makes it fall with
   VIN. No width of the dummy holds ss, 85 C, 1.62 V and ff_hot together. A faster opening edge (Moff 27.6 um,
   hold pull-ups 2.5 um) left the switch's own ratio at 1.6, and a fit of the dummy together with a plain MIM kick
   capacitor over the four cases leaves 0.52 LSB at best. Three attempts were run on the schematic with the 1.2 um
   array, each as ``ngspice -b run.sp`` in a copy of the sign-off's track run folder with the sizes edited in
   cells.spice, at about 30 s of CPU a corner:

   1. The dummy widened with the switch (13.8 um): 0.383 LSB at the crossing, but 0.733 LSB at ff_hot. Rebalanced
      at 14.7 um (kept): 0.588 LSB at the crossing, 0.271, 0.458 and 0.458 LSB at tt, ss_cold and ff_hot.
   2. A weaker dummy kick (Cdummy 6 x 6 um) on a wider dummy: at 18 um 0.36 LSB at the crossing and 0.85 LSB at
      ff_hot, at 24 um 1.01 and 0.58 LSB. The ratio of the dummy's charge stayed at 1.37.
   3. A longer dummy (L 1 um at 7 um, L 2 um at 3.5 um), to raise its channel share: the slope grew to -0.65 and
      -0.75 LSB/V and the ratio stayed at 1.35.

   The case stays open. A dummy whose charge follows the switch over process and supply without body effect is
   needed, which a plain NMOS with its body on VSS cannot give.

Capacitor array
---------------

DAC error over the SNDR budget
   With the MIM mismatch at 2.8 % for the 1 x 1 um unit, the worst of ten samples gave 0.41 LSB rms of DAC error
   over a 1 Vpp sine, which leaves 53.9 dB at ss_cold with the comparator at 0.36 LSB, under the 54 dB row. The
   unit went to 1.2 x 1.2 um (2.33 %), which gives 0.344 LSB and 54.5 dB, with the switch, the boost capacitor and
   the drivers 1.38 times wider and the dummy rebalanced.

Tracking at ss_cold after the wider array
   With the switch scaled with the array, the fixed 500 ohm source leaves a 1.2 V step 0.23 LSB short at ss_cold
   (0.075 LSB before). The boost capacitor had to grow with the switch, or the figure was 0.28 LSB. The row still
   holds at 0.458 LSB, because the pedestal at 0 V sets it.

Comparator
----------

Hysteresis from the SR latch
   A NOR latch loaded the two latch nodes differently depending on the state it held, which left at least 2 uV of
   hysteresis. Equal inverters now feed a NAND latch, and the hysteresis is below 1 uV.

Floating nodes in reset and power-down
   The pair drains and the tail floated in reset and power-down, and the latch supply sat at mid-rail. Pull-downs on
   the inverted gated clock now hold them, and an inverter drives the latch supply.

Noise spread from larger second-stage inputs
   Larger second-stage input devices, tried for a lower offset, made the latch fire later and widened the noise
   spread over corners (ss_cold to tt 0.74, ff_hot to tt 1.19). They are back at minimum size.

Offset sensitivity of a wide latch PMOS
   A 3/0.3 um latch PMOS gave 1.8 mV of offset for each mV of mismatch. At 1.5/0.3 um the offset is 13.6 mV one sigma
   over ten samples, with a noise spread of 0.81 and 1.13.

Noise bench at the wrong operating point
   The first .noise result was 2.7e8 LSB, because power-down started high and the operating point had the clock
   gated off. The power-down source now starts low.

Kickback bench blind to the held output
   With a constant top plate every decision repeated the one before, so coupling from the held output could not show.
   The two trip-point runs now start with the latch at 0 and enable the clock only after the tracking edge.

Latch firing after a small swing
   The first retune narrowed the noise spread by making the latch PMOS wide (8.8/0.35 um), so that the latch fired
   after a small swing of the first stage at ss_cold. The noise estimate then met 0.30 to 0.36 LSB, but the first
   stage had a gain of only about 1.1 at the decision. A 5 mV shift of one second-stage input moved the trip point
   by 4.5 mV, and one of a latch PMOS by 20.5 mV (the first cut: 0.7 and 1.4 mV). In eight of ten mismatch samples
   the offset search ran past 50 mV. The noise estimate leaves the latch out, so it read low where the real noise
   was not. The latch supply is now switched by a slow inverter from the gated clock, so that the first stage
   integrates for a delay that tracks process and temperature, and the latch PMOS is back at 3/0.3 um.

Offset from asymmetric wiring
   The first drawn comparator had -27 mV of offset at tt and +9.4 mV at ss_cold without mismatch. The clock spines
   ran the full height on one side only, so first_p saw 1.61 fF of clk_gated and first_n 0.93 fF, inp left beside a
   clock track, and one latch track ran beside clk_gated_b. The clock spines now run the full height on both sides,
   the inputs leave downward on m3 at equal distances from the axis, and VSS tracks shield the latch tracks where
   they cross the axis. The offset without mismatch is now 0.2 to 2.4 mV at the corners and crossings.

Noise window timed away from the trip point
   The noise bench timed its window with 0.1 mV over VCM. With a few mV of wiring offset the extracted comparator
   decided the other way at ss_cold, so the measure failed, and at tt it timed a fast decision (0.44 ns) and read
   0.56 LSB. The bench now finds the trip point to 2.4 uV first and times the window 0.1 mV above it.

Dummies kept by LVS
   The dummy fingers of the input pair had their gates on VSS and their source and drain on the tail, so LVS
   counted a third device. Their gates now tie to the tail too, and the shorted dummies are dropped.

First stage spent before the delayed latch
   With a delay inverter of L 1.6 um or more, or with less integration capacitance, the first stage reached the
   bottom of its swing before the latch supply turned on at the 1.62 V crossings (ss and ff at 85 C, ff at -40 C),
   and the trip-point search found no trip point within 20 mV. The delay inverter is L 0.7 um, which keeps every
   corner and crossing deciding.

Noise under its band at tt and ss_cold
   With the delayed latch and 1.2 x 1.2 um integration capacitors, the extracted noise estimate read 0.290 LSB at tt,
   0.275 at ss_cold and 0.327 at ff_hot, under the 0.30 to 0.36 LSB that the budget asks at tt and ss_cold. The
   estimate falls as the square root of the integration window, and most of that window is the regeneration of the
   latch after its supply turns on, which waits for the first stage to release the second-stage inputs. The delay and
   the capacitors alone therefore could not raise the three corners together. A delay inverter of L 0.6 um raised
   them by 0.5 to 1.6 %, and 1.0 x 1.0 um capacitors raised ss_cold by 5 % but lowered tt by 3 %. These trials were
   by-hand runs of signoff's cmp_noise deck with the device sizes edited in the extracted netlist. Three changes now
   share the rise. The tail switch has L 0.3 um, so the tail rises by 5 to 16 mV more (up to 71 mV at ff_hot) and the
   pair current falls, which adds 3 to 5 % at every corner. The latch PMOS is 4/0.3 um and fires the latch sooner,
   mostly at ss_cold. The integration capacitors are 1.1 x 1.0 um and the cross-coupled latch NMOS 0.6 um wide, which
   balance tt against ss_cold. On the drawn comparator ``signoff sim signoff/sar_adc.toml cmp_noise`` gives 0.305 LSB
   (tt), 0.302 (ss_cold) and 0.353 (ff_hot), with 0.230 to 0.286 LSB at the crossings and 22.0 mV of offset one sigma
   at tt. Note that ss_cold is only 0.002 LSB above the band.

Second stage set the trip point
   The comparator above had 22.0 mV of offset one sigma at tt, and its noise bench tripped at -39 to +51 mV over ten
   samples at ss_cold, where its input pair alone gives about 4 mV. Its noise followed the offset, from 0.17 to 0.58
   LSB at ss_cold, and one model sample missed the SNDR row at 53.6 dB. An offset budget by device of the extracted
   comparator (run records, Offset budget) put 89 % of the offset variance at tt and 91 % at ss_cold in the
   second-stage inputs MRSP and MRSN. Their trip-point slopes of 0.22 (tt) and 0.31 (ss_cold) met a threshold
   mismatch of 55 mV one sigma, because the kit scales the mismatch of a 0.42/0.15 um nfet_01v8 by a geometry factor
   of 4.15. The latch fired a fixed delay after the clock, when the first stage had amplified the input about four
   times, and that gain followed the pair's current, so the noise followed the common mode at the trip point. Three
   earlier attempts had changed the delay, the tail and the pair width, none of which touched that mechanism, and the
   row had wrongly been listed as out of reach. The second stage is now fired by the falling first-stage outputs
   through 1/0.4 um inputs (8.4 mV one sigma), so the first stage's gain at the decision is set by its swing and
   gm/I and not by its current. The budget of the drawn comparator puts 84 % of the variance in the pair at tt and
   93 % at ss_cold (run records, Offset budget).

Charge taken from the integration nodes by the pair drains
   The first drawing of the new comparator read 0.343 LSB at ss_cold and 0.146 LSB at ff, -40 C and 1.62 V. The pair
   drains were clamped to VSS in reset, and as the clock rose the cascodes charged them from first_p and first_n to a
   threshold below VDD. The integration nodes fell by 0.5 to 0.8 V at once at ss_cold, which left the first stage
   little swing, and the drop grew with the 4 fF of drain wiring. The cascode gates now sit on VDD and the drain
   clamps are gone, so the drains stay a threshold below VDD through reset. The tail is clamped in power-down only,
   and in reset it floats up until the pair stops conducting. The comparator then draws no current in reset.
   Clamping the tail in reset as well held the kicks lower but drew 94 uA at tt through the conducting pair.

Latch PMOS between quiet fast corners and offset at ff_hot
   With the drains fixed, a weak 2/0.5 um latch PMOS kept the offset near 5 mV at every corner, but the latch then
   parted only when the second-stage inputs were nearly off, whose threshold is lowest at the fast corners, so the
   first stage amplified most there and the noise at ff, -40 C and 1.62 V fell to 0.15 LSB against 0.25 at ss_cold.
   An 8/0.3 um latch PMOS, which parts the latch at about the same first-stage level over process, held that crossing
   at 0.22 LSB, but at ff_hot 0.94 of its mismatch reached the input, and six of ten samples of the noise bench
   tripped beyond 40 mV. In copies of the extracted netlist with ten samples each, 5/0.3 um gave 7.3 mV rms at
   ff_hot, of which the latch PMOS carried 61 %. The latch PMOS is 4/0.3 um, which gives 0.211 and 0.205 LSB at ff,
   -40 C and 1.62 and 1.98 V and leaves the latch PMOS 31 % of the offset variance at ff_hot.

Controller
----------

Synchroniser one clock short in the event-driven controller
   The first conversions with the controller in d_cosim sampled the sine one clock early (codes 803, 937 and 548
   where the transistor controller gave 835, 921 and 505). Verilator evaluates the kit's sequential primitives as
   plain assignments within one step, so a flip-flop could take the value that the flip-flop before it had just
   loaded on the same edge, and the two-stage synchroniser released after one. A short Verilog testbench of the gate
   netlist showed the same against Icarus (cmp_en rising at 250 ns against 333 ns). The event-driven netlist now
   maps each kit flip-flop to a clocked process with non-blocking assignments (synth/cosim_flops.v, applied by
   synth/sar_ctrl_cosim.tcl), and its codes agree with the transistor controller's.

XSPICE vectors with bus names
   The first wrapper that let the digital outputs leave the bridge without a buffer named them dout[9] to dout[0]
   inside the bridge's vector, and ngspice stopped with "Arrays of arrays not allowed". The wrapper's ports are now
   named without brackets, which the instance above connects by position.

Every output undriven after synthesis
   Yosys did not know the kit cells and so could not see their pin directions. The Liberty is now read with
   read_liberty -lib before the design.

Fifty-two inverters after flip-flop mapping
   Mapping put one inverter on pd and on clk for each flip-flop, and ABC did not merge them. An opt -purge between
   dfflibmap and abc brought the netlist to 130 cells.

Buses split into escaped ports
   splitnets -ports turned every bus into single-bit ports that the testbench could not connect. Plain splitnets
   keeps the buses.

Wrong decision with a 5 ns time step
   With a maximum step of 5 ns at the default reltol of 1e-3, ngspice switched ctln[1] one state early and 7 of 62
   checks failed. The same edge is clean at 1 ns and 0.2 ns, so the fault is in the simulator's step control. At
   reltol 1e-4 and trtol 3 a 10 ns maximum step keeps the sequence, as the step of the top plate after every decision
   of the whole-macro wake runs shows, so the whole-macro benches use 10 ns.

Benches
-------

Pedestal misread with the default step control
   The track bench read 0.55 LSB of pedestal at ff_hot instead of 0.29 LSB, because the default truncation control
   stepped over the 0.3 ns fall of the switch gate. The track bench sets trtol=1 and reltol=1e-4, which agrees
   within 0.02 LSB with a run at a 0.02 ns step.

Whole-macro run four times slower than planned
   One whole-macro conversion took 238 s of CPU for each microsecond simulated at tt, against the 40 to 55 s that the
   plan assumed. The kit cells of the controller (about 1,700 transistors) dominate the device evaluation, and the
   default sparse solver spent a third of the time factoring. The whole-macro benches now use KLU. A deck run by
   hand without the sign-off's .spiceinit also spent about 80 s expanding the kit's transistor subcircuits before
   the first time point (8.5 s for 400 transistors, 84 s for 1,600, in decks of kit inverters alone). Under the
   sign-off, whose .spiceinit sets ngbehavior=hsa, that set-up takes about 7 s, so the 80 s is no cost of the
   sign-off runs.

Decisions near the trip point wrong by up to 1 LSB
   In two whole-macro conversions at tt (0.7527 V, then 0.5971 V), the MSB decision came out 1 with the comparator
   input 0.7 LSB below the trip point that the later decisions showed, and the code was 512 instead of 511. At the
   default reltol of 1e-3 the simulator resolves the 0.6 V input nodes to only 0.6 mV, half an LSB. At reltol 1e-4
   some decisions still went the wrong way (SNDR 51.8 dB at tt, INL 2.05 LSB at ss_cold). The trip point includes
   the charge that the input pair pulls from both inputs as the tail turns on, and at the default trtol of 7 it sat
   about 1 LSB higher than at trtol 3, trtol 1 or reltol 2e-5, which agree within 0.02 LSB. The whole-macro benches
   now run at reltol 1e-4 and trtol 3 with a 10 ns maximum step and device bypass, which costs less than the old
   setting, and the sine run at tt gives 59.6 dB.

Decisions off the trip point with the event-driven controller
   With the controller in d_cosim at the step control that had served the transistor controller (reltol 1e-4,
   trtol 3, device bypass), the residues of five sine conversions at tt put decisions up to 0.96 LSB on the wrong
   side of the trip point that the other decisions showed, and gear integration at trtol 3 held five conversions but
   not sixteen (0.31 LSB). The event-driven controller changes where ngspice places its time points around the clock
   edges, where the input pair pulls its charge from both inputs. reltol 1e-4 and trtol 1 with device bypass held
   the sixteen sine conversions within 0.04 LSB but not the transfer at ss_cold (0.74 LSB), and trtol 3 with a time
   grid of 0.1 ns steps after every rising clock edge held both. After the comparator's third retuning the same
   benches held one trip point at every corner without the grid, at about a quarter less CPU, so the grid went.
   The comparisons of settings are in the run records (Step control).

Measure names that shadow nodes
   In the first transfer run the readout loop stored its measure under the name code, which is also the probe
   node, and the first code read 511 at 0.1 V while the later measures found nothing. With measure names of their
   own the codes read right in the next run.

Long run stopped by the time-out
   The sixteen-conversion sine run at tt did not finish in the default 30 minutes. Its bench now allows 90 minutes
   and the transfer bench 60.

Second code read after the end of the run
   The wake bench read its second code as VALID fell, one clock after the end of the simulated time, and the measure
   failed. The run now ends at 2.62 us.

Sign-off verdict misread
   The CI landing of the first cut failed although the sign-off ended SIGNOFF OPEN, because ``make signoff`` matched
   the last line exactly, and signoff prints the configuration's name and a summary after the verdict. The check now
   takes the verdict word followed by a space or the end of the line.

Averages not read by the power script
   The first version of the supply-power measurement found no currents in a sine run's output, because ngspice
   prints an average with its window (``from= ... to= ...``) after the value. The figure pattern now allows that
   window, and a test reads such lines.

Mismatch samples seven times smaller than planned
   The first cdac samples gave 0.41 % one sigma for a 1 x 1 um unit. The combined models that the sign-off loads
   set sw_mm_cmim to 0.47 % um, where the kit's ngspice library has 2.8 %. Every unit did draw on its own. The cdac
   bench now sets sw_mm_cmim to 2.8 % um of drawn side.

Mismatch draws moved by a parameter expression
   Written as an expression of the kit's sw_cap_mim_dw, the bench's sw_mm_cmim made ngspice draw one more random
   number, so every unit took another value and the worst DAC error of the ten samples fell from 0.34 to 0.24 LSB
   by chance. The value is now typed as a number, which keeps the draws of the kit alone.

Long figure names printed without a separator
   ngspice printed a measure named pedestal_slope_lsb_per_v as ``pedestal_slope_lsb_per_v=  -0.58``, with no space
   before the equals sign, because the name fills its 20-character field. It is now pedestal_lsb_per_v.

Decisions off the trip point with the slower comparator
   The redesigned comparator integrates for up to 6 ns at ss_cold, and at the conversion benches' reltol of 1e-4 the
   decisions of one transfer run at ss_cold disagreed about the trip point by 0.25 LSB. Copies of that run at tighter
   settings held one trip point (run records, Step control), and reltol 5e-5 did so at the lowest cost, 17 % more
   CPU time than 1e-4. The conversion benches now run at reltol 5e-5.

Trip point set by the reset before the decision
   In the redesigned comparator the tail floats in reset and rises until the pair stops conducting, so where it
   stands when the clock rises depends on how long the reset lasted, and so does the trip point. The noise bench and
   the top plate's trip run had fired the comparator soon after power-down released it (6 ns later in the noise
   bench), which no decision of a conversion does. Both now fire it after a reset as long as a conversion's half
   clock (41.7 ns). The noise bench's search steps at most 0.05 ns again, because 0.1 ns moved one ff_hot sample's
   trip point by 0.12 mV (commit 61bb4d4).

Controller codes apart at ss_cold with the slower comparator
   The power bench runs the whole macro twice, with the controller on kit-cell transistors at reltol 2e-4 and in
   d_cosim at 5e-5. With the redesigned comparator, the CI run of ae94bcd put the second of its four ss_cold codes
   at 920 on transistors and 918 in d_cosim, 2 LSB apart, where a decision on the trip point can only move a code
   by 1. Copies of that transistor run at reltol 1e-4 and 5e-5 both gave 918, and 507 against 508 in the third
   conversion, so the 2e-4 run had decided off the trip point (run records, Step control). The transistor
   controller now runs at 1e-4, the cheaper of the two.

Trip searches stopped by a decision within a microvolt
   The noise bench marked its search failed when the latch had not parted at its read time. On the redesigned
   comparator at ss_cold a trial within about 0.1 uV of the trip point was still undecided 25 ns after the clock,
   so about one drawing in ten failed the search by chance. The top plate's trip run read its decisions 6.5 ns after
   the edge, before a decision within microvolts had parted at ss_cold (about 7 ns), and an undecided trial left the
   output low. Both searches now read well after such a decision, 20 and 15 ns after the edge, count an undecided
   trial as low, which moves the trip point by less than a microvolt, and fail only on a run that stopped short or a
   search that ran to the edge of its range, where a comparator that never decides ends.

Model
-----

The figures in this section come from ``signoff sim signoff/sar_adc.toml model`` or ``transfer`` runs in working
copies, with the comparator extracted and the other leaves as schematics, except where a CI run is named.

Model codes 2 LSB below the transistors
   The first model, with VCM at VREF/2 and the offset from cmp_noise's trip search, converted the eight transfer
   levels at tt 0 to 3 LSB below the transistors. Two causes were found. VCM sits 2.7 LSB below VREF/2 at tt, because
   the divider's cut-off switch adds to its upper resistor, and the trip search with ideal 500 ohm inputs put the
   offset at -1.39 mV where the comparator on the real top plate and VCM node trips at -0.19 mV, because the kick
   of its input pair lands on two very different nodes there. The model now takes VCM and the offset from a trip
   search on the real top plate (benches/cmp_trip.sp), and the codes agree within 1 LSB.

Top-plate parasitics read 10 to 16 fF low by the small-signal bench
   With VCM and the offset right, the model's MSB step was still 0.2 % larger than in the whole macro, which moved
   the code at 1.1 V by 2 LSB. The cdac bench reads the parasitics by a 1 MHz small-signal analysis. The same MSB
   step in a transient of the array, drivers, VCM node and comparator gave 247.6 LSB without the switch and 246.5 LSB
   with it in hold, against 246.4 LSB in the whole macro: the switch in hold loads a moving top plate more than its
   small-signal capacitance says. The trip run now steps each MSB half with the switch in hold, and the model takes
   its parasitics from those two steps.

Trip search off its range with mismatch
   The first trip search on the top plate was centred on cmp_noise's trip point, 4 mV on each side, and failed in
   every mismatch sample. Each deck draws its own mismatch, so the comparator of cmp_noise and the one of the trip
   run are different samples (9 mV apart in the first). The search then covered 80 mV on each side of VCM, and in
   one sample of the CI run of 3b3611c at ss_cold the trip point lay beyond that. It now covers 150 mV.

Bias of the random bit from averaging over an ideal LSB
   The 64 entropy inputs first spanned VREF/1024. A code is 3 to 5 % narrower, because the parasitics attenuate every
   DAC step, so the inputs covered part of a code twice. The inputs now span one code width, from the model's own
   capacitances.

Trial step read as the charge of a decision
   The trip run first gave the model about -0.02 LSB of top-plate charge for each decision, the same with either
   outcome, and the model's random bit a bias of -0.02 at every corner. The trip run sets the top plate by a step
   through 10 fF 4 ns before the decision, and the switch in hold settles after that step over the next tens of
   nanoseconds. The kickback bench, with the switch in hold and no such step, finds 0.0002 LSB. The model now takes
   only the part of each input's move that differs with the outcome.

Entropy above the budget's figure
   The entropy budget (SAR ADC with masking bit: architecture, Budgets) gives 0.70 for 0.3 LSB of noise, which holds
   if only the random decision is noisy. In the model every decision sees the comparator noise, so near the edges of
   a code the LSB decision itself is random and the random bit follows it. The averaged entropy is 0.98 at tt, and
   the entropy left to someone who knows DOUT[0] is 0.65. The datasheet gives both.

Comparator noise over mismatch at ss_cold
   In the CI run of 3b3611c the model's SNDR fell to 53.5 dB in one of ten mismatch samples at ss_cold, where
   cmp_noise estimated 0.58 LSB of comparator noise against 0.30 LSB without mismatch. Over ten samples at ss_cold
   the estimate falls as the trip point rises, from 0.58 LSB at -39 mV to 0.17 LSB at +51 mV, and the integration
   window lengthens from 1.5 to 2.0 ns with it. A negative offset puts the input on the top plate's side below VCM, where the lvt pair at -40 C is near
   threshold: with the other input raised to keep the common mode at 0.6 V, the same sample gives 0.33 LSB. A longer
   latch delay, a stronger tail switch and a pair twice as wide did not narrow the spread on the schematic (run
   records). The cause lay in the comparator's second stage (Comparator, Second stage set the trip point), and the
   row is met with the redesigned comparator.

Comparator reset left out of the sampled charge
   As the switch opens, the comparator enters its reset, and its floating tail draws charge from the held top
   plate through the pair, more at a higher input. The track bench had a wire estimate in place of the comparator,
   so the model's pedestal line missed a slope of 1.8 LSB/V at ff_hot, a 0.2 % gain error. The model's track run
   now has the extracted comparator and the VCM divider on the top plate, clocked as in a conversion. The top plate's
   trip point is read against VCM's level without the comparator, which is what the model takes as VCM, and the
   drift that both inputs share over the reset is left out of the parasitics and the VCM coupling (commit ae94bcd).

Model samples that mixed two draws
   The noise of a model sample came from the noise bench and its offset from the trip run on the top plate. Each deck
   draws its own mismatch, so the two were different comparators: ss_cold sample 2 took an offset of -96.8 mV from
   one and 0.174 LSB of noise from another that tripped near +50 mV, although the noise follows the trip point. The
   trip run's own array draw also set the top-plate parasitics against the cdac run's array, which mixed two MIM
   draws by about 10 fF. A sample now takes its comparator's offset and noise from its own noise bench run, and adds
   the top plate's systematic shift, the kicks and the parasitics from runs without mismatch (run records,
   Real-number model).

Model run over its CPU budget
   The plan gives each model run, block runs included, at most 60 s of CPU. With one draw a sample, each sample run
   also runs the nominal array, the nominal comparator's search with ideal inputs, the top plate's trip run and the
   track run without mismatch, since runs share no results, and the track run now carries the extracted comparator,
   which doubles its cost. A sample run took about 75 s at ss_cold. Three cuts were tried on copies of the block
   decks. Fewer search trials at the same final step (the sample's search in 12 halvings of +-40 mV, the nominal
   searches in 7 of +-2.5 mV) saved about 5 s and were kept. A 0.2 ns step in the top plate's trip run in place of
   0.1 ns saved about 40 % of that deck at ss_cold but moved the trip point at ff_hot by 0.28 LSB, and was dropped.
   A 0.2 or 0.5 ns step in the noise bench's reset with 0.05 ns over the decision was tried next: a pulse source's
   breakpoints did not hold the step, and the trip point at ff_hot moved by 0.2 and 21 mV; a PWL source with a
   corner every 0.05 ns held it and gave the trip point of the plain deck, but took 1.8 times its CPU, because
   ngspice shortens the step after every breakpoint. KLU in place of Sparse gave the same figures in the
   comparator-only decks and the top plate's trip run, but run one after the other on a quiet machine the CPU times
   differed by less than two runs of the same deck do, so it was left out. A mismatch sample now converts 10^3
   random bits an input, which no row reads, and saves about 5 s. In the CI runs of 6c5425b and 09193d1 each model
   run took 60 to 80 s and 66 to 85 s of CPU, and the whole sign-off missed its budget by about 6 % (run records,
   CPU time). Both stay on the open list.

Sine clipped by the offset
   In one mismatch sample at ss_cold (CI run of 77da4c9) the comparator tripped 97 mV below VCM, the whole input
   range moved with it, and the model's sine about VREF/2 clipped at code 1023 (40.3 dB). The offset is untrimmed
   and does not gate, so the sine is now centred on the input of the middle code, as a test of SNDR would do, and
   the sample gives 58.9 dB (CI run of c329c50).

Build
-----

Netlist with missing symbols taken as up to date
   On a fresh clone with PDK unset, xschem stopped with status 10 but wrote build/xschem/sar_switch.spice with every
   symbol marked IS MISSING. With PDK set, make took that file as up to date, and the demo simulated the broken switch
   without an error and printed code 330 for inputs from 0.15 to 1.05 V. The Makefile now names the kit variant when
   PDK is unset, stops with a message that names PDK_ROOT and PDK when the kit folder is missing, deletes the target
   of every failed step, and fails a netlist that names a missing symbol. The demo fails when a code lies more than
   the function row's 2 LSB from the line through its end codes, or when that line's gain lies outside 1.02 to 1.06
   codes per ideal LSB.

Plot test skipped in CI
   The datasheet's plot test called importorskip, and CI installed no Matplotlib, so the test was skipped in every
   run. CI now installs Matplotlib and the test runs.

