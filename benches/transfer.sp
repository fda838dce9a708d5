powerdetect averaged output against the amplitude of a 5 kHz input
.include header.spice
.include cells.spice
.include pd_detector.spice
.include fixture.spice

Vvcm_offset vcm_src vcm_mid 0

* AMPLITUDE RAMP FROM ZERO
* 1.5 mV/ms as in the trip bench, so the averager lags by less than 1 mV of amplitude.
.param settle=3m
.param rate=1.5
Bpeak peak 0 V = {rate} * max(time - {settle}, 0)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
Vty ty_src vcm_src 0
Rty ty_src ty 1MEG

.control
set num_threads=1
save v(peak) v(xdut.avga) v(xdut.avgb) v(flag)
tran 4u 63m 0 4u
let thr_offset_mv = 1e3 * @vthr[dc]
echo "thr_offset_mv = $&thr_offset_mv"
let average = v(xdut.avgb) - v(xdut.avga)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(peak) average v(flag)
.endc
.end
