SAR ADC with masking bit
========================

This macro is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 microcontrollers. With every code it also
gives you one random bit (RND) that you can use to mask data. After the LSB decision a half-LSB capacitor moves the
residue so that it lies evenly about the comparator's trip point, and one more comparison resolves on the
comparator's own noise. The binary search has already put the comparator's offset into that trip point, so the
random bit needs no offset calibration. The comparator noise is held near 0.3 LSB on purpose.

The input is sampled single-ended on the top plate of a split binary capacitor array of 2048 MIM units by a
bootstrapped switch. Twenty inverters drive the bottom plates from VREF, a double-tail latch comparator with cascode
kickback switches compares the top plate with VCM (about VREF/2), and a synthesised controller on sky130_fd_sc_hd cells
runs the search. A power-down input cuts the VCM divider, clamps VCM and the top plate to VSS and resets every
register.

Operation
---------

A conversion takes twelve clocks. The input is tracked for one clock and sampled at the falling edge of CLK. The
comparator then fires on ten rising edges for the ten code bits, from the MSB down, and after each decision one
half of the next step moves the top plate toward the trip point. The LSB decision also switches one half of the
half-LSB pair. The twelfth comparison is the random one. Its decision becomes RND, DOUT and RND load together, and
VALID is high for one clock. Conversions run back to back, one every 1 us at 12 MHz.

The macro has no power-on reset, and PD is the controller's only reset. Hold PD high while VDD comes up.
Without that reset, the first codes that VALID flags after power-up can be wrong.

RND is the sign of the residue, which lies within half an LSB of the trip point, plus the comparator's noise. At
a fixed input it is therefore random, and its probability of being 1 follows the input's place within its code.
Averaged over one code it is unbiased. Note that the LSB decision sees the same noise, so near the edges of a code
RND is tied to DOUT[0]. If an attacker can know DOUT, count on the entropy left given DOUT[0] in the results below,
not on the Shannon entropy of RND alone.

Ports
-----

=========  =========  ==============  ================================================================
Pin        Direction  Level           Function
=========  =========  ==============  ================================================================
VDD        supply     1.62 to 1.98 V  Analog and logic supply
VSS        supply     0 V             Ground
VREF       supply     1.2 V           DAC reference from an outside buffer (10 ohm, 100 nF in the benches)
VIN        analog in  see below       Input, sampled on the top plate (500 ohm source in the benches)
CLK        in         VDD             12 MHz clock, twelve clocks a conversion
PD         in         VDD             Power-down and reset, asynchronous, active high. Hold PD high
                                      while VDD comes up. Without that reset, the first codes that
                                      VALID flags after power-up can be wrong.
DOUT[9:0]  out        VDD             Code of the last conversion, straight binary, 0 after PD
RND        out        VDD             Random bit of the last conversion, 0 after PD
VALID      out        VDD             High for one clock when DOUT and RND change
=========  =========  ==============  ================================================================

Timing
------

=====================================================  ===============================================
Quantity                                               Value
=====================================================  ===============================================
Clock                                                  12 MHz (83.3 ns), twelve clocks a conversion
Sampling instant                                       falling edge of CLK after one clock of tracking
Code and RND valid                                     with VALID, one clock, eleven clocks after sampling
First MSB decision after PD falls                      at least 250 ns (two synchroniser clocks and one wait clock)
PD                                                     asynchronous at any point of a frame; the frame is dropped
=====================================================  ===============================================

Operating conditions
--------------------

The macro is specified from 1.62 to 1.98 V of VDD and from -40 to 85 C, with VREF at 1.2 V. The sign-off runs three
corners:

=======  =======  ======  ======  ==================================
Corner   Process  VDD     Temp.   Resistors and capacitors
=======  =======  ======  ======  ==================================
tt       tt       1.8 V   27 C    typical
ss_cold  ss       1.62 V  -40 C   high
ff_hot   ff       1.98 V  85 C    low
=======  =======  ======  ======  ==================================

Results
-------

