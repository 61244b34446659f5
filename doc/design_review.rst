Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. A second reading of the plan against the
specification added cases S1 to S4. Each case below held for the plan as it was, and the plan was changed before
the circuits were drawn. The figures in the failing cases are the reviewers' hand calculations, not simulations. The last column names the
row or run that covers the case. Rows named in italics are
the project's own, in the sign-off configuration beside the locked rows.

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
       points.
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
     - logic_reset (Icarus, RTL and gate level).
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
     - The CI run, with times in the run record. A whole run still takes about 65 minutes, which is open.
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
   * - F6
     - Comparator noise spread over the whole window, 0.275 LSB at ss_cold and 0.382 at ff_hot, 0.240 to 0.445 at
       the crossings, so entropy_stretch at ss_cold and the SNDR budget at ff_hot were both at risk.
     - Minor
     - A slow inverter from the gated clock switches the latch supply, so the first stage integrates for a delay
       that tracks it over process and temperature, with a moderate latch (3/0.3 um) to keep the first-stage gain.
       Extracted: 0.275 (ss_cold), 0.290 (tt), 0.327 (ff_hot) and 0.222 to 0.267 LSB at the crossings. ss_cold
       stays under the plan's 0.30, and the offset grew to 23.7 mV one sigma.
     - comparator_noise on the extracted comparator at every corner, in signoff/sar_comparator.toml and in every
       run of sar_adc.toml; the crossings in the run records (Comparator, drawn); entropy_stretch once the model
       exists.
