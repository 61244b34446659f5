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
PD         in         VDD             Power-down and reset, asynchronous, active high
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
commit c329c50. The Source column says what was simulated: *transistors* is the whole macro with every analog
block on transistors and the controller as its gate netlist in ngspice's d_cosim (the power rows run the
controller's kit cells on transistors); *extracted* is the comparator's drawn layout, extracted with capacitance,
which every bench uses in place of its schematic; *schematic* is a block's schematic with estimated wire loads;
*model* is the real-number model, set by block runs at the same corner and mismatch sample; *logic* is the
controller's RTL and gate netlist in Icarus, and *flow* its routed layout in OpenROAD. The comparator is the
extracted one in every transistor and model figure.

======================================================  ==============  ==========  ==========  ==========  ===========
Figure                                                  Limit           tt          ss_cold     ff_hot      Source
======================================================  ==============  ==========  ==========  ==========  ===========
First code after wake against the second, worst of 8    2 LSB           0           0           0           transistors
End-point INL at the 8 levels                           2 LSB           0.29        0.98        0.60        transistors
Codes per ideal LSB                                                     1.039       1.030       1.050       transistors
SNDR, 16 conversions of a 1 Vpp sine, no noise          54 dB           64.8                                transistors
Total supply power at 1 MS/s                            150 uW          51.2        45.3        67.8        transistors
Power-down current, clock stopped                       10 uA                                   0.78        transistors
Comparator noise, estimate from .noise                  0.2 to 0.45     0.305       0.302       0.353       extracted
                                                        LSB
Signal-dependent kickback on the top plate              0.25 LSB        0.0006      0.0004      0.0013      extracted
Comparator offset, one sigma of 10 samples              reported        22.0 mV                             extracted
Tracking error after one track phase                    0.5 LSB         0.27        0.46        0.46        schematic
Hold droop over 0.92 us                                 0.1 LSB                                 0.009       schematic
Smallest DNL, worst of 10 mismatch samples              above -1 LSB    -0.60                               schematic
Model against transistors, 8 levels                     1 LSB           1           1           1           model
Averaged entropy of RND, 64 inputs                      0.5 (0.7        0.979       0.976       0.992       model
                                                        stretch)
Entropy of RND given DOUT[0]                                            0.651       0.647       0.722       model
Bias of RND, averaged over one code                     +-0.05          -0.0006     -0.0005     +0.0023     model
SNDR, 1 Vpp sine, without mismatch                                      57.4        57.5        56.6        model
SNDR, 1 Vpp sine, worst of 10 mismatch samples          54 dB           55.3        53.6        54.6        model
Controller bench, failed checks                         0               0                                   logic
Unknown outputs after reset                             0               0                                   logic
Routing and antenna violations                          0               0                                   flow
Worst setup slack, slow and fast, 5 % derate            0 ns            17.68 ns                            flow
Worst hold slack, slow and fast, 5 % derate             0 ns            0.156 ns                            flow
======================================================  ==============  ==========  ==========  ==========  ===========

The power at ss_cold and ff_hot is printed by the same bench, and the row holds it at tt. The transfer's model
codes differ from the transistors' by 1 LSB at one or two levels of each corner (0.1 V at tt, 1.1 V and 0.4481 V
at ss_cold, 0.7527 V at ff_hot), and agree at the other levels.

The SNDR with mismatch misses 54 dB in one of the thirty samples (ss_cold, 53.6 dB), which is an open item. In that
sample the comparator's offset puts its top-plate input below VCM, where the input pair is near threshold at
-40 C, and the comparator noise doubles (see Limitations).

Input range and offset
----------------------

