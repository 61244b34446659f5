* SAR ADC top level

.subckt sar_adc vdd vss vref vin clk pd dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2]
+ dout[1] dout[0] rnd valid

* Sampling switch and C-DAC
xswitch vin top trk vdd vss sar_switch
xdac top botp[8] botp[7] botp[6] botp[5] botp[4] botp[3] botp[2] botp[1] botp[0]
+ botn[8] botn[7] botn[6] botn[5] botn[4] botn[3] botn[2] botn[1] botn[0] bothp bothn vss sar_cdac

* Bottom-plate drivers
xdrivers ctlp[8] ctlp[7] ctlp[6] ctlp[5] ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0]
+ ctln[8] ctln[7] ctln[6] ctln[5] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] ctlhp ctlhn
+ botp[8] botp[7] botp[6] botp[5] botp[4] botp[3] botp[2] botp[1] botp[0]
+ botn[8] botn[7] botn[6] botn[5] botn[4] botn[3] botn[2] botn[1] botn[0] bothp bothn
+ vref vdd vss sar_drivers

* Comparator and power-down path
xcomparator top vcm clk cmp_en pd cmp vdd vss sar_comparator
xpd vref vcm top pd vdd vss sar_pd

* Controller on kit cells
xctrl clk pd cmp trk cmp_en ctlp[8] ctlp[7] ctlp[6] ctlp[5] ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0]
+ ctln[8] ctln[7] ctln[6] ctln[5] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] ctlhp ctlhn
+ dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] rnd valid
+ vdd vss sar_ctrl

* Wire estimates between blocks
* Top plate from the array to the switch and comparator, about 150 um of met4
ctop_wire top vss 30f
cvcm_wire vcm vss 10f
ccmp_wire cmp vss 5f
ctrk_wire trk vss 5f
cen_wire cmp_en vss 3f
cclk_wire clk vss 20f
cpd_wire pd vss 20f
cctlp8_wire ctlp[8] vss 8f
cctlp7_wire ctlp[7] vss 8f
cctlp6_wire ctlp[6] vss 8f
cctlp5_wire ctlp[5] vss 8f
cctlp4_wire ctlp[4] vss 8f
cctlp3_wire ctlp[3] vss 8f
cctlp2_wire ctlp[2] vss 8f
cctlp1_wire ctlp[1] vss 8f
cctlp0_wire ctlp[0] vss 8f
cctln8_wire ctln[8] vss 8f
cctln7_wire ctln[7] vss 8f
cctln6_wire ctln[6] vss 8f
cctln5_wire ctln[5] vss 8f
cctln4_wire ctln[4] vss 8f
cctln3_wire ctln[3] vss 8f
cctln2_wire ctln[2] vss 8f
cctln1_wire ctln[1] vss 8f
cctln0_wire ctln[0] vss 8f
cctlhp_wire ctlhp vss 8f
cctlhn_wire ctlhn vss 8f

.ends sar_adc
