powerdetect test mode, product sign in four quadrants and hysteresis
.include spice/pd_detector.spice
.include benches/fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

.param edge=100n

* QUADRANTS ++ +- -+ -- FOR 2 MS EACH, THEN ++ AGAIN
Vx x 0 PWL(0 40m 4m 40m {4m + edge} -40m 8m -40m {8m + edge} 40m)
Vy y 0 PWL(0 40m 2m 40m {2m + edge} -40m 4m -40m {4m + edge} 40m 6m 40m {6m + edge} -40m 8m -40m {8m + edge} 40m)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(x)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(x)
Vtest test_src 0 PWL(0 0 {ramp} {vdd})
Bty ty_src 0 V = v(vcm_src) + v(y)
Rty ty_src ty 10k

* THR AT VCM, THEN DOWN FROM +20 TO +2 MV AND BACK AT 0.5 MV/MS
Vsweep sweep 0 PWL(0 0 8m 0 {8m + edge} 20m 10m 20m 46m 2m 82m 20m)
Bthr thr_src 0 V = v(vcm_src) + v(sweep)

.control
set num_threads=1
save v(flag) v(vdd) v(sweep)
* On longer steps a comparator edge can throw the averager's poly resistors into their false
* solution of megavolts, which their saturating current never leaves.
tran 10u 82m 0 20u
let supply = v(vdd)[length(v(vdd)) - 1]
let high = 0.9 * supply
let low = 0.1 * supply

* SIGN IN EACH QUADRANT
meas tran flag_pp find v(flag) at=1.95m
meas tran flag_pm find v(flag) at=3.95m
meas tran flag_mp find v(flag) at=5.95m
meas tran flag_mm find v(flag) at=7.95m
let correct = 0
if flag_pp > high
  let correct = correct + 1
end
if flag_pm < low
  let correct = correct + 1
end
if flag_mp < low
  let correct = correct + 1
end
if flag_mm > high
  let correct = correct + 1
end
echo "correct = $&correct"

* HYSTERESIS IN QUADRANT ++
let half = supply / 2
meas tran sweep_rise when v(flag)=$&half rise=1 from=10m to=46m
meas tran sweep_fall when v(flag)=$&half fall=1 from=46m to=82m
meas tran thr_rise find v(sweep) at=$&sweep_rise
meas tran thr_fall find v(sweep) at=$&sweep_fall
let hysteresis_mv = 1e3 * (thr_fall - thr_rise)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
