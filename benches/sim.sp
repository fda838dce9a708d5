powerdetect with a 5 kHz input stepped below, above and below the trip
.include header.spice
.include cells.spice
.include pd_detector.spice
.include fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* 30 MV, 70 MV, 30 MV PEAK
Vpeak peak 0 PWL(0 30m 4m 30m 4.0001m 70m 10m 70m 10.0001m 30m)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
Vty ty_src vcm_src 0
Rty ty_src ty 1MEG

.control
set num_threads=1
save v(inp) v(inn) v(xdut.avga) v(xdut.avgb) v(flag)
tran 4u 16m 0 4u
let input = v(inp) - v(inn)
let average = v(xdut.avgb) - v(xdut.avga)
set wr_singlescale
set wr_vecnames
wrdata flag.txt input average v(flag)
.endc
.end