Every figure below comes from the sign-off run recorded in the run records (Sign-off run), on a clean clone of
commit 09193d1. The Source column says what was simulated: *transistors* is the whole macro with every analog
block on transistors and the controller as its gate netlist in ngspice's d_cosim (the power rows run the
controller's cells on transistors from the kit's cell netlists); *extracted* is the comparator's drawn layout,
extracted with capacitance, which every bench uses in place of its schematic; *schematic* is a block's schematic
with estimated wire loads; *model* is the real-number model, set by block runs at the same corner and mismatch
sample; *logic* is the controller's RTL and gate netlist in Icarus, and *flow* its routed layout in OpenROAD. The
comparator is the extracted one in every transistor and model figure.

======================================================  ==============  ==========  ==========  ==========  ===========
Figure                                                  Limit           tt          ss_cold     ff_hot      Source
======================================================  ==============  ==========  ==========  ==========  ===========
First code after wake against the second, worst of 8    2 LSB           1           1           1           transistors
End-point INL at the 8 levels                           2 LSB           0.29        1.05        0.90        transistors
Codes per ideal LSB                                                     1.039       1.030       1.049       transistors
SNDR, 16 conversions of a 1 Vpp sine, no noise          54 dB           61.9                                transistors
Total supply power at 1 MS/s                            150 uW          54.3        50.3        70.5        transistors
Power-down current, clock stopped                       10 uA                                   0.80        transistors
Comparator noise, estimate from .noise                  0.2 to 0.45     0.271       0.258       0.299       extracted
                                                        LSB
Comparator noise, 10 mismatch samples                   0.2 to 0.45     0.269 to    0.255 to    0.293 to    model
                                                        LSB             0.276       0.262       0.308
Signal-dependent kickback on the top plate              0.25 LSB        0.003       0.012       0.022       extracted
Comparator offset, one sigma of 10 samples              reported        3.25 mV     3.12 mV     4.03 mV     extracted
Tracking error after one track phase                    0.5 LSB         0.27        0.46        0.46        schematic
Hold droop over 0.92 us                                 0.1 LSB                                 0.009       schematic
Smallest DNL, worst of 10 mismatch samples              above -1 LSB    -0.60                               schematic
Model against transistors, 8 levels                     1 LSB           1           1           1           model
Input of the 0 to 1 transition, 10 mismatch samples     at most 0.1 V   0.013 to    0.010 to    0.015 to    model
                                                                        0.023       0.020       0.027
Input of the 1022 to 1023 transition, 10 samples        at least 1.1 V  1.167 to    1.174 to    1.156 to    model
                                                                        1.178       1.184       1.169
Averaged entropy of RND, 64 inputs                      0.5 (0.7        0.961       0.951       0.978       model
                                                        stretch)
Entropy of RND given DOUT[0]                                            0.603       0.588       0.645       model
Bias of RND, averaged over one code                     +-0.05          +0.0004     -0.0027     -0.0008     model
SNDR, 1 Vpp sine, without mismatch                                      57.8        57.7        57.7        model
SNDR, 1 Vpp sine, worst of 10 mismatch samples          54 dB           55.6        55.9        55.1        model
Controller bench, failed checks                         0               0                                   logic
Unknown outputs after reset                             0               0                                   logic
Routing and antenna violations                          0               0                                   flow
Worst setup slack, slow and fast, 5 % derate            0 ns            17.68 ns                            flow
Worst hold slack, slow and fast, 5 % derate             0 ns            0.156 ns                            flow
======================================================  ==============  ==========  ==========  ==========  ===========

The power at ss_cold and ff_hot is printed by the same bench, and the row holds it at tt. The kit's cell netlists
that the power bench runs for the controller carry no junction or wiring capacitance, so the power rows understate
the controller's share of the supply power. The comparator offset at tt comes from the offset bench (row
comparator_offset), and at ss_cold and ff_hot from the model's mismatch samples (row comparator_offset_model: the
noise bench's own trip search plus the top plate's shift; 3.25 mV at tt). The transfer's model codes differ from the
transistors' by 1 LSB at two or three levels of each corner, and agree at the others.

