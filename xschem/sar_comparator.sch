v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pd}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Double-tail comparator} -400 -200 0 0 0.5 0.5 {}
T {Clock gate} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum, pd is static} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPDP W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, pd is static} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=gate_stack_1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {three-high stack, clk_gated_b falls in 0.3 ns at every corner} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=gate_stack_1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=gate_stack_2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same stack} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGN3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=gate_stack_2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same stack, pd stops the clock} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MGP1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 470 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {clk_gated_b rises in 0.35 ns at every corner} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MGP2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 570 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as MGP1} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MGP3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l29 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as MGP1} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCKN W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l34 sig_type=std_logic lab=clk_gated}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {clk_gated falls in 0.1 ns at every corner} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCKP W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l37 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 20 870 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l39 sig_type=std_logic lab=clk_gated}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {clk_gated rises in 0.1 ns, a sharp start of integration} 260 890 0 0 0.2 0.2 {}
T {First stage} 1740 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTAIL W=0.42 L=0.7 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l41 sig_type=std_logic lab=clk_gated}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {narrow long switch, the tail rises to 0.1 to 0.2 V at the hot corners and holds the pair near weak inversion} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=MINP W=16 L=0.15 nf=8 mult=1
ad=2.32 as=2.9 pd=18.32 ps=22.9
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l45 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l46 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {lvt conducts at 0.6 V at ss_cold, short L keeps the noise at ss_cold near that of ff_hot, eight 2 um fingers interleaved with MINN} 2060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MINN W=16 L=0.15 nf=8 mult=1
ad=2.32 as=2.9 pd=18.32 ps=22.9
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l49 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l50 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matched to MINP, own instance for its own mismatch draw} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MCASP W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l54 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l55 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {cascode on VDD, shields inp from the swing of first_p and keeps drain_p a threshold below VDD in reset, so it takes no charge from first_p when the clock rises; 2/0.3 so its threshold mismatch moves the trip point by under 1 mV} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MCASN W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l58 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l59 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as MCASP} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPREP W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l61 sig_type=std_logic lab=clk_gated}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l63 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {recharges first_p within 0.7 ns at ss_cold, small drain load} 2060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPREN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l65 sig_type=std_logic lab=clk_gated}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l67 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as MPREP} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MCLRT W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l69 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l70 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum, holds the tail in power-down; in reset the tail floats up until the pair stops conducting} 2060 1290 0 0 0.2 0.2 {}
T {Second stage} 3540 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MLTP W=2.5 L=0.15 nf=2 mult=1
ad=0.3625 as=0.725 pd=3.08 ps=6.16
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l73 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l74 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {latch supply, on with the first stage, so the latch fires when the falling first stage releases MRSP and MRSN} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MLTN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l77 sig_type=std_logic lab=clk_gated_b}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l78 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum, keeps latch_tail at VSS in reset and power-down} 3860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MLPP W=4 L=0.3 nf=2 mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l81 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l82 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l83 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {pull-up strong enough that the latch parts at about the same first-stage level over process, which holds the noise at ff and -40 C near that of ss_cold, and no stronger, since 0.44 of its mismatch reaches the input at ff_hot; two 2 um fingers} 3860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MLPN W=4 L=0.3 nf=2 mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l85 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l86 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l87 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {as MLPP} 3860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MLNP W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l89 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l90 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, small, since its mismatch barely moves the trip point} 3860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MLNN W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l93 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l94 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as MLNP} 3860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MRSP W=1 L=0.4 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l97 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l98 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {second-stage input, 1/0.4 for a threshold mismatch of 8 mV where the kit gives a minimum device 55 mV, and its gate is most of the integration capacitance, which sets the noise} 3860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MRSN W=1 L=0.4 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l101 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l102 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as MRSP} 3860 690 0 0 0.2 0.2 {}
T {SR latch and output} 5340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MSIN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l105 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l106 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l108 sig_type=std_logic lab=vss}
T {equal inverter on each latch side, so the load does not remember the decision} 5660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 100 0 0 {name=MSIP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 100 0 0 {name=l109 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 5420 70 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 130 0 1 {name=l111 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 5420 100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {as MSIN} 5660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=MRIN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 200 0 0 {name=l113 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 5420 170 0 1 {name=l114 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 5420 230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as MSIN} 5660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 300 0 0 {name=MRIP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l117 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 5420 270 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 330 0 1 {name=l119 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 5420 300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {as MSIN} 5660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=MHN1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l121 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 5420 370 0 1 {name=l122 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5420 430 0 1 {name=l123 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 5420 400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {NAND2 of the SR latch, minimum load} 5660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 500 0 0 {name=MHN2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 500 0 0 {name=l125 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 470 0 1 {name=l126 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 5420 530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {as MHN1} 5660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 600 0 0 {name=MHP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 600 0 0 {name=l129 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 5420 570 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 630 0 1 {name=l131 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5420 600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as MHN1} 5660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 700 0 0 {name=MHP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 700 0 0 {name=l133 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 670 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 730 0 1 {name=l135 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5420 700 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {as MHN1} 5660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 800 0 0 {name=MBN1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 800 0 0 {name=l137 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 5420 770 0 1 {name=l138 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 830 0 1 {name=l139 sig_type=std_logic lab=reset_stack_1}
C {devices/lab_pin.sym} 5420 800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {NAND3 of the SR latch, pd_b low sets hold_b and so clears hold} 5660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 900 0 0 {name=MBN2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 900 0 0 {name=l141 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5420 870 0 1 {name=l142 sig_type=std_logic lab=reset_stack_1}
C {devices/lab_pin.sym} 5420 930 0 1 {name=l143 sig_type=std_logic lab=reset_stack_2}
C {devices/lab_pin.sym} 5420 900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {as MBN1} 5660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1000 0 0 {name=MBN3 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1000 0 0 {name=l145 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 5420 970 0 1 {name=l146 sig_type=std_logic lab=reset_stack_2}
C {devices/lab_pin.sym} 5420 1030 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
T {as MBN1} 5660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1100 0 0 {name=MBP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1100 0 0 {name=l149 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 5420 1070 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 1130 0 1 {name=l151 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 1100 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {as MBN1} 5660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1200 0 0 {name=MBP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1200 0 0 {name=l153 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5420 1170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 1230 0 1 {name=l155 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {as MBN1} 5660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1300 0 0 {name=MBP3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1300 0 0 {name=l157 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 5420 1270 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 1330 0 1 {name=l159 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 1300 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {as MBN1} 5660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1400 0 0 {name=MON W=0.65 L=0.15 nf=1 mult=1
ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1400 0 0 {name=l161 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 1370 0 1 {name=l162 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5420 1430 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 1400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {inverter_1 strength, drives three kit cell inputs and wire} 5660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1500 0 0 {name=MOP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 1500 0 0 {name=l165 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5420 1470 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 1530 0 1 {name=l167 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5420 1500 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {as MON} 5660 1490 0 0 0.2 0.2 {}
