* SAR ADC tracking, sampling pedestal and hold droop

.param lsb={vref/1024}

* Tighten truncation control, because the pedestal is a few fC moved within 0.3 ns
* and the default tolerances misplace it by up to 1 LSB
.options trtol=1 reltol=1e-4

* Supplies and reference
vdd vdd 0 {vdd}
vref_src vref_ext 0 {vref}
rref vref_ext vref 10
cref vref 0 100n

* Input steps at each rising trk edge: 0, 1.2, 0, 0.67, 0.81, 0.1, 1.1 V
* The first two samples are held for droop_hold and the others for frame. The model bench shortens
* both to save time, which leaves its droop figures meaningless.
.param droop_hold=1100e-9 frame=300e-9
.param step1=400e-9 step2={step1+droop_hold} step3={step2+droop_hold}
.param step4={step3+frame} step5={step4+frame} step6={step5+frame} stop={step6+frame}
vin_src vin_ext 0 pwl(0 0 {step1} 0 {step1+1n} 1.2 {step2} 1.2 {step2+1n} 0
+ {step3} 0 {step3+1n} 0.67 {step4} 0.67 {step4+1n} 0.81 {step5} 0.81 {step5+1n} 0.1
+ {step6} 0.1 {step6+1n} 1.1)
rin vin_ext vin 500

* One clock of tracking in every frame, 1 ns edges
vtrk trk_ext 0 pwl(0 0 100n 0 101n {vdd} 183.3n {vdd} 184.3n 0
+ {step1} 0 {step1+1n} {vdd} {step1+83.3n} {vdd} {step1+84.3n} 0
+ {step2} 0 {step2+1n} {vdd} {step2+83.3n} {vdd} {step2+84.3n} 0
+ {step3} 0 {step3+1n} {vdd} {step3+83.3n} {vdd} {step3+84.3n} 0
+ {step4} 0 {step4+1n} {vdd} {step4+83.3n} {vdd} {step4+84.3n} 0
+ {step5} 0 {step5+1n} {vdd} {step5+83.3n} {vdd} {step5+84.3n} 0
+ {step6} 0 {step6+1n} {vdd} {step6+83.3n} {vdd} {step6+84.3n} 0)
rtrk trk_ext trk 100

* Control bits held at the reset pattern
vhigh ctl_high 0 {vdd}
vlow ctl_low 0 0
rctlp8 ctl_high ctlp8 100
rctlp7 ctl_high ctlp7 100
rctlp6 ctl_high ctlp6 100
rctlp5 ctl_high ctlp5 100
rctlp4 ctl_high ctlp4 100
rctlp3 ctl_high ctlp3 100
rctlp2 ctl_high ctlp2 100
rctlp1 ctl_high ctlp1 100
rctlp0 ctl_high ctlp0 100
rctln8 ctl_low ctln8 100
rctln7 ctl_low ctln7 100
rctln6 ctl_low ctln6 100
rctln5 ctl_low ctln5 100
rctln4 ctl_low ctln4 100
rctln3 ctl_low ctln3 100
rctln2 ctl_low ctln2 100
rctln1 ctl_low ctln1 100
rctln0 ctl_low ctln0 100
rctlhp ctl_high ctlhp 100
rctlhn ctl_low ctlhn 100

* Switch, array and drivers
xswitch vin top trk vdd 0 sar_switch
xdac top botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn 0 sar_cdac
xdrivers ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0 ctlhp ctlhn
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn vref vdd 0 sar_drivers

* Comparator input and its route on the top plate
.include track_load.spice

.tran 0.5n {stop}
.save v(bothn) v(bothp) v(botn0) v(botn1) v(botn2) v(botn3) v(botn4) v(botn5) v(botn6) v(botn7) v(botn8) v(botp0) v(botp1) v(botp2) v(botp3) v(botp4) v(botp5) v(botp6) v(botp7) v(botp8) v(top) v(trk) v(vdd) v(vin_ext) v(xswitch.hold) v(xswitch.late) v(xswitch.nand_mid) v(xswitch.ramp) v(xswitch.switch_gate) v(xswitch.trk_inverted)