Every row is met in every sample at every corner. The worst SNDR of the thirty mismatch samples is 55.1 dB (ff_hot),
1.1 dB over the limit; the error budget below splits it.

Input range and offset
----------------------

The top-plate parasitics (about 270 fF against the array's 7.5 pF at tt) attenuate every DAC step by 3 to 5 %, so a
code is narrower than VREF/1024 and the usable input range is narrower than 0 to VREF. From the end-point line of
the 8-level codes without mismatch, and from the model's inputs of the first and last transitions in ten mismatch
samples at each corner:

=======  ==================  ================  ==========================  ==========================
Corner   Input range         Code at 0.5971 V  0 to 1, ten samples (V)     1022 to 1023, ten samples
=======  ==================  ================  ==========================  ==========================
tt       0.019 to 1.172 V    513               0.013 to 0.023              1.167 to 1.178 V
ss_cold  0.015 to 1.179 V    513               0.010 to 0.020              1.174 to 1.184 V
ff_hot   0.023 to 1.166 V    514               0.015 to 0.027              1.156 to 1.169 V
=======  ==================  ================  ==========================  ==========================

The comparator is not trimmed, and its offset on the real top plate moves the whole range with it. Over the thirty
model samples it runs from -8.6 to +6.5 mV (3.1 to 4.0 mV one sigma), and the range stays within 0.1 to 1.1 V in
every sample with at least 56 mV to spare. VCM sits about 3 mV below VREF/2, where the divider's cut-off switch puts
it.

Random bit
----------

The model converts 64 DC inputs spread over one code width, starting at VREF/2, 10^4 times each, with every noise
on. The Shannon entropy of RND is taken at each input and averaged. Min-entropy, bias and lag-1 correlation are
averaged in the same way, and P(RND = DOUT[0]) is pooled over every bit.

============================================  =========  =========  =========
Figure (model, without mismatch)              tt         ss_cold    ff_hot
============================================  =========  =========  =========
Shannon entropy, averaged                     0.961      0.951      0.978
Shannon entropy, worst input                  0.917      0.898      0.952
Min-entropy, averaged                         0.732      0.705      0.793
Bias, averaged                                +0.0004    -0.0027    -0.0008
Bias, worst input                             -0.168     +0.186     +0.128
Lag-1 correlation, averaged                   +0.000     -0.001     +0.003
Lag-1 correlation, worst input                +0.021     -0.027     +0.035
P(RND = DOUT[0])                              0.395      0.782      0.728
Entropy given DOUT[0], averaged               0.603      0.588      0.645
Comparator noise that the model uses (LSB)    0.270      0.258      0.298
============================================  =========  =========  =========

The comparator noise is now 0.26 to 0.30 LSB, lower than the first design's 0.30 to 0.35, so the averaged entropy is
0.95 to 0.98 and the entropy given DOUT[0] 0.59 to 0.65. Over the ten mismatch samples at each corner (10^3 bits an
input in a sample) the averaged entropy is 0.715 to 0.971 at tt, 0.919 to 0.955 at ss_cold and 0.973 to 0.984 at ff_hot, and the bias stays within 0.03 in every sample but one. That sample, tt sample 7, gives 0.715 with a bias of -0.167, and RND agrees with DOUT[0] in 97 % of its bits (see Limitations).

The averaged entropy is close to 1 because the comparator noise acts on every decision. Near the edges of a code
the LSB decision is itself random, and RND follows it. P(RND = DOUT[0]) depends on where the 64 inputs sit against
the code edges, and so on the corner's gain and offset. Treat it as a warning that RND and DOUT[0] are correlated at
a fixed input, not as a constant. Use RND as a masking bit and not as a certified random number generator, because
no statistical test suite was run on it.

Error budget
------------

``model/error_budget.py`` splits the model's SNDR among its causes from the same block figures that the model reads,
in rms LSB of the codes, at each corner without mismatch and for the sample with the lowest model SNDR, and adds
them in power. The last two columns give the bias of RND that the half-LSB pair's mismatch alone gives, by moving
the residue's centre, and the model's own bias.

========  ========  ============  =====  ==========  ========  ========  ======  =======  ==========  ==========
Corner    Run       Quantisation  kT/C   Comparator  DAC       Kickback  Budget  Model    Bias from   Model
                                                     mismatch            SNDR    SNDR     the pair    bias
========  ========  ============  =====  ==========  ========  ========  ======  =======  ==========  ==========
tt        nominal   0.289         0.020  0.280       0.000     0.000     57.8    57.8     +0.0000     +0.0004
tt        sample 6  0.289         0.020  0.283       0.343     0.000     55.4    55.6     -0.0095     -0.0011
ss_cold   nominal   0.289         0.016  0.265       0.000     0.004     58.0    57.7     +0.0000     -0.0027
ss_cold   sample 6  0.289         0.016  0.267       0.322     0.004     55.7    55.9     -0.0088     -0.0031
ff_hot    nominal   0.289         0.026  0.312       0.000     0.000     57.4    57.7     +0.0000     -0.0008
ff_hot    sample 6  0.289         0.026  0.321       0.365     0.000     54.9    55.1     -0.0102     -0.0094
========  ========  ============  =====  ==========  ========  ========  ======  =======  ==========  ==========

SNDR is in dB and the other terms in rms LSB of the codes, from the sign-off run of 09193d1. The budget lies within
0.3 dB of the model at every corner and in the worst sample of each, which is sample 6 everywhere, the array draw
with the most DAC error. The charge that the LSB decision leaves on the top plate adds under 0.0001 to the bias at
every corner. The model's bias in a mismatch sample also holds the mismatch of the LSB half, which the budget leaves
out, and comes from 10^3 bits an input.

Plots
-----

.. figure:: transfer_inl.png

   The eight-level transfer and its end-point INL at each corner, transistors and model.

.. figure:: sndr_spectrum.png

   Spectrum of the model's 1 Vpp sine at tt without mismatch.

.. figure:: entropy_inputs.png

   Entropy of RND and P(RND = 1) at each of the 64 inputs, model, every corner.

.. figure:: comparator_noise.png

   Comparator noise at each corner, extracted, estimated from .noise.

.. figure:: sar_comparator.png

   The comparator's layout, with its clock gate and SR latch.

The four plots were drawn by ``scripts/datasheet_plots.py`` (``make plots``) from the sign-off run of 09193d1, and
the layout by ``klayout -zz -r scripts/layout_png.py`` from the layout of the same sources.

Limitations
-----------

* In one mismatch sample at tt the random bit at the 64 inputs from VREF/2 has an averaged entropy of 0.72 and a
  bias of -0.17, and agrees with DOUT[0] 97 % of the time (CI run of 6c5425b, 10^4 bits an input). The entropy and
  bias rows judge the run without mismatch, so no row reads this, and its cause was not analysed; the residue's
  centring by the half-LSB pair in a code whose width the array's mismatch has changed is the first suspect.
  Check RND with mismatch at the codes you use before you rely on it.
* At ss, 85 C and 1.62 V with passives low, a crossing outside the sign-off's corners, the tracking error after one
  track phase is 0.588 LSB, against 0.5. The charge dummy of the switch gives back too much charge at low input there.
* ngspice has no periodic noise analysis, so the comparator noise is an estimate from .noise at the integration
  bias, weighted by the integration window, and the model's noise is Gaussian with that figure. The second stage's
  own noise is not in it; estimated from its devices' averaged gm and offset slopes, it adds 0.8 to 2.1 % in
  quadrature (run records, Offset budget). The transistor benches carry no noise.
* The model leaves out the noise of the VCM divider (about 0.07 LSB by hand calculation, not simulated) and the
  settling of the DAC steps. Its trip point is that of a decision after a reset as long as a conversion's, on the
  real top plate without mismatch plus the sample's own offset with ideal inputs.
* Supply rejection is that of a single-ended array. A fully differential DAC is later work.
