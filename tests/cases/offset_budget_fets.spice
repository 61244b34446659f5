* FET cards for the offset budget's tests

.subckt  test__nfet_direct  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Mtest__nfet_direct  d g s b ndirect_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*sw_mm_tox_lv*AGAUSS(0,1.0,1)
+ delvto = {(sw_vth0_test__nfet_direct)*(0.1/l+1)+sw_mm_vth0_test__nfet_direct*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends test__nfet_direct

.subckt  test__nfet_scaled  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_test__nfet_scaled+sw_mm_vth0_test__nfet_scaled*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mtest__nfet_scaled  d g s b nscaled_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*(0.5/l+1)}
.ends test__nfet_scaled

.subckt  test__pfet_direct  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtest__pfet_direct  d g s b pdirect_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_mm_vth0_test__pfet_direct*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,3.0,3)/sqrt(l*w*mult)}
.ends test__pfet_direct

.subckt  test__nfet_squared  d g s b  mult=1
.param  l = 1 w = 1
Mtest__nfet_squared  d g s b nsquared_model l = {l} w = {w}
+ delvto = {(sw_mm_vth0_test__nfet_direct*AGAUSS(0,1.0,1))^2}
.ends test__nfet_squared

.subckt  test__nfet_twice  d g s b  mult=1
.param  l = 1 w = 1
Mtest__nfet_twice  d g s b ntwice_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test__nfet_direct*(AGAUSS(0,1.0,1)+AGAUSS(0,1.0,1))}
.ends test__nfet_twice

.subckt  test__nfet_cornered  d g s b  mult=1
.param  l = 1 w = 1
Mtest__nfet_cornered  d g s b ncornered_model l = {l} w = {w}
+ delvto = {sw_vth0_test__nfet_cornered*sw_mm_vth0_test__nfet_direct*AGAUSS(0,1.0,1)}
.ends test__nfet_cornered

.subckt  test__nfet_fixed  d g s b  mult=1
.param  l = 1 w = 1
Mtest__nfet_fixed  d g s b nfixed_model l = {l} w = {w}
+ delvto = {0.01}
.ends test__nfet_fixed

.subckt  test__resistor  r0 r1
.ends test__resistor
