Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. A second reading of the plan against the
specification added cases S1 to S4. Each case below held for the plan as it was, and the plan was changed before
the circuits were drawn. The figures in the failing cases are the reviewers' hand calculations, not simulations. The last column names the
row or run that covers the case. Rows named in italics are
the project's own, in the sign-off configuration beside the locked rows. Cases F1 to F8 come from the review of the first
cut, and their failing cases are simulations of it. Cases G1 to G6 come from the review after the model (of
dd4d73c), and H1 to H4 from the reading of the revised plan that followed it; their failing cases are simulations of
dd4d73c or hand calculations from them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transmission-gate switch is below threshold for VIN of about 0.7 to 1.0 V at ss_cold (VDD 1.62 V,
       -40 C), so the top plate stops about 100 LSB short after a step.
     - Serious
     - Bootstrapped switch, with R_on of the switch and drivers budgeted together (see S4).
     - *tracking* at every corner (steps 0 to 1.2 V, 1.2 to 0 V, 0.67 to 0.81 V with 500 ohm and the real array);
       function at every corner, whose level order gives steps up to 1 V.
   * - R2
     - PD released 1 ns before a rising edge gave the MSB decision 167 ns after release, with VCM 3.3 LSB low. No
       locked level was near a transition.
     - Serious
     - One wait clock after the synchroniser, so the MSB decision comes at least 250 ns after release. VCM tau at
       most 30 ns at ss_cold. VCM and top plate clamped to VSS in power-down. Levels within 3 LSB of transitions.
     - wake_first_code at 8 levels and every corner, PD released 1 ns before an edge; *wake_vcm* at the same
       points; logic_bench checks the 250 ns and the first code at six release phases.
   * - R3
     - Drivers returned to the reset pattern after the switch had closed, leaving up to 8 LSB at VIN 1.1 V. PD in
       mid-frame could push the top plate to -0.6 V or +1.8 V.
     - Serious
     - Drivers return at the falling edge of state 11 with the switch open, and the switch closes a few ns later.
       PD resets the drivers at once and clamps the top plate only after a delay of about 7 ns.
     - function and model_agreement at 0.1 and 1.1 V; *pd_abort_low* and *pd_abort_high*, PD raised in state 5 at
       every corner.
   * - R4
     - The output register had no reset, so DOUT and RND were unknown after reset.
     - Serious
     - PD resets every flip-flop, DOUT, RND and VALID included.
     - logic_reset (Icarus, RTL and gate level); logic_bench raises PD in every state and checks the reset
       pattern and DOUT, RND and VALID at 0.
   * - R5
     - The comparator's SR latch had no state in power-down and could sit at mid-rail, drawing 60 to 100 uA.
     - Serious
     - PD resets the SR latch.
     - pd_current at ff_hot.
   * - R6
     - The CI time did not close with wake at 24 runs and faults rerunning rows.
     - Serious
     - CPU time measured on one whole-macro conversion, each bench's time recorded, wake runs stop after the
       second code, faults aimed at short rows.
     - The CI run, with each bench's CPU time in the run records. With the model, the flow and every fault it takes
       19 minutes on 8 cores and 97 minutes of CPU, inside 30 and 150, and each model run 38 to 52 s.
   * - M1
     - Driver and switch resistances missed their own time constants.
     - Minor
     - Budgets recomputed with parasitics (see S4).
     - *tracking*, function.
   * - M2
     - Comparator noise set by gm/I spreads 1.6 times from ss_cold to ff_hot.
     - Minor
     - Noise set mainly by the integration capacitance, aimed at 0.34 LSB at tt.
     - comparator_noise, sndr, entropy_stretch.
   * - M3
     - A PMOS input pair cannot work at ss_cold.
     - Minor
     - nfet_01v8_lvt input pair with L of about 0.5 um.
     - comparator_noise and kickback at ss_cold.
   * - M4
     - A decision-dependent kick moves the random residue off centre and costs entropy.
     - Minor
     - Decision-dependent shift budgeted to 0.1 LSB on both comparator inputs together.
     - kickback (residues for each outcome), entropy.
   * - S1
     - The bootstrapped gate reaches VIN + VDD = 3.08 V at ff_hot while the top plate still holds a sample of
       0.1 V, so a thin-oxide switch sees about 3 V from gate to drain after every large step.
     - Serious
     - Thick-oxide devices (nfet_g5v0d10v5) for the sampling transistor and every device on the boosted nodes.
     - *oxide_stress* in the track bench (largest voltage across any thin-oxide device during a 0.1 to 1.1 V step
       at every corner).
   * - S2
     - Top-plate parasitics attenuate every DAC step, so the converter covers less than 0 to VREF, and the rows
       at 0.1 to 1.1 V could not see it.
     - Serious
     - Top-plate parasitics budgeted and estimated. The transfer bench prints gain and both clipping voltages, and
       the usable range is stated in the datasheet.
     - *input_range_low* and *input_range_high* at every corner.
   * - S3
     - With the comparator idle before the MSB decision, VCM carries a residual kick at every later decision but
       not at the MSB one, which moves the MSB trip point by up to 0.85 LSB.
     - Serious
     - The comparator fires on every clock while converting, the tracking state included, so each decision
       follows one comparison.
     - *vcm_msb_shift* in the kickback bench at every corner, and *wake_vcm*. The tracking-state comparison now
       resets on the sampling instant, and whether its decision-dependent reset kick moves the MSB decision is
       open with the rows function (ss_cold) and function_tt.
   * - S4
     - The tracking budget left out the bottom-plate drivers, which add their parallel resistance in series with
       the array. Tau reached about 15 ns, and a 1 V step was still 5 LSB short.
     - Serious
     - Source, switch and driver resistance budgeted together at 10.2 ns or less (R_on at most 0.6 kohm, MSB-half
       driver at most 1.0 kohm).
     - *tracking* with the real drivers at every corner.
   * - F1
     - One sign-off run cost 289 minutes of CPU (65 minutes on 8 cores), 80 % of it in the controller's 1,700
       transistors, against a CI limit of two hours on as few as two cores.
     - Serious
     - The conversion benches run the controller's gate netlist in d_cosim (Verilator), with kit buffers on
       transistors at every analog input and the product's load on the comparator output. The power and pd_current
       benches keep the controller on transistors, at reltol 2e-4 since the step control was measured again.
     - The sign-off run, with each bench's CPU time in the run records (97 minutes of CPU, 19 on 8 cores).
   * - F2
     - In the sine run one random-decision residue lay 0.30 to 0.44 LSB outside the window of one trip point, and
       with the event-driven controller at loose step control the decisions wandered by up to 1.75 LSB.
     - Serious
     - Every decision's residue is read and checked against the code, and the trip-point spread is printed. Step
       control chosen by that spread: reltol 1e-4 and trtol 3, and 5e-5 with the redesigned comparator, which
       integrates for longer at ss_cold; the time grid over each comparator firing that the comparator before its
       third retuning needed was measured again on the retuned one and dropped.
     - *trip_spread* (transfer, every corner) and *trip_spread_sine* (sine_tt at tt); the step-control tables in the
       run records.
   * - F3
     - Icarus's d_cosim shim prints an error line when ngspice cuts a step back, and the sign-off voids such a run.
     - Serious
     - Verilator's shim, with the port order read from the headers that vlnggen writes. Verilator's evaluation of the
       kit's sequential primitives raced (the synchroniser released one clock early), so the event-driven netlist
       maps each kit flip-flop to a clocked process.
     - Every conversion bench at every corner; *controller_codes*.
   * - F4
     - DAC mismatch was budgeted at a third of the 2.8 % that the kit's ngspice library gives a 1 x 1 um unit. Ten
       draws of the split array gave 0.10 to 0.33 LSB rms of DAC error, and the worst draw left the SNDR row with
       0.3 dB.
     - Serious
     - A cdac bench with ten mismatch samples, each unit its own draw at 2.8 % um of drawn side. Its worst sample
       (0.41 LSB) left 53.9 dB, so the unit is now 1.2 x 1.2 um, with the switch and drivers widened 1.38 times.
       The worst sample is 0.344 LSB, which leaves about 54.5 dB at every corner with the comparator at 0.36 LSB.
     - *dac_missing_code* at every corner and *dac_missing_code_mismatch* over ten samples at tt, on
       ``signoff sim signoff/sar_adc.toml cdac``; sndr, whose model reads the bench's capacitor values, over ten
       samples at every corner. With the comparator of c329c50 it missed in one sample at ss_cold (53.6 dB), from
       comparator noise and not from the array (G1); with the redesigned one every sample meets it, the worst at
       55.1 dB (ff_hot sample 6, the draw with the most DAC error; run records, SNDR with mismatch).
   * - F5
     - The event-driven controller has one delay at every corner, and a 1 ns output delay in place of 0.1 ns moved a
       code at 0.1 V by 1 LSB.
     - Serious
     - Short bridge and d_cosim delays (10 ps, 0.2 ns, 0.1 ns edges), kit buffers on transistors at every analog
       input, and a bench that converts the same four sine samples with both controllers at every corner.
     - *controller_codes* on the power bench at every corner.
   * - F6
     - Comparator noise spread over the whole window, 0.275 LSB at ss_cold and 0.382 at ff_hot, 0.240 to 0.445 at
       the crossings, so entropy_stretch at ss_cold and the SNDR budget at ff_hot were both at risk.
     - Minor
     - A slow inverter from the gated clock switches the latch supply, so the first stage integrates for a delay
       that tracks it over process and temperature. A tail switch of L 0.3 um, a 4/0.3 um latch PMOS and 1.1 x 1.0
       um integration capacitors then lift tt and ss_cold into the band. Extracted: 0.302 (ss_cold), 0.305 (tt),
       0.353 (ff_hot) and 0.230 to 0.286 LSB at the crossings, with 22.0 mV of offset one sigma at tt. ss_cold is
       0.002 LSB above the band's floor of 0.30. That comparator was replaced after G1; the redesigned one gives
       0.258 to 0.299 LSB at the corners and 0.213 to 0.326 at the crossings.
     - comparator_noise on the extracted comparator at every corner, in signoff/sar_comparator.toml and in every
       run of sar_adc.toml; the crossings in the run records (Comparator); entropy_stretch (0.951 to 0.978);
       *comparator_noise_mismatch* in every model sample.
   * - F8
     - The tracking figure mixes settling with the sampling pedestal. At ss, 85 C, 1.62 V with passives low it read
       0.643 LSB, most of it a straight-line slope of the pedestal over VIN, which is a gain error.
     - Minor
     - The track bench prints the slope and offset of a line fitted to the held error, the worst residual from it,
       and the top plate against the source before the switch opens. The row is unchanged. The crossing reads 0.588
       LSB with the 1.2 um array after three recorded attempts and stays open.
     - *tracking*, with the fit figures of the track bench at every corner; the crossings in the run records.
   * - F7
     - The run records put the set-up of every whole-macro run at 80 s. That figure came from a deck run by hand
       without the sign-off's .spiceinit, and under the sign-off it is about 7 s.
     - Minor
     - The design failures and the run records were corrected.
     - The run records.
   * - G1
     - The stages after the input pair set the comparator's trip point. In ten mismatch samples at ss_cold the
       first-stage outputs stood -685 to +262 mV apart when the latch parted, the offset was 22.0 mV one sigma at tt
       where the pair gives about 4 mV, and the noise followed the trip point from 0.17 to 0.58 LSB.
     - Serious
     - An offset budget by device came first (the second-stage inputs carried 89 % of the variance at tt). The
       second stage is now fired by the falling first-stage outputs through 1/0.4 um inputs, so the first stage's
       gain at the decision is set by its swing, and the pair carries 84 % of the variance at tt and 93 % at
       ss_cold. Offset 3.1 to 4.0 mV one sigma at the three corners, noise 0.255 to 0.308 LSB over ten samples of
       each.
     - *comparator_noise_mismatch* (the model's ten samples at every corner); sndr; the offset budget and the
       sample tables in the run records (Comparator, Offset budget).
   * - G2
     - A model sample paired one comparator's noise with another's offset, because cmp_noise and cmp_trip each drew
       their own mismatch, and cmp_trip's array draw set the parasitics against cdac's.
     - Serious
     - A sample's offset and noise come from its own cmp_noise run, its search included. The top plate's systematic
       shift, the kicks, the VCM coupling, the parasitics and the track figures come from runs without mismatch in
       the same model run, and the array from the sample's cdac run, which holds none of the comparator's devices.
     - The model bench prints offset_mv, offset_ideal_inputs_mv, offset_shift_mv and noise_lsb of every sample;
       tests/test_model_blocks.py checks which deck runs with which header; *comparator_offset_model* and
       *comparator_offset_model_samples* print them.
   * - G3
     - The untrimmed offset moved the input range: with -97 mV the highest input below code 1023 fell to about
       1.08 V, under the datasheet's 1.1 V, and no row saw it.
     - Serious
     - The offset of G1, and rows for the model's inputs of the 0 to 1 and 1022 to 1023 transitions with its noise
       off, in every sample at every corner.
     - *input_range_mismatch_low* and *input_range_mismatch_high* (0.1 and 1.1 V).
   * - G4
     - The SNDR row was listed as out of reach after three attempts that changed the latch delay, the tail and the
       pair width, none of which set the trip point.
     - Serious
     - The mechanism of G1 was mended and the row is met. The design failures say why the attempts missed.
     - sndr in every sample at every corner; the open list no longer holds it.
   * - G5
     - A failed xschem run on a fresh clone with PDK unset left a netlist with every symbol missing, which make then
       took as up to date; the demo simulated it and printed code 330 for every input.
     - Serious
     - The Makefile names the kit variant when PDK is unset, stops with a message when the kit is missing, deletes
       the target of a failed step and fails a netlist with a missing symbol. The demo fails on a code off the
       line through its end codes or on a gain outside 1.02 to 1.06.
     - tests/test_build.py, and the demo checks in tests/test_adc_measure.py.
   * - G6
     - The datasheet plot test was skipped in CI, because Matplotlib was not installed.
     - Minor
     - CI installs Matplotlib.
     - tests/test_datasheet_plots.py runs in every CI run.
   * - H1
     - The noise window of 0.30 to 0.36 LSB did not give the SNDR row 1 dB of margin with the worst DAC draw
       (0.344 LSB), and noise that follows the square root of temperature moves by 1.24 from ss_cold to ff_hot.
     - Serious
     - Design window 0.22 to 0.33 LSB in every sample at every corner, with ff_hot against ss_cold checked at the
       corners and crossings before drawing. Extracted: 0.258 (ss_cold) to 0.299 LSB (ff_hot), ratio 1.16, and
       0.213 to 0.326 LSB at the crossings. The worst model sample gives 55.1 dB (ff_hot), 1.1 dB over the row.
     - *comparator_noise_mismatch*, sndr, and the crossings in the run records (Comparator).
   * - H2
     - The noise target caps the first stage's gain at the decision at about 4, and .noise across the first-stage
       outputs leaves the second stage's own noise out.
     - Serious
     - The second stage's offset at the first-stage outputs is held by 1/0.4 um inputs and a 4/0.3 um latch PMOS,
       which together carry 15 % of the offset variance at tt. Their noise, estimated from their averaged gm and
       offset slopes, adds 0.8 to 2.1 % in quadrature.
     - The offset budget and the second-stage estimate in the run records (Offset budget).
   * - H3
     - Neither offered topology held the spread by itself: a second stage fired by the first stage's outputs had
       given a ratio of 1.6 with large second-stage devices, and an lvt NMOS pair has little overdrive at ss_cold.
     - Serious
     - The lvt NMOS pair is kept at short L, the second stage is fired by the first stage's outputs with small
       inputs, and the latch PMOS is sized so that the latch parts at about the same first-stage level over process.
       The ratio was checked on the schematic before drawing and on the extracted layout.
     - The noise table at the corners and crossings in the run records (Comparator).
   * - H4
     - A one-deck noise run on the real top plate holds the switch in hold, whose fully-on thick-oxide devices get
       negative thermal noise from the kit, so .noise reads low or NaN.
     - Serious
     - No .noise runs in a deck with the switch. The sample's noise and offset come from the noise bench, and the top
       plate's shift is measured apart without mismatch.
     - The block decks of the model bench (run records, Real-number model).
   * - I1
     - Documents of 096e40e left out that the power rows' controller cells carry no junction or wiring
       capacitance, and that PD must be high while VDD comes up.
     - Minor
     - The datasheet and README state both.
     - Datasheet (Operation, Ports, Results), README.
