* Mismatch constants for the offset budget's tests

.param
+ sw_mm_tox_lv = 1.000e-03 ;  not a threshold constant
+ sw_mm_vth0_test__nfet_direct = 4.000e-03 ;  drawn straight into delvto
+ sw_mm_vth0_test__nfet_scaled = 2.000e-03 ;  drawn into a parameter that delvto scales
+ sw_mm_vth0_test__pfet_direct = {2*3.000e-03}
