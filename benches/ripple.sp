powerdetect rising FLAG edges with supply ripple, amplitude step across the trip
.include spice/pd_detector.spice
.include benches/fixture.spice

* AMPLITUDE STEP
.param step_peak=60m
* 20 mV peak from power-up, then step_peak from a zero crossing of the 5 kHz sine, so AVGB - AVGA
* crosses the trip on the averager's time constant.
Vpeak peak 0 PWL(0 20m 2.1m 20m 2.1001m {step_peak})
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Vvcm_offset vcm_src vcm_mid 0
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
Rty vcm_src ty 1MEG

.control
set num_threads=1
save v(flag) v(vdd)
tran 1u 6.1m 0 1u
let supply = v(vdd)[length(v(vdd)) - 1]

* RISING EDGES AFTER THE SUPPLY RAMP
* The half-supply threshold is fixed, so the ripple itself does not count as an edge.
let half = supply / 2
let high = v(flag) gt half
let count = length(high)
let rising = high[1,count - 1] gt high[0,count - 2]
let ripple_edges = mean(rising) * (count - 1)
echo "ripple_edges = $&ripple_edges"
meas tran final_flag find v(flag) at=6m
let final_pct = 100 * final_flag / supply
echo "final_pct = $&final_pct"
.endc
.end
