v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down path: VCM divider and clamps} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -300 -400 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=top}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p6 lab=vss}
T {VCM divider} 0 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPcut W=20 L=0.35 model=pfet_01v8_lvt spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 lab=vtap}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l8 lab=vref}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 lab=pd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l10 lab=vdd}
T {cut from VREF in power-down, 0.35k at ss_cold, so VCM sits 3 mV low} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -300 0 0 {name=R1 W=0.69 L=68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l11 lab=vtap}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l13 lab=vss}
T {32k, 15 squares per k, 18 uW with R2} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -180 0 0 {name=R2 W=0.69 L=68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -240 0 0 {name=Cvcm model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 160 -210 0 0 {name=l18 lab=vss}
T {1.2 pF, tau 25 ns at ss_cold with 18k, wake within 0.25 LSB in 250 ns} 180 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 280 -240 0 0 {name=Cwire value=15f m=1}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l20 lab=vss}
T {wire estimate} 300 -250 0 0 0.2 0.2 {}
T {Clamps} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNvcm W=1 L=0.5 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l23 lab=clamp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vss}
T {VCM to VSS in power-down} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MNtop W=0.42 L=1 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l25 lab=top}
C {devices/lab_pin.sym} 180 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l27 lab=clamp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l28 lab=vss}
T {long and narrow, it leaks on the held top plate} 200 -10 0 0 0.2 0.2 {}
T {Clamp enable, late on PD rise, at once on PD fall} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPlag W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l29 lab=pdlag}
C {devices/lab_pin.sym} 20 170 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNlag W=0.42 L=4 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=pdlag}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=pd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {starved pull-down with Clag sets about 10 ns} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 250 0 0 {name=Clag model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 0 {name=l37 lab=pdlag}
C {devices/lab_pin.sym} 120 280 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MPlate W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l39 lab=pdlate}
C {devices/lab_pin.sym} 260 170 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l41 lab=pdlag}
C {devices/lab_pin.sym} 260 200 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MNlate W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l43 lab=pdlate}
C {devices/lab_pin.sym} 260 330 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l45 lab=pdlag}
C {devices/lab_pin.sym} 260 300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPna W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l47 lab=clampb}
C {devices/lab_pin.sym} 420 170 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPnb W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l51 lab=clampb}
C {devices/lab_pin.sym} 520 170 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l53 lab=pdlate}
C {devices/lab_pin.sym} 520 200 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNna W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l55 lab=clampb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l56 lab=nstack}
C {devices/lab_pin.sym} 380 300 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNnb W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l59 lab=nstack}
C {devices/lab_pin.sym} 420 430 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l61 lab=pdlate}
C {devices/lab_pin.sym} 420 400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MPcl W=0.84 L=0.15 model=pfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 660 230 0 0 {name=l63 lab=clamp}
C {devices/lab_pin.sym} 660 170 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l65 lab=clampb}
C {devices/lab_pin.sym} 660 200 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MNcl W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 660 270 0 0 {name=l67 lab=clamp}
C {devices/lab_pin.sym} 660 330 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l69 lab=clampb}
C {devices/lab_pin.sym} 660 300 0 0 {name=l70 lab=vss}
