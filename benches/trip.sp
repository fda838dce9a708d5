powerdetect trip amplitude on a slow amplitude ramp
.include spice/pd_detector.spice
.include benches/fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* AMPLITUDE RAMP
.param frequency=5k
.param start_peak=25m
.param rate=1.5
.param settle=3m
Bpeak peak 0 V = {start_peak} + {rate} * max(time - {settle}, 0)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(peak) * sin(6.283185307 * {frequency} * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(peak) * sin(6.283185307 * {frequency} * time)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
* TY HELD AT VCM THROUGH 1 MOHM, OR AT A RAIL (0 FOR VSS, 1 FOR VDD) THROUGH 10 KOHM
.param ty_level=-1
Bty ty_src 0 V = {ty_level} < 0 ? v(vcm_src) : {ty_level} * v(vdd)
Rty ty_src ty {ty_level < 0 ? 1MEG : 10k}

.control
set num_threads=1
save v(flag) v(peak) v(vdd)
tran 4u 48m 0 4u

* TRIP
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran trip_time when v(flag)=$&half rise=1 from=3m
meas tran trip_v find v(peak) at=$&trip_time
let trip_mv = 1e3 * trip_v
echo "trip_mv = $&trip_mv"

* RISING EDGES DURING THE RAMP
let high = v(flag) gt half
let count = length(high)
let rising = high[1,count - 1] gt high[0,count - 2]
let flag_edges = mean(rising) * (count - 1)
echo "flag_edges = $&flag_edges"
.endc
.end
