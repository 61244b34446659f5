v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} 0 -700 0 0 0.5 0.5 {}
T {Thick-oxide devices on every node that the boost capacitor lifts above VDD.
The closing edge waits for the RC delay, the opening edge does not.
The dummy takes back the channel charge of the sampling device a few ns after it opens.} 0 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=trk}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
T {Closing delay, thin oxide} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mdelayp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=trk_inverted}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=trk}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {minimum inverter, light load on
trk} 60 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mdelayn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=trk_inverted}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=trk}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {minimum inverter} 60 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=Rdelay L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l9 lab=trk_inverted}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l10 lab=ramp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l11 lab=vss}
T {about 20 kohm; with Cdelay it sets
the closing delay, 3.2 ns at tt
and 2.4 to 5.3 ns over corners} 660 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=Cdelay model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l12 lab=ramp}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l13 lab=vss}
T {about 0.11 pF} 660 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=Mlatep W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l14 lab=late}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l16 lab=ramp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l17 lab=vdd}
T {holds late at VDD while hold rises
through the NAND} 1260 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mlaten W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l18 lab=late}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l20 lab=ramp}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l21 lab=vss}
T {drives the thick gates of Mdriven
and Mdrivep} 1260 -175 0 0 0.2 0.2 {}
T {Phase logic} 1800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=Mholdpa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l24 lab=trk}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l25 lab=vdd}
T {opening edge, one gate delay} 1860 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=Mholdpb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l28 lab=late}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l29 lab=vdd}
T {NAND pull-up} 2460 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=Mholdna W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l30 lab=hold}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l31 lab=nand_mid}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l32 lab=late}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l33 lab=vss}
T {NAND pull-down; late on top, so
that the middle node never falls
below VSS} 1860 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mholdnb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l34 lab=nand_mid}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l36 lab=trk}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l37 lab=vss}
T {NAND pull-down} 1860 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -300 0 0 {name=Mtrackp W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l38 lab=track}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l40 lab=hold}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l41 lab=vdd}
T {thick oxide, because the gate of
Mstart couples the boost nodes
onto this output} 3060 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -150 0 0 {name=Mtrackn W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l42 lab=track}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l44 lab=hold}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l45 lab=vss}
T {thick oxide, as Mtrackp} 3060 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -300 0 0 {name=Mdrivep W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l46 lab=dummy_drive}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l48 lab=late}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l49 lab=vdd}
T {thick oxide, because Cdummy
couples the input onto this output} 3660 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -150 0 0 {name=Mdriven W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -180 0 0 {name=l50 lab=dummy_drive}
C {devices/lab_pin.sym} 3620 -120 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l52 lab=late}
C {devices/lab_pin.sym} 3620 -150 0 0 {name=l53 lab=vss}
T {thick oxide, as Mdrivep} 3660 -175 0 0 0.2 0.2 {}
T {Bootstrap, thick oxide} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cboost model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l54 lab=boost_top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l55 lab=boost_bottom}
T {about 1.1 pF, ten times the gate
node, so VGS stays near 0.94 VDD} 60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=Mcharge W=5.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'5.5*0.29'" as="'5.5*0.29'" pd="'2*(5.5+0.29)'" ps="'2*(5.5+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l56 lab=boost_top}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=switch_gate}
C {devices/lab_pin.sym} 620 300 0 0 {name=l59 lab=boost_top}
T {recharges Cboost to VDD within one
hold phase} 660 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=Mbase W=5.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'5.5*0.29'" as="'5.5*0.29'" pd="'2*(5.5+0.29)'" ps="'2*(5.5+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l60 lab=boost_bottom}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l62 lab=dummy_drive}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l63 lab=vss}
T {grounds the bottom plate late, so
that it never pulls VIN while the
switch opens} 1260 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=Moff W=13.8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'13.8*0.29'" as="'13.8*0.29'" pd="'2*(13.8+0.29)'" ps="'2*(13.8+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l64 lab=switch_gate}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l66 lab=hold}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l67 lab=vss}
T {opening edge, gate at VDD/2 within
0.4 to 0.8 ns of trk} 1860 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 300 0 0 {name=Mlift W=11 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'11*0.29'" as="'11*0.29'" pd="'2*(11+0.29)'" ps="'2*(11+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l68 lab=switch_gate}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l69 lab=boost_top}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l70 lab=lift_gate}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l71 lab=boost_top}
T {connects Cboost to the switch gate
in track} 2460 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 300 0 0 {name=Mlock W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l72 lab=lift_gate}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l73 lab=boost_top}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l74 lab=switch_gate}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l75 lab=boost_top}
T {turns Mlift off first at the
opening edge; weak, so that Mstart
wins at closing} 3060 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 550 0 0 {name=Mfollow W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l76 lab=lift_gate}
C {devices/lab_pin.sym} 20 580 0 0 {name=l77 lab=boost_bottom}
C {devices/lab_pin.sym} -20 550 0 0 {name=l78 lab=switch_gate}
C {devices/lab_pin.sym} 20 550 0 0 {name=l79 lab=vss}
T {holds VSG of Mlift at VDD in track} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 550 0 0 {name=Mstart W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 520 0 0 {name=l80 lab=lift_gate}
C {devices/lab_pin.sym} 620 580 0 0 {name=l81 lab=boost_bottom}
C {devices/lab_pin.sym} 580 550 0 0 {name=l82 lab=track}
C {devices/lab_pin.sym} 620 550 0 0 {name=l83 lab=vss}
T {starts the closing edge against
Mlock} 660 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 550 0 0 {name=Minput W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l84 lab=boost_bottom}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l85 lab=vin}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l86 lab=switch_gate}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l87 lab=vss}
T {lifts the bottom plate to VIN;
small, because its channel charge
lands on VIN at the opening edge} 1260 525 0 0 0.2 0.2 {}
T {Sampling device and charge dummy, thick oxide} 1800 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 650 0 0 {name=Msample W=19.3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'19.3*0.29'" as="'19.3*0.29'" pd="'2*(19.3+0.29)'" ps="'2*(19.3+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l88 lab=top}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l89 lab=vin}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l90 lab=switch_gate}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l91 lab=vss}
T {width follows the 1.2 um array;
at ss, -40 C a 1.2 V step is 0.23
LSB short when the switch opens} 1860 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 650 0 0 {name=Mdummy W=14.7 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'14.7*0.29'" as="'14.7*0.29'" pd="'2*(14.7+0.29)'" ps="'2*(14.7+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l92 lab=top}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l93 lab=top}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l94 lab=dummy_gate}
C {devices/lab_pin.sym} 2420 650 0 0 {name=l95 lab=vss}
T {takes back the pedestal of Msample
about 3 ns after it opens; width
balances the residue over tt,
ss_cold and ff_hot} 2460 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 650 0 0 {name=Mpass W=0.58 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'0.58*0.29'" as="'0.58*0.29'" pd="'2*(0.58+0.29)'" ps="'2*(0.58+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l96 lab=dummy_gate}
C {devices/lab_pin.sym} 3020 680 0 0 {name=l97 lab=vin}
C {devices/lab_pin.sym} 2980 650 0 0 {name=l98 lab=switch_gate}
C {devices/lab_pin.sym} 3020 650 0 0 {name=l99 lab=vss}
T {precharges the dummy gate to VIN
in track} 3060 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 650 0 0 {name=Cdummy model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 620 0 0 {name=l100 lab=dummy_gate}
C {devices/lab_pin.sym} 3600 680 0 0 {name=l101 lab=dummy_drive}
T {about 0.23 pF, lifts the dummy
gate by about 0.9 VDD} 3660 625 0 0 0.2 0.2 {}
T {Wire estimates} 0 800 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 900 0 0 {name=Ctop_wire m=1 value=5f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l102 lab=top}
C {devices/lab_pin.sym} 0 930 0 0 {name=l103 lab=vss}
T {wire estimate, drain strap to the
cell edge} 60 875 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 900 0 0 {name=Cvin_wire m=1 value=5f}
C {devices/lab_pin.sym} 600 870 0 0 {name=l104 lab=vin}
C {devices/lab_pin.sym} 600 930 0 0 {name=l105 lab=vss}
T {wire estimate, VIN strap} 660 875 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cgate_wire m=1 value=3f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l106 lab=switch_gate}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l107 lab=vss}
T {wire estimate, gate node} 1260 875 0 0 0.2 0.2 {}