* Held top plate 10 ns after each falling trk edge, against the source
.meas tran held1 find v(top) at={step1+93.8n}
.meas tran error1 param='abs(held1-1.2)/lsb'
.meas tran held2 find v(top) at={step2+93.8n}
.meas tran error2 param='abs(held2-0)/lsb'
.meas tran held3 find v(top) at={step3+93.8n}
.meas tran error3 param='abs(held3-0.67)/lsb'
.meas tran held4 find v(top) at={step4+93.8n}
.meas tran error4 param='abs(held4-0.81)/lsb'
.meas tran held5 find v(top) at={step5+93.8n}
.meas tran error5 param='abs(held5-0.1)/lsb'
.meas tran held6 find v(top) at={step6+93.8n}
.meas tran error6 param='abs(held6-1.1)/lsb'
.meas tran track_error_lsb param='max(max(max(max(max(error1,error2),error3),error4),error5),error6)'

* Top plate 1 ns before each falling trk edge, against the source
.meas tran tracked1 find v(top) at={step1+82.8n}
.meas tran early1 param='abs(tracked1-1.2)/lsb'
.meas tran tracked2 find v(top) at={step2+82.8n}
.meas tran early2 param='abs(tracked2-0)/lsb'
.meas tran tracked3 find v(top) at={step3+82.8n}
.meas tran early3 param='abs(tracked3-0.67)/lsb'
.meas tran tracked4 find v(top) at={step4+82.8n}
.meas tran early4 param='abs(tracked4-0.81)/lsb'
.meas tran tracked5 find v(top) at={step5+82.8n}
.meas tran early5 param='abs(tracked5-0.1)/lsb'
.meas tran tracked6 find v(top) at={step6+82.8n}
.meas tran early6 param='abs(tracked6-1.1)/lsb'
.meas tran tracked_error_lsb param='max(max(max(max(max(early1,early2),early3),early4),early5),early6)'

* Straight-line part of the pedestal
* The held error is fitted with a line over VIN, because its slope is a gain error of the
* conversion. The worst residual from that line is the settling error.
.param vin1=1.2 vin2=0 vin3=0.67 vin4=0.81 vin5=0.1 vin6=1.1
.param vin_mean={(vin1+vin2+vin3+vin4+vin5+vin6)/6}
.param vin_spread={(vin1-vin_mean)*(vin1-vin_mean)+(vin2-vin_mean)*(vin2-vin_mean)+(vin3-vin_mean)*(vin3-vin_mean)
+ +(vin4-vin_mean)*(vin4-vin_mean)+(vin5-vin_mean)*(vin5-vin_mean)+(vin6-vin_mean)*(vin6-vin_mean)}
.meas tran signed1 param='(held1-vin1)/lsb'
.meas tran signed2 param='(held2-vin2)/lsb'
.meas tran signed3 param='(held3-vin3)/lsb'
.meas tran signed4 param='(held4-vin4)/lsb'
.meas tran signed5 param='(held5-vin5)/lsb'
.meas tran signed6 param='(held6-vin6)/lsb'
.meas tran pedestal_lsb_per_v param='((vin1-vin_mean)*signed1+(vin2-vin_mean)*signed2+(vin3-vin_mean)*signed3
+ +(vin4-vin_mean)*signed4+(vin5-vin_mean)*signed5+(vin6-vin_mean)*signed6)/vin_spread'
.meas tran pedestal_offset_lsb param='(signed1+signed2+signed3+signed4+signed5+signed6)/6-pedestal_lsb_per_v*vin_mean'
.meas tran residual1 param='abs(signed1-pedestal_offset_lsb-pedestal_lsb_per_v*vin1)'
.meas tran residual2 param='abs(signed2-pedestal_offset_lsb-pedestal_lsb_per_v*vin2)'
.meas tran residual3 param='abs(signed3-pedestal_offset_lsb-pedestal_lsb_per_v*vin3)'
.meas tran residual4 param='abs(signed4-pedestal_offset_lsb-pedestal_lsb_per_v*vin4)'
.meas tran residual5 param='abs(signed5-pedestal_offset_lsb-pedestal_lsb_per_v*vin5)'
.meas tran residual6 param='abs(signed6-pedestal_offset_lsb-pedestal_lsb_per_v*vin6)'
.meas tran settling_error_lsb param='max(max(max(max(max(residual1,residual2),residual3),residual4),residual5),residual6)'

