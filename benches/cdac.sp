* SAR ADC capacitor array, capacitance of every half

.param fprobe=1meg

* Draw the MIM mismatch at 2.8 % um of drawn side (2.33 % for the 1.2 um unit), the figure of the
* kit's ngspice library, because the combined models that the sign-off loads draw only 0.47 % um on the
* side with its 0.15 um bias. The value is 0.028 x 1.35 / 1.2 and must follow the unit of sar_cdac.
* It is typed as a number, because an expression of the kit's parameters draws one more random
* number and moves every later draw.
.param sw_mm_cmim=0.0315

* Supplies and reference
vdd vdd 0 {vdd}
vref_src vref_ext 0 {vref}
rref vref_ext vref 10
cref vref 0 100n

* Input through the source impedance, switch in hold
vin_src vin_ext 0 {vref/2}
rin vin_ext vin 500
vtrk trk_ext 0 0
rtrk trk_ext trk 100

* Comparator in reset, power-down released
vclk clk_ext 0 0
rclk clk_ext clk 100
ven en_ext 0 0
ren en_ext cmp_en 100
vpd pd_ext 0 0
rpd pd_ext pd 100

* Top plate probe, bottom plates at the reset pattern
* The probe's current gives the whole top-plate capacitance, and each bottom-plate
* source's current gives the capacitance of its own half.
vtop top 0 dc {vref/2} ac 1
vbotp8 botp8 0 {vref}
vbotp7 botp7 0 {vref}
vbotp6 botp6 0 {vref}
vbotp5 botp5 0 {vref}
vbotp4 botp4 0 {vref}
vbotp3 botp3 0 {vref}
vbotp2 botp2 0 {vref}
vbotp1 botp1 0 {vref}
vbotp0 botp0 0 {vref}
vbotn8 botn8 0 0
vbotn7 botn7 0 0
vbotn6 botn6 0 0
vbotn5 botn5 0 0
vbotn4 botn4 0 0
vbotn3 botn3 0 0
vbotn2 botn2 0 0
vbotn1 botn1 0 0
vbotn0 botn0 0 0
vbothp bothp 0 {vref}
vbothn bothn 0 0

* Array with everything else that sits on the top plate
xdac top botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn 0 sar_cdac
xswitch vin top trk vdd 0 sar_switch
xcomparator top vcm clk cmp_en pd cmp vdd 0 sar_comparator
xpd vref vcm top pd vdd 0 sar_pd
ccmp_wire cmp 0 5f

* Top-plate route to the switch and comparator, wire estimate of the top level
ctop_wire top 0 30f

.csparam fprobe={fprobe}
.csparam vref={vref}
.control
let scale = 1e15/(2*pi*fprobe)

* Read VCM, which the divider's switch pulls below VREF/2
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
destroy all

* Measure every half with the top plate at VCM
ac lin 1 $&fprobe $&fprobe
let c_p8_ff = imag(i(vbotp8))*scale
let c_p7_ff = imag(i(vbotp7))*scale
let c_p6_ff = imag(i(vbotp6))*scale
let c_p5_ff = imag(i(vbotp5))*scale
let c_p4_ff = imag(i(vbotp4))*scale
let c_p3_ff = imag(i(vbotp3))*scale
let c_p2_ff = imag(i(vbotp2))*scale
let c_p1_ff = imag(i(vbotp1))*scale
let c_p0_ff = imag(i(vbotp0))*scale
let c_n8_ff = imag(i(vbotn8))*scale
let c_n7_ff = imag(i(vbotn7))*scale
let c_n6_ff = imag(i(vbotn6))*scale
let c_n5_ff = imag(i(vbotn5))*scale
let c_n4_ff = imag(i(vbotn4))*scale
let c_n3_ff = imag(i(vbotn3))*scale
let c_n2_ff = imag(i(vbotn2))*scale
let c_n1_ff = imag(i(vbotn1))*scale
let c_n0_ff = imag(i(vbotn0))*scale
let c_hp_ff = imag(i(vbothp))*scale
let c_hn_ff = imag(i(vbothn))*scale
let top_total_ff = -imag(i(vtop))*scale
echo "c_p8_ff = $&c_p8_ff"
echo "c_p7_ff = $&c_p7_ff"
echo "c_p6_ff = $&c_p6_ff"
echo "c_p5_ff = $&c_p5_ff"
echo "c_p4_ff = $&c_p4_ff"
echo "c_p3_ff = $&c_p3_ff"
echo "c_p2_ff = $&c_p2_ff"
echo "c_p1_ff = $&c_p1_ff"
echo "c_p0_ff = $&c_p0_ff"
echo "c_n8_ff = $&c_n8_ff"
echo "c_n7_ff = $&c_n7_ff"
echo "c_n6_ff = $&c_n6_ff"
echo "c_n5_ff = $&c_n5_ff"
echo "c_n4_ff = $&c_n4_ff"
echo "c_n3_ff = $&c_n3_ff"
echo "c_n2_ff = $&c_n2_ff"
echo "c_n1_ff = $&c_n1_ff"
echo "c_n0_ff = $&c_n0_ff"
echo "c_hp_ff = $&c_hp_ff"
echo "c_hn_ff = $&c_hn_ff"
echo "top_total_ff = $&top_total_ff"

* Repeat the whole top plate near both ends of the input range
* The switch junctions and the comparator's gate make the parasitics depend on the level.
alter vtop dc=0.1
ac lin 1 $&fprobe $&fprobe
let top_low_ff = -imag(i(vtop))*scale
echo "top_low_ff = $&top_low_ff"
alter vtop dc=1.1
ac lin 1 $&fprobe $&fprobe
let top_high_ff = -imag(i(vtop))*scale
echo "top_high_ff = $&top_high_ff"

* List the dummy's units and two units of the MSB half
* Their names hold brackets, which ngspice vectors cannot reach, so the
* measurement script reads these listings from the log.
show c.xdac.xcd[0].c1 : capacitance
show c.xdac.xcd[1].c1 : capacitance
show c.xdac.xcp8[0].c1 : capacitance
show c.xdac.xcp8[1].c1 : capacitance
.endc
.end
