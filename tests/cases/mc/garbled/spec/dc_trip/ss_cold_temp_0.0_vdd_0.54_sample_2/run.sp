* run at ss, 0.54 V, 0 C, res high, cap high
.param MC_MM_SWITCH=1
.option seed=12 
.temp 0.0
.param vdd=0.54
