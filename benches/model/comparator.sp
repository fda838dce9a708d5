powerdetect model fit: comparator edges, gain ratio and delay
.include header.spice
.include cells.spice
.include params.spice

* The sweep moves THR - VCM about the signal level, and the level changes only with THR at
* the top, so FLAG is low across each change. At each level a fast sweep down and up finds
* both edges, two track-and-hold nodes keep THR - VCM where FLAG crossed, and each edge is then
* crossed again at slow_rate from back_off outside the fast estimate. The fast sweep overshoots
* each edge by the comparator's lag, less than back_off.
.param level_low=2m           $ AVGB - AVGA, first level
.param level_high=6m          $ AVGB - AVGA, second level
.param span=6m                $ fast sweep of THR - VCM, level +- span
.param fast_rate=1            $ mV/ms
.param slow_rate=0.02         $ mV/ms
.param back_off=1.2m
.param t_settle=2m
.param t_fast={2 * span / fast_rate}
.param t_window={1m + 4 * back_off / 3 / slow_rate}
.param t_level={2 * t_fast + 2 * t_window}
.param t_switch={t_settle + t_level}
.param t_stop={t_switch + 0.5m + t_level}
.csparam t_settle={t_settle} t_fast={t_fast} t_window={t_window} t_switch={t_switch} t_stop={t_stop}

* Second run: THR held above the falling edge, then stepped below the rising edge.
.param phase=0
.param thr_hold=10m
.param thr_small=0
.param thr_large=0
.param t_small=2m
.param t_large=8m
.csparam t_small={t_small} t_large={t_large}

* SUPPLY, BIAS, REFERENCES
Vvdd vdd 0 PWL(0 0 10u {vdd})
Iref iref 0 PWL(0 0 10u 10n)
Rref iref 0 1G
XBIAS vdd 0 iref vbp vbn pd_bias
Vvcm vcm_src 0 PWL(0 0 10u {vdd / 2})
Rvcm vcm_src vcm 100k
Rthr thr_src thr 100k

* STIMULUS
* Each level starts at t0 with THR - VCM at level + span. Hold nodes follow the fast sweep
* until FLAG rises on the way down, or falls on the way up, and keep that point; the 1 Tohm
* resistors give them a path to ground for the operating point.
.param t0_high={t_switch + 0.5m}
Vlevel level 0 PWL(0 {level_low} {t_switch} {level_low} {t0_high} {level_high})
Bfast fast 0 V = {span} - {fast_rate} * max(min(time - (time < {t0_high} ? {t_settle} : {t0_high}), {t_fast}), 0)
+ + {fast_rate} * max(min(time - (time < {t0_high} ? {t_settle} : {t0_high}) - {t_fast}, {t_fast}), 0)
Bphase phase_time 0 V = time - (time < {t0_high} ? {t_settle} : {t0_high})
Btrack_rise 0 rise_estimate I = 1m * (v(fast) - v(rise_estimate))
+ * (v(phase_time) > 0 && v(phase_time) < {t_fast} && v(flag) < v(vdd) / 2 ? 1 : 0)
Crise rise_estimate 0 1n
Rrise rise_estimate 0 1T
Btrack_fall 0 fall_estimate I = 1m * (v(fast) - v(fall_estimate))
+ * (v(phase_time) > 0 && v(phase_time) < 2 * {t_fast} && (v(phase_time) < {t_fast} || v(flag) > v(vdd) / 2) ? 1 : 0)
Cfall fall_estimate 0 1n
Rfall fall_estimate 0 1T
Bsweep sweep 0 V = v(phase_time) < 2 * {t_fast} ? v(fast)
+ : v(phase_time) < 2 * {t_fast} + {t_window} ? v(rise_estimate) + {back_off}
+   - {slow_rate} * max(v(phase_time) - 2 * {t_fast} - 1m, 0)
+ : v(fall_estimate) - {back_off} + {slow_rate} * max(v(phase_time) - 2 * {t_fast} - {t_window} - 1m, 0)
Vsteps steps 0 PWL(0 {thr_hold} {t_small} {thr_hold} {t_small + 1u} {thr_small} {t_small + 3m} {thr_small}
+ {t_small + 3m + 1u} {thr_hold} {t_large} {thr_hold} {t_large + 1u} {thr_large})
Bthr thr_src 0 V = v(vcm_src) + ({phase} > 0.5 ? v(steps) : v(level) + v(sweep))
Bsigp sigp 0 V = {common_mode} + 0.5 * v(level)
Bsign sign 0 V = {common_mode} - 0.5 * v(level)

XCMP vdd 0 sigp sign thr vcm vbn flag pd_comparator
Cflag flag 0 20f

.control
set num_threads=1

* EDGES, SLOW WINDOWS
* Steps of up to 50 us move THR by 1 uV on the slow windows.
tran 10u $&t_stop 0 50u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let threshold = v(thr) - v(vcm)
let t0_high = t_switch + 0.5m
let low_rise_start = t_settle + 2 * t_fast
let low_fall_start = low_rise_start + t_window
let high_rise_start = t0_high + 2 * t_fast
let high_fall_start = high_rise_start + t_window
meas tran low_rise_time when v(flag)=$&half rise=1 from=$&low_rise_start to=$&low_fall_start
meas tran low_fall_time when v(flag)=$&half fall=1 from=$&low_fall_start to=$&t_switch
meas tran high_rise_time when v(flag)=$&half rise=1 from=$&high_rise_start to=$&high_fall_start
meas tran high_fall_time when v(flag)=$&half fall=1 from=$&high_fall_start to=$&t_stop
meas tran low_rise find threshold at=$&low_rise_time
meas tran low_fall find threshold at=$&low_fall_time
meas tran high_rise find threshold at=$&high_rise_time
meas tran high_fall find threshold at=$&high_fall_time
let low_rise_mv = 1e3 * low_rise
let low_fall_mv = 1e3 * low_fall
let high_rise_mv = 1e3 * high_rise
let high_fall_mv = 1e3 * high_fall
echo "level_low_mv = 2"
echo "level_high_mv = 6"
echo "low_rise_mv = $&low_rise_mv"
echo "low_fall_mv = $&low_fall_mv"
echo "high_rise_mv = $&high_rise_mv"
echo "high_fall_mv = $&high_fall_mv"

* DELAY AFTER A STEP PAST THE RISING EDGE
let small_overdrive = 0.5m
let large_overdrive = 2m
let hold = low_fall + 1m
let small = low_rise - small_overdrive
let large = low_rise - large_overdrive
let small_overdrive_mv = 1e3 * small_overdrive
let large_overdrive_mv = 1e3 * large_overdrive
echo "small_overdrive_mv = $&small_overdrive_mv"
echo "large_overdrive_mv = $&large_overdrive_mv"
alterparam phase=1
alterparam thr_hold=$&hold
alterparam thr_small=$&small
alterparam thr_large=$&large
reset
tran 1u 11m 0 1u
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran small_time when v(flag)=$&half rise=1 from=$&t_small
meas tran large_time when v(flag)=$&half rise=1 from=$&t_large
let small_delay_us = 1e6 * (small_time - t_small)
let large_delay_us = 1e6 * (large_time - t_large)
echo "small_delay_us = $&small_delay_us"
echo "large_delay_us = $&large_delay_us"
echo "comparator_fit_complete"
.endc
.end
