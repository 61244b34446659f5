* Comparator on the top plate with its VCM divider, clocked as in a conversion

* Clock of every tracking state
* The comparator fires half a clock into each tracking phase and enters its reset as the switch opens, so the
* charge that its floating tail draws from the held top plate lands in the sample.
vclk clk_ext 0 pwl(0 0 {141.65n} 0 {142.65n} {vdd} {183.3n} {vdd} {184.3n} 0
+ {step1+41.65n} 0 {step1+42.65n} {vdd} {step1+83.3n} {vdd} {step1+84.3n} 0
+ {step2+41.65n} 0 {step2+42.65n} {vdd} {step2+83.3n} {vdd} {step2+84.3n} 0
+ {step3+41.65n} 0 {step3+42.65n} {vdd} {step3+83.3n} {vdd} {step3+84.3n} 0
+ {step4+41.65n} 0 {step4+42.65n} {vdd} {step4+83.3n} {vdd} {step4+84.3n} 0
+ {step5+41.65n} 0 {step5+42.65n} {vdd} {step5+83.3n} {vdd} {step5+84.3n} 0
+ {step6+41.65n} 0 {step6+42.65n} {vdd} {step6+83.3n} {vdd} {step6+84.3n} 0)
rclk clk_ext clk 100
ven en 0 {vdd}
vpd pd 0 0

* Divider, comparator and the top level's wire estimates
xpd vref vcm top pd vdd 0 sar_pd
xcomparator top vcm clk en pd cmp vdd 0 sar_comparator
ctop_wire top 0 30f
cvcm_wire vcm 0 10f
ccmp_wire cmp 0 5f
