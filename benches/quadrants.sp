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

* THR SWEEP IN QUADRANT ++
* A fast sweep from +20 to +2 mV and back finds both trips, and two track-and-hold nodes keep
* THR - VCM where FLAG crossed. Each trip is then crossed again at slow_rate, from 0.8 mV
* outside the fast estimate, so the lag of the comparator stays below 0.05 mV. The fast
* sweep overshoots each trip by its lag, so a window that starts 0.8 mV back holds its trip.
.param fast_rate=1            $ mV/ms
.param slow_rate=0.02         $ mV/ms
.param sweep_time={18m / fast_rate}
.param window_time={1m / slow_rate}
.param fast_down={8m + edge}
.param fast_up={fast_down + sweep_time}
.param rise_window={fast_up + sweep_time}
.param fall_window={rise_window + 1m + window_time}
.param stop_time={fall_window + 1m + window_time}
* The 1 Tohm resistors give the hold nodes a path to ground for the operating point.
Vfast fast 0 PWL(0 0 8m 0 {fast_down} 20m {fast_up} 2m {rise_window} 20m)
Btrack_rise 0 rise_estimate I = 1m * (v(fast) - v(rise_estimate))
+ * (time > {fast_down} && time < {fast_up} && v(flag) < v(vdd) / 2 ? 1 : 0)
Crise rise_estimate 0 1n
Rrise rise_estimate 0 1T
Btrack_fall 0 fall_estimate I = 1m * (v(fast) - v(fall_estimate))
+ * (time > {fast_down} && time < {rise_window} && (time < {fast_up} || v(flag) > v(vdd) / 2) ? 1 : 0)
Cfall fall_estimate 0 1n
Rfall fall_estimate 0 1T
Bsweep sweep 0 V = time < {rise_window} ? v(fast)
+ : time < {fall_window} ? v(rise_estimate) + 0.8m - {slow_rate} * max(time - {rise_window} - 1m, 0)
+ : v(fall_estimate) - 0.8m + {slow_rate} * max(time - {fall_window} - 1m, 0)
Bthr thr_src 0 V = v(vcm_src) + v(sweep)
.csparam rise_window={rise_window} fall_window={fall_window} stop_time={stop_time}

.control
set num_threads=1
save v(flag) v(vdd) v(sweep)
* On longer steps a comparator edge can throw the averager's poly resistors into their false
* solution of megavolts, which their saturating current never leaves.
tran 10u $&stop_time 0 20u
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

* HYSTERESIS IN QUADRANT ++, SLOW WINDOWS
let half = supply / 2
meas tran sweep_rise when v(flag)=$&half rise=1 from=$&rise_window to=$&fall_window
meas tran sweep_fall when v(flag)=$&half fall=1 from=$&fall_window to=$&stop_time
meas tran thr_rise find v(sweep) at=$&sweep_rise
meas tran thr_fall find v(sweep) at=$&sweep_fall
let trip_rise_mv = 1e3 * thr_rise
let trip_fall_mv = 1e3 * thr_fall
let hysteresis_mv = trip_fall_mv - trip_rise_mv
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