* Droop over 0.92 us of hold after the samples at 1.2 V and 0 V
.meas tran after1 find v(top) at={step2-86.2n}
.meas tran droop1 param='abs(after1-held1)/lsb'
.meas tran after2 find v(top) at={step3-86.2n}
.meas tran droop2 param='abs(after2-held2)/lsb'
.meas tran droop_lsb param='max(droop1,droop2)'

* Closing and opening delays of the switch gate in the frame at 0 V
.meas tran trk_rise when v(trk)={vdd/2} rise=1 from={step2-1n}
.meas tran gate_rise when v(xswitch.switch_gate)={vdd/2} rise=1 from={step2-1n}
.meas tran trk_fall when v(trk)={vdd/2} fall=1 from={step2+10n}
.meas tran gate_fall when v(xswitch.switch_gate)={vdd/2} fall=1 from={step2+10n}
.meas tran close_delay_ns param='(gate_rise-trk_rise)*1e9'
.meas tran open_delay_ns param='(gate_fall-trk_fall)*1e9'

* Largest voltage across two terminals of a thin-oxide device in the switch, step 0.1 to 1.1 V
.meas tran thin0 max par('abs(v(xswitch.hold)-v(xswitch.late))') from={step6-5n} to={stop}
.meas tran thin1 max par('abs(v(xswitch.hold)-v(xswitch.nand_mid))') from={step6-5n} to={stop}
.meas tran thin2 max par('abs(v(xswitch.hold)-v(trk))') from={step6-5n} to={stop}
.meas tran thin3 max par('abs(v(xswitch.hold)-v(vdd))') from={step6-5n} to={stop}
.meas tran thin4 max par('abs(v(xswitch.hold))') from={step6-5n} to={stop}
.meas tran thin5 max par('abs(v(xswitch.late)-v(xswitch.nand_mid))') from={step6-5n} to={stop}
.meas tran thin6 max par('abs(v(xswitch.late)-v(xswitch.ramp))') from={step6-5n} to={stop}
.meas tran thin7 max par('abs(v(xswitch.late)-v(vdd))') from={step6-5n} to={stop}
.meas tran thin8 max par('abs(v(xswitch.late))') from={step6-5n} to={stop}
.meas tran thin9 max par('abs(v(xswitch.nand_mid)-v(trk))') from={step6-5n} to={stop}
.meas tran thin10 max par('abs(v(xswitch.nand_mid))') from={step6-5n} to={stop}
.meas tran thin11 max par('abs(v(xswitch.ramp)-v(vdd))') from={step6-5n} to={stop}
.meas tran thin12 max par('abs(v(xswitch.ramp))') from={step6-5n} to={stop}
.meas tran thin13 max par('abs(v(trk)-v(xswitch.trk_inverted))') from={step6-5n} to={stop}
.meas tran thin14 max par('abs(v(trk)-v(vdd))') from={step6-5n} to={stop}
.meas tran thin15 max par('abs(v(trk))') from={step6-5n} to={stop}
.meas tran thin16 max par('abs(v(xswitch.trk_inverted)-v(vdd))') from={step6-5n} to={stop}
.meas tran thin17 max par('abs(v(xswitch.trk_inverted))') from={step6-5n} to={stop}
.meas tran max_thin_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(thin0,thin1),thin2),thin3),thin4),thin5),thin6),thin7),thin8),thin9),thin10),thin11),thin12),thin13),thin14),thin15),thin16),thin17)'

