powerdetect FLAG while the reference current arrives late
.include spice/pd_detector.spice
.include benches/fixture.spice
.param iref_delay=5m
.csparam ramp_end={ramp} arrival={iref_delay}

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* 20 MV PEAK FROM POWER-UP
Binp inp_src 0 V = v(vcm_src) + 0.5 * 20m * sin(6.283185307 * 5k * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * 20m * sin(6.283185307 * 5k * time)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
* TY HELD AT VCM THROUGH 1 MOHM, OR AT A RAIL (0 FOR VSS, 1 FOR VDD) THROUGH 10 KOHM
.param ty_level=-1
Bty ty_src 0 V = {ty_level} < 0 ? v(vcm_src) : {ty_level} * v(vdd)
Rty ty_src ty {ty_level < 0 ? 1MEG : 10k}

.control
set num_threads=1
save v(flag) v(vdd)
tran 4u 10m 0 4u
let supply = v(vdd)[length(v(vdd)) - 1]

* FLAG FROM THE END OF THE SUPPLY RAMP
meas tran late_max max v(flag) from=$&ramp_end to=10m
let late_peak_pct = 100 * late_max / supply
echo "late_peak_pct = $&late_peak_pct"

* FLAG BEFORE AND AFTER THE REFERENCE ARRIVES
meas tran absent_max max v(flag) from=$&ramp_end to=$&arrival
meas tran arrived_max max v(flag) from=$&arrival to=10m
let absent_peak_pct = 100 * absent_max / supply
let arrived_peak_pct = 100 * arrived_max / supply
echo "absent_peak_pct = $&absent_peak_pct"
echo "arrived_peak_pct = $&arrived_peak_pct"
.endc
.end
