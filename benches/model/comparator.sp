powerdetect model fit: comparator edges, gain ratio and delay
.include header.spice
.include cells.spice
.include params.spice

* The sweep moves THR - VCM about the signal level and the level changes only with THR at
* the top of the sweep, so FLAG is low across each change.
.param level_low=2m           $ AVGB - AVGA, first sweep
.param level_high=6m          $ AVGB - AVGA, second sweep
.param span=6m                $ THR - VCM swings level +- span
.param rate=0.2               $ mV/ms
.param t_settle=2m
.param t_half={2 * span / rate}
.param t_switch={t_settle + 2 * t_half}
.param t_stop={t_switch + 0.5m + 2 * t_half}
.csparam t_settle={t_settle} t_half={t_half} t_switch={t_switch} t_stop={t_stop}

* Second run: THR held above the falling edge, then stepped below the rising edge.
.param phase=0
.param thr_hold=10m
.param thr_small=0
.param thr_large=0
.param t_small=2m
.param t_large=6m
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
Vlevel level 0 PWL(0 {level_low} {t_switch} {level_low} {t_switch + 0.5m} {level_high})
Vsweep sweep 0 PWL(0 {span} {t_settle} {span} {t_settle + t_half} {-span} {t_switch} {span}
+ {t_switch + 0.5m} {span} {t_switch + 0.5m + t_half} {-span} {t_stop} {span})
Vsteps steps 0 PWL(0 {thr_hold} {t_small} {thr_hold} {t_small + 1u} {thr_small} {t_small + 2m} {thr_small}
+ {t_small + 2m + 1u} {thr_hold} {t_large} {thr_hold} {t_large + 1u} {thr_large})
Bthr thr_src 0 V = v(vcm_src) + ({phase} > 0.5 ? v(steps) : v(level) + v(sweep))
Bsigp sigp 0 V = {common_mode} + 0.5 * v(level)
Bsign sign 0 V = {common_mode} - 0.5 * v(level)

XCMP vdd 0 sigp sign thr vcm vbn flag pd_comparator
Cflag flag 0 20f

.control
set num_threads=1

* EDGES
tran 10u $&t_stop 0 10u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let threshold = v(thr) - v(vcm)
let t_low_top = t_settle + t_half
let t_high_start = t_switch + 0.5m
let t_high_top = t_high_start + t_half
meas tran low_rise_time when v(flag)=$&half rise=1 from=$&t_settle to=$&t_low_top
meas tran low_fall_time when v(flag)=$&half fall=1 from=$&t_low_top to=$&t_switch
meas tran high_rise_time when v(flag)=$&half rise=1 from=$&t_high_start to=$&t_high_top
meas tran high_fall_time when v(flag)=$&half fall=1 from=$&t_high_top to=$&t_stop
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
tran 1u 8m 0 1u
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
