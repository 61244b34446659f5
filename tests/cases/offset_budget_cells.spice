* Comparator fragment for the offset budget's tests
.subckt other a b
X0 a b a a test__nfet_direct w=1 l=1
.ends other
.subckt sar_comparator inp inn clk vdd vss
X0 tail inp drain_p vss test__nfet_direct ad=0.29 pd=2.29 w=2 l=0.5
X1 drain_p inp tail vss test__nfet_direct ad=0.29 pd=2.29 w=2 l=0.5
X2 tail inn drain_n vss test__nfet_direct w=2 l=0.5
X3 drain_n inn tail vss test__nfet_direct w=2
+ l=0.5
X4 tail tail tail vss test__nfet_direct w=2 l=0.5
X5 tail clk vss vss test__nfet_scaled w=0.5 l=0.3
X6 vss clk tail vss test__nfet_scaled w=0.5 l=0.3
X7 tail clk_b vss vss test__nfet_scaled w=0.42 l=0.15
X8 vss drain_p vss vss test__nfet_scaled w=1.1 l=1
X9 vss drain_n vss vss test__nfet_scaled w=1.1 l=1
X10 drain_p clk vdd vdd test__pfet_direct w=0.5 l=0.15
X11 drain_n clk vdd vdd test__pfet_direct w=1 l=0.15 m=2
X12 clk_b clk vdd vdd test__pfet_direct w=0.84 l=0.15
X13 clk_b clk vss vss test__nfet_direct w=0.42 l=0.15
Cw0 inp inn 2.5e-16
Cw1 tail vss 2.1e-15
.ends sar_comparator
