* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include models_fet.spice
.option seed=3 num_threads=1
.temp 27
.param vdd=1.8
.param vref=1.2
