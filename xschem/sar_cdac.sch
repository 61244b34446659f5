v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Split binary C-DAC, top-plate sampled} 0 -420 0 0 0.5 0.5 {}
T {Unit u: one cap_mim_m3_1 of 1.2 x 1.2 um, 3.65 fF typical. One LSB is 2u.
Every unit is its own instance, so each draws its own mismatch.
botp halves start at VREF, botn halves at VSS.} 0 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=botp[8:0]}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=botn[8:0]}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=bothp}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=bothn}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp8[511:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {512u, step of 256 LSB} 10 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lp8t lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=lp8b lab=botp[8]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=Cn8[511:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {512u, step of 256 LSB} 130 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 0 {name=ln8t lab=top}
C {devices/lab_pin.sym} 120 30 0 0 {name=ln8b lab=botn[8]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Cp7[255:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {256u, step of 128 LSB} 250 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=lp7t lab=top}
C {devices/lab_pin.sym} 240 30 0 0 {name=lp7b lab=botp[7]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Cn7[255:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {256u, step of 128 LSB} 370 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -30 0 0 {name=ln7t lab=top}
C {devices/lab_pin.sym} 360 30 0 0 {name=ln7b lab=botn[7]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Cp6[127:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {128u, step of 64 LSB} 490 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -30 0 0 {name=lp6t lab=top}
C {devices/lab_pin.sym} 480 30 0 0 {name=lp6b lab=botp[6]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cn6[127:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {128u, step of 64 LSB} 610 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=ln6t lab=top}
C {devices/lab_pin.sym} 600 30 0 0 {name=ln6b lab=botn[6]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=Cp5[63:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {64u, step of 32 LSB} 730 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=lp5t lab=top}
C {devices/lab_pin.sym} 720 30 0 0 {name=lp5b lab=botp[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cn5[63:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {64u, step of 32 LSB} 850 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -30 0 0 {name=ln5t lab=top}
C {devices/lab_pin.sym} 840 30 0 0 {name=ln5b lab=botn[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=Cp4[31:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {32u, step of 16 LSB} 970 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -30 0 0 {name=lp4t lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=lp4b lab=botp[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=Cn4[31:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {32u, step of 16 LSB} 1090 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=ln4t lab=top}
C {devices/lab_pin.sym} 1080 30 0 0 {name=ln4b lab=botn[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cp3[15:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {16u, step of 8 LSB} 1210 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lp3t lab=top}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lp3b lab=botp[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=Cn3[15:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {16u, step of 8 LSB} 1330 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=ln3t lab=top}
C {devices/lab_pin.sym} 1320 30 0 0 {name=ln3b lab=botn[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=Cp2[7:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {8u, step of 4 LSB} 1450 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=lp2t lab=top}
C {devices/lab_pin.sym} 1440 30 0 0 {name=lp2b lab=botp[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=Cn2[7:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {8u, step of 4 LSB} 1570 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=ln2t lab=top}
C {devices/lab_pin.sym} 1560 30 0 0 {name=ln2b lab=botn[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=Cp1[3:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {4u, step of 2 LSB} 1690 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=lp1t lab=top}
C {devices/lab_pin.sym} 1680 30 0 0 {name=lp1b lab=botp[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cn1[3:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {4u, step of 2 LSB} 1810 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=ln1t lab=top}
C {devices/lab_pin.sym} 1800 30 0 0 {name=ln1b lab=botn[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=Cp0[1:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {2u, step of 1 LSB} 1930 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=lp0t lab=top}
C {devices/lab_pin.sym} 1920 30 0 0 {name=lp0b lab=botp[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=Cn0[1:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {2u, step of 1 LSB} 2050 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=ln0t lab=top}
C {devices/lab_pin.sym} 2040 30 0 0 {name=ln0b lab=botn[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=Chp model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {1u, half-LSB shift} 2170 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=lhpt lab=top}
C {devices/lab_pin.sym} 2160 30 0 0 {name=lhpb lab=bothp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=Chn model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {1u, half-LSB shift} 2290 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=lhnt lab=top}
C {devices/lab_pin.sym} 2280 30 0 0 {name=lhnb lab=bothn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cd[1:0] model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
T {2u dummy, completes 2048u} 2410 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=ldt lab=top}
C {devices/lab_pin.sym} 2400 30 0 0 {name=ldb lab=vss}
C {devices/capa.sym} 2520 0 0 0 {name=Cwire value=180f m=1}
T {wire estimate, top-plate
grid on met4 over the array} 2530 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=lwt lab=top}
C {devices/lab_pin.sym} 2520 30 0 0 {name=lwb lab=vss}