* Largest voltage across two terminals of a thin-oxide driver device over every step
* Each output device has its gate at 0 or VDD and its source at VSS or VREF, so the extremes of
* the bottom plate, which the top plate kicks through the array, set the worst pair.
.meas tran high_botp8 max v(botp8) from={step1-5n} to={stop}
.meas tran low_botp8 min v(botp8) from={step1-5n} to={stop}
.meas tran span_botp8 param='max(high_botp8,vdd-low_botp8)'
.meas tran high_botp7 max v(botp7) from={step1-5n} to={stop}
.meas tran low_botp7 min v(botp7) from={step1-5n} to={stop}
.meas tran span_botp7 param='max(high_botp7,vdd-low_botp7)'
.meas tran high_botp6 max v(botp6) from={step1-5n} to={stop}
.meas tran low_botp6 min v(botp6) from={step1-5n} to={stop}
.meas tran span_botp6 param='max(high_botp6,vdd-low_botp6)'
.meas tran high_botp5 max v(botp5) from={step1-5n} to={stop}
.meas tran low_botp5 min v(botp5) from={step1-5n} to={stop}
.meas tran span_botp5 param='max(high_botp5,vdd-low_botp5)'
.meas tran high_botp4 max v(botp4) from={step1-5n} to={stop}
.meas tran low_botp4 min v(botp4) from={step1-5n} to={stop}
.meas tran span_botp4 param='max(high_botp4,vdd-low_botp4)'
.meas tran high_botp3 max v(botp3) from={step1-5n} to={stop}
.meas tran low_botp3 min v(botp3) from={step1-5n} to={stop}
.meas tran span_botp3 param='max(high_botp3,vdd-low_botp3)'
.meas tran high_botp2 max v(botp2) from={step1-5n} to={stop}
.meas tran low_botp2 min v(botp2) from={step1-5n} to={stop}
.meas tran span_botp2 param='max(high_botp2,vdd-low_botp2)'
.meas tran high_botp1 max v(botp1) from={step1-5n} to={stop}
.meas tran low_botp1 min v(botp1) from={step1-5n} to={stop}
.meas tran span_botp1 param='max(high_botp1,vdd-low_botp1)'
.meas tran high_botp0 max v(botp0) from={step1-5n} to={stop}
.meas tran low_botp0 min v(botp0) from={step1-5n} to={stop}
.meas tran span_botp0 param='max(high_botp0,vdd-low_botp0)'
.meas tran high_botn8 max v(botn8) from={step1-5n} to={stop}
.meas tran low_botn8 min v(botn8) from={step1-5n} to={stop}
.meas tran span_botn8 param='max(high_botn8,vdd-low_botn8)'
.meas tran high_botn7 max v(botn7) from={step1-5n} to={stop}
.meas tran low_botn7 min v(botn7) from={step1-5n} to={stop}
.meas tran span_botn7 param='max(high_botn7,vdd-low_botn7)'
.meas tran high_botn6 max v(botn6) from={step1-5n} to={stop}
.meas tran low_botn6 min v(botn6) from={step1-5n} to={stop}
.meas tran span_botn6 param='max(high_botn6,vdd-low_botn6)'
.meas tran high_botn5 max v(botn5) from={step1-5n} to={stop}
.meas tran low_botn5 min v(botn5) from={step1-5n} to={stop}
.meas tran span_botn5 param='max(high_botn5,vdd-low_botn5)'
.meas tran high_botn4 max v(botn4) from={step1-5n} to={stop}
.meas tran low_botn4 min v(botn4) from={step1-5n} to={stop}
.meas tran span_botn4 param='max(high_botn4,vdd-low_botn4)'
.meas tran high_botn3 max v(botn3) from={step1-5n} to={stop}
.meas tran low_botn3 min v(botn3) from={step1-5n} to={stop}
.meas tran span_botn3 param='max(high_botn3,vdd-low_botn3)'
.meas tran high_botn2 max v(botn2) from={step1-5n} to={stop}
.meas tran low_botn2 min v(botn2) from={step1-5n} to={stop}
.meas tran span_botn2 param='max(high_botn2,vdd-low_botn2)'
.meas tran high_botn1 max v(botn1) from={step1-5n} to={stop}
.meas tran low_botn1 min v(botn1) from={step1-5n} to={stop}
.meas tran span_botn1 param='max(high_botn1,vdd-low_botn1)'
.meas tran high_botn0 max v(botn0) from={step1-5n} to={stop}
.meas tran low_botn0 min v(botn0) from={step1-5n} to={stop}
.meas tran span_botn0 param='max(high_botn0,vdd-low_botn0)'
.meas tran high_bothp max v(bothp) from={step1-5n} to={stop}
.meas tran low_bothp min v(bothp) from={step1-5n} to={stop}
.meas tran span_bothp param='max(high_bothp,vdd-low_bothp)'
.meas tran high_bothn max v(bothn) from={step1-5n} to={stop}
.meas tran low_bothn min v(bothn) from={step1-5n} to={stop}
.meas tran span_bothn param='max(high_bothn,vdd-low_bothn)'
.meas tran driver_max_thin_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(span_botp8,span_botp7),span_botp6),span_botp5),span_botp4),span_botp3),span_botp2),span_botp1),span_botp0),span_botn8),span_botn7),span_botn6),span_botn5),span_botn4),span_botn3),span_botn2),span_botn1),span_botn0),span_bothp),span_bothn)'

.end