The top-plate parasitics (about 285 fF against the array's 7.5 pF at tt) attenuate every DAC step by 3 to 5 %, so a
code is narrower than VREF/1024 and the usable input range is narrower than 0 to VREF. From the end-point line of
the 8-level codes without mismatch:

=======  ==================  ===============
Corner   Input range         Code at 0.5971 V
=======  ==================  ===============
tt       0.020 to 1.173 V    512
ss_cold  0.012 to 1.176 V    514
ff_hot   0.026 to 1.168 V    511
=======  ==================  ===============

The comparator is not trimmed. Its offset on the real top plate moves the whole range: the trip search of the
model's block runs found -97 to +36 mV over the thirty mismatch samples, and the comparator alone gives 22.0 mV one
sigma at tt. Budget your input range with that in mind. VCM sits about 3 mV below VREF/2, where the divider's
cut-off switch puts it.

Random bit
----------

The model converts 64 DC inputs spread over one code width, starting at VREF/2, 10^4 times each, with every noise
on. The Shannon entropy of RND is taken at each input and averaged. Min-entropy, bias and lag-1 correlation are
averaged in the same way, and P(RND = DOUT[0]) is pooled over every bit.

============================================  =========  =========  =========
Figure (model, without mismatch)              tt         ss_cold    ff_hot
============================================  =========  =========  =========
Shannon entropy, averaged                     0.979      0.976      0.992
Shannon entropy, worst input                  0.950      0.944      0.980
Min-entropy, averaged                         0.798      0.786      0.871
Bias, averaged                                -0.0006    -0.0005    +0.0023
Bias, worst input                             +0.132     +0.138     +0.083
Lag-1 correlation, averaged                   +0.002     +0.001     +0.001
Lag-1 correlation, worst input                -0.028     +0.027     +0.021
P(RND = DOUT[0])                              0.537      0.225      0.374
Entropy given DOUT[0], averaged               0.651      0.647      0.722
Comparator noise that the model uses (LSB)    0.305      0.302      0.353
============================================  =========  =========  =========

Over the ten mismatch samples at each corner the averaged entropy stays at 0.92 or more at tt, 0.83 or more at
ss_cold and 0.97 or more at ff_hot, and the bias within 0.025.

The averaged entropy is close to 1 because the comparator noise acts on every decision. Near the edges of a code
the LSB decision is itself random, and RND follows it. Given DOUT[0], the entropy left is 0.65 to 0.72.
P(RND = DOUT[0]) depends on where the 64 inputs sit against the code edges. With the span started at 0.3, 0.45,
0.6, 0.75 and 0.9 V it was 0.78, 0.32, 0.54, 0.58 and 0.34 at tt, while the averaged entropy (0.979) and the entropy
given DOUT[0] (0.648 to 0.654) stayed put (model runs by hand with the block figures of the sign-off run at tt).
Treat it as a warning that RND and DOUT[0] are correlated at a fixed input, not as a constant. Use RND as a
masking bit and not as a certified random number generator, because no statistical test suite was run on it.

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
tt        nominal   0.289         0.020  0.317       0.000     0.000     57.3    57.4     +0.0000     -0.0006
tt        sample 4  0.289         0.020  0.363       0.255     0.000     55.4    55.3     -0.0090     -0.0250
ss_cold   nominal   0.289         0.016  0.311       0.000     0.001     57.3    57.5     +0.0000     -0.0005
ss_cold   sample 4  0.289         0.016  0.601       0.240     0.000     52.8    53.6     -0.0084     +0.0017
ff_hot    nominal   0.289         0.026  0.370       0.000     0.000     56.6    56.6     +0.0000     +0.0023
ff_hot    sample 6  0.289         0.026  0.337       0.365     0.000     54.8    54.6     -0.0102     -0.0156
========  ========  ============  =====  ==========  ========  ========  ======  =======  ==========  ==========

SNDR is in dB and the other terms in rms LSB of the codes. The budget lies within 0.2 dB of the model wherever the
comparator noise is near its nominal figure, and 0.8 dB under it in the sample with 0.60 LSB of comparator noise.
The charge that the LSB decision leaves on the top plate adds under 0.0001 to the bias at every corner. The model's
bias in a mismatch sample also holds the mismatch of the LSB half, which the budget leaves out.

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

The four plots were drawn by ``scripts/datasheet_plots.py`` (``make plots``) from the sign-off run of c329c50, and
the layout by ``klayout -zz -r scripts/layout_png.py``.

Limitations
-----------

* One mismatch sample of ten at ss_cold gives an SNDR of 53.6 dB. Its comparator noise estimate is 0.58 LSB,
  because the offset of that sample puts the top-plate input below VCM, where the lvt pair at -40 C is near
  threshold. Over ten samples at ss_cold the noise estimate spans 0.17 to 0.58 LSB. Three changes to the
  comparator did not narrow that spread. The other 29 samples give 54.6 dB or more.
* At ss, 85 C and 1.62 V with passives low, a crossing outside the sign-off's corners, the tracking error after one
  track phase is 0.588 LSB, against 0.5. The charge dummy of the switch gives back too much charge at low input there.
* ngspice has no periodic noise analysis, so the comparator noise is an estimate from .noise
  at the integration bias, weighted by the integration window, and the model's noise is Gaussian with that figure.
  The transistor benches carry no noise.
* The model leaves out the noise of the VCM divider (about 0.07 LSB by hand calculation, not simulated) and the
  settling of the DAC steps. Its trip point is that of the first decision after a long idle, which lay within 0.1 LSB of the trip
  point of the whole macro's decisions at every corner.
* Supply rejection is that of a single-ended array. A fully differential DAC is later work.
