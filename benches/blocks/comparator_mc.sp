pd_comparator trip points and hysteresis with mismatch, one seed a run
.include header.spice
.param MC_MM_SWITCH=1
.option seed=1
.include cells.spice

* SETTINGS
.param cm_drop=0.15           $ signal common mode below VDD
.param ref_offset=0           $ REF against VDD/2
.param thr_step=4m            $ THR - REF
.param sweep_span=5m          $ wide enough for 4 sigma of offset
.param sweep_rate=0.025       $ mV/ms, lag below 0.05 mV

* TIMING
.param t_start=1m
.param t_sweep=2m
.param t_half={2 * sweep_span / sweep_rate}
.param t_top={t_sweep + t_half}
.param t_bottom={t_top + t_half}
.param t_stop={t_bottom + 0.1m}
.csparam t_start={t_start} t_sweep={t_sweep} t_top={t_top} t_bottom={t_bottom}

* SUPPLY AND BIAS
Vvdd vdd 0 pwl(0 0 10u {vdd})
Ibias 0 vbn pwl(0 0 10u 10n)
XBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
Vref ref 0 pwl(0 0 10u {vdd / 2 + ref_offset})
Vthr thr ref {thr_step}
Vcm cm 0 pwl(0 0 {t_start} 0 {t_start + 0.2m} {vdd - cm_drop})
Vdiff diff 0 pwl(0 0 {t_start} 0 {t_start + 0.2m} {thr_step - sweep_span}
+ {t_sweep} {thr_step - sweep_span} {t_top} {thr_step + sweep_span} {t_bottom} {thr_step - sweep_span})
Bsigp sigp 0 v = v(cm) + v(diff) / 2
Bsign sign 0 v = v(cm) - v(diff) / 2

XDUT vdd 0 sigp sign thr ref vbn out pd_comparator
Cflag out 0 20f

.tran 10u {t_stop} 0 10u

.control
set num_threads=1
save v(vdd) v(out) v(sigp) v(sign) v(thr) v(ref) i(Vvdd)
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let input = v(sigp) - v(sign) - (v(thr) - v(ref))

* START-UP
meas tran startup_peak max v(out) from=0 to=$&t_start
let startup_peak_mv = 1e3 * startup_peak
let startup_low = startup_peak lt 0.5 * half
echo "startup_peak_mv = $&startup_peak_mv"
echo "startup_low = $&startup_low"

* SUPPLY, OUT LOW
let t_low = t_sweep - 0.5m
meas tran supply_low avg i(Vvdd) from=$&t_low to=$&t_sweep
let supply_na = -1e9 * supply_low
echo "supply_na = $&supply_na"

* TRIP POINTS
meas tran t_up when v(out)=$&half rise=1 from=$&t_sweep to=$&t_top
meas tran t_down when v(out)=$&half fall=1 from=$&t_top to=$&t_bottom
meas tran up find input at=$&t_up
meas tran down find input at=$&t_down
let trip_up_mv = 1e3 * up
let trip_down_mv = 1e3 * down
let hysteresis_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
