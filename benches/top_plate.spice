* Comparator on the top plate and the VCM node

* Supplies, reference and controls
vdd vdd 0 {vdd}
vref_source vref_ext 0 {vref}
rref vref_ext vref 10
cref vref 0 100n
vclk clk_source 0 pulse(0 {vdd} {clock_delay} 1n 1n 40.67n 83.33n)
rclk clk_source clk 100
ven en_source 0 pwl(0 {vdd*(1 - late_enable)} 60n {vdd*(1 - late_enable)} 61n {vdd})
ren en_source en 100
vpd pd_source 0 0
rpd pd_source pd 100

* Driver controls held at the reset pattern
* The MSB halves have sources of their own, which a bench can alter into a step.
vctl_high ctl_high_source 0 {vdd}
rctl_high ctl_high_source ctl_high 100
vctl_low ctl_low_source 0 0
rctl_low ctl_low_source ctl_low 100
vctl_p8 ctl_p8_source 0 pulse({vdd} {vdd} 1 1n 1n 1 2)
rctl_p8 ctl_p8_source ctl_p8 100
vctl_n8 ctl_n8_source 0 pulse(0 0 1 1n 1n 1 2)
rctl_n8 ctl_n8_source ctl_n8 100

* Bottom-plate drivers and C-DAC
xdrivers ctl_p8 ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high
+ ctl_n8 ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_high ctl_low
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn
+ vref vdd 0 sar_drivers
xdac top botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn 0 sar_cdac

* Sampling switch in hold, its input at the level that the top plate starts from
vin_source vin_ext 0 {top_start}
rin vin_ext vin 500
vtrk trk 0 0
xswitch vin top trk vdd 0 sar_switch

* VCM divider, decoupling and clamps
xpd vref vcm top pd vdd 0 sar_pd

* Device under test and its load
xdut top vcm clk en pd out vdd 0 sar_comparator
xload1 out load1 vdd 0 load_inverter
xload2 out load2 vdd 0 load_inverter
xload3 out load3 vdd 0 load_inverter

* Wire estimates of the top level
ctop_wire top 0 30f
cvcm_wire vcm 0 10f
cout_wire out 0 5f

* Kit inverter_1 as the logic input load
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.ic v(top)={top_start} v(xdut.hold)=0 v(xdut.hold_b)={vdd}
