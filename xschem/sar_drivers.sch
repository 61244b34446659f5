v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate drivers} 0 -700 0 0 0.5 0.5 {}
T {Each half has a thin-oxide pre-inverter on VDD and an output inverter on VREF, so the
bottom plate follows its control bit. The output devices scale with the units of the half,
so every half settles with the same time constant, down to the kit's minimum width.} 0 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ctlp[8:0]}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=ctln[8:0]}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=ctlhp}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=ctlhn}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=botp[8:0]}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=botn[8:0]}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=bothp}
C {devices/opin.sym} -300 -120 0 0 {name=p8 lab=bothn}
C {devices/iopin.sym} -300 -80 0 0 {name=p9 lab=vref}
C {devices/iopin.sym} -300 -40 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=Mp8_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l1 lab=gate_p8}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l3 lab=ctlp[8]}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mp8_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 0 {name=l5 lab=gate_p8}
C {devices/lab_pin.sym} 20 80 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l7 lab=ctlp[8]}
C {devices/lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
T {minimum} 60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -50 0 0 {name=Mp8_out_p W=16.56 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'16.56*0.29'" as="'16.56*0.29'" pd="'2*(16.56+0.29)'" ps="'2*(16.56+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l9 lab=botp[8]}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l11 lab=gate_p8}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l12 lab=vref}
T {LVT because VSG is only VREF; about
0.40 kohm at ss, -40 C (0.55 kohm at
12 um) on 2.38 pF} 1160 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=Mp8_out_n W=2.07 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.07*0.29'" as="'2.07*0.29'" pd="'2*(2.07+0.29)'" ps="'2*(2.07+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l13 lab=botp[8]}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l15 lab=gate_p8}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l16 lab=vss}
T {about 0.32 kohm at ss, -40 C with
VGS of VDD (0.44 kohm at 1.5 um)} 1160 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=Cp8_wire m=1 value=24f}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l17 lab=botp[8]}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l18 lab=vss}
T {wire estimate, route to the array} 2260 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mp7_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l19 lab=gate_p7}
C {devices/lab_pin.sym} 20 70 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l21 lab=ctlp[7]}
C {devices/lab_pin.sym} 20 100 0 0 {name=l22 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mp7_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=gate_p7}
C {devices/lab_pin.sym} 20 230 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=ctlp[7]}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
T {minimum} 60 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=Mp7_out_p W=8.28 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'8.28*0.29'" as="'8.28*0.29'" pd="'2*(8.28+0.29)'" ps="'2*(8.28+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l27 lab=botp[7]}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l28 lab=vref}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l29 lab=gate_p7}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l30 lab=vref}
T {256u: 256/512 of the MSB width,
equal R x C} 1160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mp7_out_n W=1.03 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.03*0.29'" as="'1.03*0.29'" pd="'2*(1.03+0.29)'" ps="'2*(1.03+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l31 lab=botp[7]}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l33 lab=gate_p7}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l34 lab=vss}
T {256/512 of the MSB width} 1160 175 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 150 0 0 {name=Cp7_wire m=1 value=24f}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l35 lab=botp[7]}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l36 lab=vss}
T {wire estimate, route to the array} 2260 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mp6_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 280 0 0 {name=l37 lab=gate_p6}
C {devices/lab_pin.sym} 20 220 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l39 lab=ctlp[6]}
C {devices/lab_pin.sym} 20 250 0 0 {name=l40 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=Mp6_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l41 lab=gate_p6}
C {devices/lab_pin.sym} 20 380 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 350 0 0 {name=l43 lab=ctlp[6]}
C {devices/lab_pin.sym} 20 350 0 0 {name=l44 lab=vss}
T {minimum} 60 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 250 0 0 {name=Mp6_out_p W=4.14 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'4.14*0.29'" as="'4.14*0.29'" pd="'2*(4.14+0.29)'" ps="'2*(4.14+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l45 lab=botp[6]}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l46 lab=vref}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l47 lab=gate_p6}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l48 lab=vref}
T {128u: 128/512 of the MSB width,
equal R x C} 1160 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=Mp6_out_n W=0.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.52*0.29'" as="'0.52*0.29'" pd="'2*(0.52+0.29)'" ps="'2*(0.52+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l49 lab=botp[6]}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l51 lab=gate_p6}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l52 lab=vss}
T {128/512 of the MSB width} 1160 325 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 300 0 0 {name=Cp6_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l53 lab=botp[6]}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l54 lab=vss}
T {wire estimate, route to the array} 2260 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mp5_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l55 lab=gate_p5}
C {devices/lab_pin.sym} 20 370 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l57 lab=ctlp[5]}
C {devices/lab_pin.sym} 20 400 0 0 {name=l58 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mp5_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l59 lab=gate_p5}
C {devices/lab_pin.sym} 20 530 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l61 lab=ctlp[5]}
C {devices/lab_pin.sym} 20 500 0 0 {name=l62 lab=vss}
T {minimum} 60 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=Mp5_out_p W=2.07 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'2.07*0.29'" as="'2.07*0.29'" pd="'2*(2.07+0.29)'" ps="'2*(2.07+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l63 lab=botp[5]}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l64 lab=vref}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l65 lab=gate_p5}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l66 lab=vref}
T {64u: 64/512 of the MSB width,
equal R x C} 1160 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=Mp5_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l67 lab=botp[5]}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l69 lab=gate_p5}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l70 lab=vss}
T {kit minimum} 1160 475 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 450 0 0 {name=Cp5_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l71 lab=botp[5]}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l72 lab=vss}
T {wire estimate, route to the array} 2260 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Mp4_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 580 0 0 {name=l73 lab=gate_p4}
C {devices/lab_pin.sym} 20 520 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} -20 550 0 0 {name=l75 lab=ctlp[4]}
C {devices/lab_pin.sym} 20 550 0 0 {name=l76 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mp4_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l77 lab=gate_p4}
C {devices/lab_pin.sym} 20 680 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} -20 650 0 0 {name=l79 lab=ctlp[4]}
C {devices/lab_pin.sym} 20 650 0 0 {name=l80 lab=vss}
T {minimum} 60 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 550 0 0 {name=Mp4_out_p W=1.03 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'1.03*0.29'" as="'1.03*0.29'" pd="'2*(1.03+0.29)'" ps="'2*(1.03+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l81 lab=botp[4]}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l82 lab=vref}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l83 lab=gate_p4}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l84 lab=vref}
T {32u: 32/512 of the MSB width,
equal R x C} 1160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=Mp4_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l85 lab=botp[4]}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l87 lab=gate_p4}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l88 lab=vss}
T {kit minimum} 1160 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 600 0 0 {name=Cp4_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l89 lab=botp[4]}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l90 lab=vss}
T {wire estimate, route to the array} 2260 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mp3_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l91 lab=gate_p3}
C {devices/lab_pin.sym} 20 670 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l93 lab=ctlp[3]}
C {devices/lab_pin.sym} 20 700 0 0 {name=l94 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mp3_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l95 lab=gate_p3}
C {devices/lab_pin.sym} 20 830 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l97 lab=ctlp[3]}
C {devices/lab_pin.sym} 20 800 0 0 {name=l98 lab=vss}
T {minimum} 60 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 700 0 0 {name=Mp3_out_p W=0.52 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.52*0.29'" as="'0.52*0.29'" pd="'2*(0.52+0.29)'" ps="'2*(0.52+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l99 lab=botp[3]}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l100 lab=vref}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l101 lab=gate_p3}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l102 lab=vref}
T {16u: 16/512 of the MSB width,
equal R x C} 1160 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=Mp3_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l103 lab=botp[3]}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l105 lab=gate_p3}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l106 lab=vss}
T {kit minimum} 1160 775 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 750 0 0 {name=Cp3_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l107 lab=botp[3]}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l108 lab=vss}
T {wire estimate, route to the array} 2260 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=Mp2_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 880 0 0 {name=l109 lab=gate_p2}
C {devices/lab_pin.sym} 20 820 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} -20 850 0 0 {name=l111 lab=ctlp[2]}
C {devices/lab_pin.sym} 20 850 0 0 {name=l112 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=Mp2_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 920 0 0 {name=l113 lab=gate_p2}
C {devices/lab_pin.sym} 20 980 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} -20 950 0 0 {name=l115 lab=ctlp[2]}
C {devices/lab_pin.sym} 20 950 0 0 {name=l116 lab=vss}
T {minimum} 60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 850 0 0 {name=Mp2_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l117 lab=botp[2]}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l118 lab=vref}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l119 lab=gate_p2}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l120 lab=vref}
T {8u: kit minimum, faster than equal
R x C} 1160 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 950 0 0 {name=Mp2_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l121 lab=botp[2]}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l123 lab=gate_p2}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l124 lab=vss}
T {kit minimum} 1160 925 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 900 0 0 {name=Cp2_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l125 lab=botp[2]}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l126 lab=vss}
T {wire estimate, route to the array} 2260 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mp1_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l127 lab=gate_p1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l129 lab=ctlp[1]}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l130 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mp1_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l131 lab=gate_p1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l133 lab=ctlp[1]}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l134 lab=vss}
T {minimum} 60 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1000 0 0 {name=Mp1_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l135 lab=botp[1]}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l136 lab=vref}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l137 lab=gate_p1}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l138 lab=vref}
T {4u: kit minimum, faster than equal
R x C} 1160 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=Mp1_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l139 lab=botp[1]}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l141 lab=gate_p1}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l142 lab=vss}
T {kit minimum} 1160 1075 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1050 0 0 {name=Cp1_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 1020 0 0 {name=l143 lab=botp[1]}
C {devices/lab_pin.sym} 2200 1080 0 0 {name=l144 lab=vss}
T {wire estimate, route to the array} 2260 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=Mp0_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l145 lab=gate_p0}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l147 lab=ctlp[0]}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l148 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=Mp0_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l149 lab=gate_p0}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l151 lab=ctlp[0]}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l152 lab=vss}
T {minimum} 60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1150 0 0 {name=Mp0_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l153 lab=botp[0]}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l154 lab=vref}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l155 lab=gate_p0}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l156 lab=vref}
T {2u: kit minimum, faster than equal
R x C} 1160 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=Mp0_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l157 lab=botp[0]}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l159 lab=gate_p0}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l160 lab=vss}
T {kit minimum} 1160 1225 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1200 0 0 {name=Cp0_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l161 lab=botp[0]}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l162 lab=vss}
T {wire estimate, route to the array} 2260 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mn8_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l163 lab=gate_n8}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l165 lab=ctln[8]}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l166 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mn8_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l167 lab=gate_n8}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l169 lab=ctln[8]}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l170 lab=vss}
T {minimum} 60 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1300 0 0 {name=Mn8_out_p W=16.56 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'16.56*0.29'" as="'16.56*0.29'" pd="'2*(16.56+0.29)'" ps="'2*(16.56+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l171 lab=botn[8]}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l172 lab=vref}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l173 lab=gate_n8}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l174 lab=vref}
T {LVT because VSG is only VREF; about
0.40 kohm at ss, -40 C (0.55 kohm at
12 um) on 2.38 pF} 1160 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1400 0 0 {name=Mn8_out_n W=2.07 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.07*0.29'" as="'2.07*0.29'" pd="'2*(2.07+0.29)'" ps="'2*(2.07+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l175 lab=botn[8]}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l177 lab=gate_n8}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l178 lab=vss}
T {about 0.32 kohm at ss, -40 C with
VGS of VDD (0.44 kohm at 1.5 um)} 1160 1375 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1350 0 0 {name=Cn8_wire m=1 value=24f}
C {devices/lab_pin.sym} 2200 1320 0 0 {name=l179 lab=botn[8]}
C {devices/lab_pin.sym} 2200 1380 0 0 {name=l180 lab=vss}
T {wire estimate, route to the array} 2260 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=Mn7_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l181 lab=gate_n7}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l183 lab=ctln[7]}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l184 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=Mn7_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l185 lab=gate_n7}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l187 lab=ctln[7]}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l188 lab=vss}
T {minimum} 60 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1450 0 0 {name=Mn7_out_p W=8.28 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'8.28*0.29'" as="'8.28*0.29'" pd="'2*(8.28+0.29)'" ps="'2*(8.28+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1480 0 0 {name=l189 lab=botn[7]}
C {devices/lab_pin.sym} 1120 1420 0 0 {name=l190 lab=vref}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l191 lab=gate_n7}
C {devices/lab_pin.sym} 1120 1450 0 0 {name=l192 lab=vref}
T {256u: 256/512 of the MSB width,
equal R x C} 1160 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1550 0 0 {name=Mn7_out_n W=1.03 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.03*0.29'" as="'1.03*0.29'" pd="'2*(1.03+0.29)'" ps="'2*(1.03+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l193 lab=botn[7]}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l195 lab=gate_n7}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l196 lab=vss}
T {256/512 of the MSB width} 1160 1525 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1500 0 0 {name=Cn7_wire m=1 value=24f}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l197 lab=botn[7]}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l198 lab=vss}
T {wire estimate, route to the array} 2260 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mn6_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l199 lab=gate_n6}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l201 lab=ctln[6]}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l202 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Mn6_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l203 lab=gate_n6}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l205 lab=ctln[6]}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l206 lab=vss}
T {minimum} 60 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1600 0 0 {name=Mn6_out_p W=4.14 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'4.14*0.29'" as="'4.14*0.29'" pd="'2*(4.14+0.29)'" ps="'2*(4.14+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l207 lab=botn[6]}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l208 lab=vref}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l209 lab=gate_n6}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l210 lab=vref}
T {128u: 128/512 of the MSB width,
equal R x C} 1160 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=Mn6_out_n W=0.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.52*0.29'" as="'0.52*0.29'" pd="'2*(0.52+0.29)'" ps="'2*(0.52+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l211 lab=botn[6]}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l213 lab=gate_n6}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l214 lab=vss}
T {128/512 of the MSB width} 1160 1675 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1650 0 0 {name=Cn6_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 1620 0 0 {name=l215 lab=botn[6]}
C {devices/lab_pin.sym} 2200 1680 0 0 {name=l216 lab=vss}
T {wire estimate, route to the array} 2260 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=Mn5_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l217 lab=gate_n5}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l219 lab=ctln[5]}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l220 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1850 0 0 {name=Mn5_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l221 lab=gate_n5}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l223 lab=ctln[5]}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l224 lab=vss}
T {minimum} 60 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1750 0 0 {name=Mn5_out_p W=2.07 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'2.07*0.29'" as="'2.07*0.29'" pd="'2*(2.07+0.29)'" ps="'2*(2.07+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1780 0 0 {name=l225 lab=botn[5]}
C {devices/lab_pin.sym} 1120 1720 0 0 {name=l226 lab=vref}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l227 lab=gate_n5}
C {devices/lab_pin.sym} 1120 1750 0 0 {name=l228 lab=vref}
T {64u: 64/512 of the MSB width,
equal R x C} 1160 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1850 0 0 {name=Mn5_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l229 lab=botn[5]}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=l231 lab=gate_n5}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l232 lab=vss}
T {kit minimum} 1160 1825 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1800 0 0 {name=Cn5_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l233 lab=botn[5]}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l234 lab=vss}
T {wire estimate, route to the array} 2260 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=Mn4_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l235 lab=gate_n4}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l237 lab=ctln[4]}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l238 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mn4_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l239 lab=gate_n4}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l241 lab=ctln[4]}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l242 lab=vss}
T {minimum} 60 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1900 0 0 {name=Mn4_out_p W=1.03 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'1.03*0.29'" as="'1.03*0.29'" pd="'2*(1.03+0.29)'" ps="'2*(1.03+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1930 0 0 {name=l243 lab=botn[4]}
C {devices/lab_pin.sym} 1120 1870 0 0 {name=l244 lab=vref}
C {devices/lab_pin.sym} 1080 1900 0 0 {name=l245 lab=gate_n4}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=l246 lab=vref}
T {32u: 32/512 of the MSB width,
equal R x C} 1160 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=Mn4_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l247 lab=botn[4]}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l249 lab=gate_n4}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l250 lab=vss}
T {kit minimum} 1160 1975 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1950 0 0 {name=Cn4_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 1920 0 0 {name=l251 lab=botn[4]}
C {devices/lab_pin.sym} 2200 1980 0 0 {name=l252 lab=vss}
T {wire estimate, route to the array} 2260 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=Mn3_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l253 lab=gate_n3}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l255 lab=ctln[3]}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l256 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=Mn3_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l257 lab=gate_n3}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l259 lab=ctln[3]}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l260 lab=vss}
T {minimum} 60 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2050 0 0 {name=Mn3_out_p W=0.52 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.52*0.29'" as="'0.52*0.29'" pd="'2*(0.52+0.29)'" ps="'2*(0.52+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l261 lab=botn[3]}
C {devices/lab_pin.sym} 1120 2020 0 0 {name=l262 lab=vref}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l263 lab=gate_n3}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l264 lab=vref}
T {16u: 16/512 of the MSB width,
equal R x C} 1160 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2150 0 0 {name=Mn3_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2120 0 0 {name=l265 lab=botn[3]}
C {devices/lab_pin.sym} 1120 2180 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l267 lab=gate_n3}
C {devices/lab_pin.sym} 1120 2150 0 0 {name=l268 lab=vss}
T {kit minimum} 1160 2125 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2100 0 0 {name=Cn3_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l269 lab=botn[3]}
C {devices/lab_pin.sym} 2200 2130 0 0 {name=l270 lab=vss}
T {wire estimate, route to the array} 2260 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mn2_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l271 lab=gate_n2}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l273 lab=ctln[2]}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l274 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=Mn2_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l275 lab=gate_n2}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l277 lab=ctln[2]}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l278 lab=vss}
T {minimum} 60 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2200 0 0 {name=Mn2_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l279 lab=botn[2]}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l280 lab=vref}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l281 lab=gate_n2}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l282 lab=vref}
T {8u: kit minimum, faster than equal
R x C} 1160 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2300 0 0 {name=Mn2_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l283 lab=botn[2]}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l285 lab=gate_n2}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l286 lab=vss}
T {kit minimum} 1160 2275 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2250 0 0 {name=Cn2_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2220 0 0 {name=l287 lab=botn[2]}
C {devices/lab_pin.sym} 2200 2280 0 0 {name=l288 lab=vss}
T {wire estimate, route to the array} 2260 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2350 0 0 {name=Mn1_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2380 0 0 {name=l289 lab=gate_n1}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l290 lab=vdd}
C {devices/lab_pin.sym} -20 2350 0 0 {name=l291 lab=ctln[1]}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l292 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=Mn1_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l293 lab=gate_n1}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l295 lab=ctln[1]}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l296 lab=vss}
T {minimum} 60 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2350 0 0 {name=Mn1_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2380 0 0 {name=l297 lab=botn[1]}
C {devices/lab_pin.sym} 1120 2320 0 0 {name=l298 lab=vref}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l299 lab=gate_n1}
C {devices/lab_pin.sym} 1120 2350 0 0 {name=l300 lab=vref}
T {4u: kit minimum, faster than equal
R x C} 1160 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2450 0 0 {name=Mn1_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2420 0 0 {name=l301 lab=botn[1]}
C {devices/lab_pin.sym} 1120 2480 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l303 lab=gate_n1}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=l304 lab=vss}
T {kit minimum} 1160 2425 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2400 0 0 {name=Cn1_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l305 lab=botn[1]}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l306 lab=vss}
T {wire estimate, route to the array} 2260 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Mn0_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l307 lab=gate_n0}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l308 lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l309 lab=ctln[0]}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l310 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=Mn0_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l311 lab=gate_n0}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l313 lab=ctln[0]}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l314 lab=vss}
T {minimum} 60 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2500 0 0 {name=Mn0_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l315 lab=botn[0]}
C {devices/lab_pin.sym} 1120 2470 0 0 {name=l316 lab=vref}
C {devices/lab_pin.sym} 1080 2500 0 0 {name=l317 lab=gate_n0}
C {devices/lab_pin.sym} 1120 2500 0 0 {name=l318 lab=vref}
T {2u: kit minimum, faster than equal
R x C} 1160 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2600 0 0 {name=Mn0_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l319 lab=botn[0]}
C {devices/lab_pin.sym} 1120 2630 0 0 {name=l320 lab=vss}
C {devices/lab_pin.sym} 1080 2600 0 0 {name=l321 lab=gate_n0}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l322 lab=vss}
T {kit minimum} 1160 2575 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2550 0 0 {name=Cn0_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2520 0 0 {name=l323 lab=botn[0]}
C {devices/lab_pin.sym} 2200 2580 0 0 {name=l324 lab=vss}
T {wire estimate, route to the array} 2260 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2650 0 0 {name=Mhp_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l325 lab=gate_hp}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l326 lab=vdd}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l327 lab=ctlhp}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l328 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=Mhp_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l329 lab=gate_hp}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l331 lab=ctlhp}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l332 lab=vss}
T {minimum} 60 2725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2650 0 0 {name=Mhp_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2680 0 0 {name=l333 lab=bothp}
C {devices/lab_pin.sym} 1120 2620 0 0 {name=l334 lab=vref}
C {devices/lab_pin.sym} 1080 2650 0 0 {name=l335 lab=gate_hp}
C {devices/lab_pin.sym} 1120 2650 0 0 {name=l336 lab=vref}
T {1u: kit minimum, faster than equal
R x C} 1160 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2750 0 0 {name=Mhp_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2720 0 0 {name=l337 lab=bothp}
C {devices/lab_pin.sym} 1120 2780 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 1080 2750 0 0 {name=l339 lab=gate_hp}
C {devices/lab_pin.sym} 1120 2750 0 0 {name=l340 lab=vss}
T {kit minimum} 1160 2725 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2700 0 0 {name=Chp_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l341 lab=bothp}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l342 lab=vss}
T {wire estimate, route to the array} 2260 2675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Mhn_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l343 lab=gate_hn}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l344 lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l345 lab=ctlhn}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l346 lab=vdd}
T {minimum, about 2.5 fF on the
control bit} 60 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=Mhn_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l347 lab=gate_hn}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l348 lab=vss}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l349 lab=ctlhn}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l350 lab=vss}
T {minimum} 60 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2800 0 0 {name=Mhn_out_p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2830 0 0 {name=l351 lab=bothn}
C {devices/lab_pin.sym} 1120 2770 0 0 {name=l352 lab=vref}
C {devices/lab_pin.sym} 1080 2800 0 0 {name=l353 lab=gate_hn}
C {devices/lab_pin.sym} 1120 2800 0 0 {name=l354 lab=vref}
T {1u: kit minimum, faster than equal
R x C} 1160 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2900 0 0 {name=Mhn_out_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2870 0 0 {name=l355 lab=bothn}
C {devices/lab_pin.sym} 1120 2930 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l357 lab=gate_hn}
C {devices/lab_pin.sym} 1120 2900 0 0 {name=l358 lab=vss}
T {kit minimum} 1160 2875 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2850 0 0 {name=Chn_wire m=1 value=12f}
C {devices/lab_pin.sym} 2200 2820 0 0 {name=l359 lab=bothn}
C {devices/lab_pin.sym} 2200 2880 0 0 {name=l360 lab=vss}
T {wire estimate, route to the array} 2260 2825 0 0 0.2 0.2 {}
