pd_comparator trip points, hysteresis and gain ratio with mismatch, one seed a run
.include header.spice
.param MC_MM_SWITCH=1
.option seed=1
.include cells.spice

* SETTINGS
.param cm_drop=0.15           $ signal common mode below VDD
.param ref_offset=0           $ REF against VDD/2
.param thr_step=4m            $ THR - REF
.param thr_low=2m             $ THR - REF for the gain ratio
.param thr_high=6m
.param sweep_span=5m          $ wide enough for 4 sigma of offset
.param sweep_rate=0.05        $ mV/ms, lag below 0.05 mV

* TIMING
.param t_start=1m
.param t_sweep=2m
.param t_half={2 * sweep_span / sweep_rate}
.param t_top={t_sweep + t_half}
.param t_bottom={t_top + t_half}
.param t_thr_low={t_bottom + 0.3m}
.param t_thr_low_top={t_thr_low + t_half}
.param t_thr_low_bottom={t_thr_low_top + t_half}
.param t_thr_high={t_thr_low_bottom + 0.3m}
.param t_thr_high_top={t_thr_high + t_half}
.param t_thr_high_bottom={t_thr_high_top + t_half}
.param t_stop={t_thr_high_bottom + 0.1m}
.csparam t_start={t_start} t_sweep={t_sweep} t_top={t_top} t_bottom={t_bottom}
.csparam t_thr_low={t_thr_low} t_thr_low_top={t_thr_low_top} t_thr_low_bottom={t_thr_low_bottom}
.csparam t_thr_high={t_thr_high} t_thr_high_top={t_thr_high_top} t_thr_high_bottom={t_thr_high_bottom}
.csparam thr_low={thr_low} thr_high={thr_high}

* SUPPLY AND BIAS
Vvdd vdd 0 pwl(0 0 10u {vdd})
Ibias 0 vbn pwl(0 0 10u 10n)
XBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* The sweep runs against THR - REF, so SIGP - SIGN = THR - REF + sweep. THR moves
* only while the sweep sits at its bottom, away from every trip.
Vref ref 0 pwl(0 0 10u {vdd / 2 + ref_offset})
Vthr thr ref pwl(0 {thr_step} {t_bottom + 0.1m} {thr_step} {t_bottom + 0.2m} {thr_low}
+ {t_thr_low_bottom + 0.1m} {thr_low} {t_thr_low_bottom + 0.2m} {thr_high})
Vcm cm 0 pwl(0 0 {t_start} 0 {t_start + 0.2m} {vdd - cm_drop})
Vsweep sweep 0 pwl(0 {-thr_step} {t_start} {-thr_step} {t_start + 0.2m} {-sweep_span}
+ {t_sweep} {-sweep_span} {t_top} {sweep_span} {t_bottom} {-sweep_span}
+ {t_thr_low} {-sweep_span} {t_thr_low_top} {sweep_span} {t_thr_low_bottom} {-sweep_span}
+ {t_thr_high} {-sweep_span} {t_thr_high_top} {sweep_span} {t_thr_high_bottom} {-sweep_span})
Bsigp sigp 0 v = v(cm) + (v(thr) - v(ref) + v(sweep)) / 2
Bsign sign 0 v = v(cm) - (v(thr) - v(ref) + v(sweep)) / 2

XDUT vdd 0 sigp sign thr ref vbn out pd_comparator
Cflag out 0 20f

.tran 10u {t_stop} 0 10u

.control
set num_threads=1
save v(vdd) v(out) v(sigp) v(sign) v(thr) v(ref) i(Vvdd)
save @m.xdut.xmld2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmxd2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xmlf2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmxf2.msky130_fd_pr__pfet_01v8_lvt[id]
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

* POSITIVE FEEDBACK OF THE LOAD AT THE RISING TRIP
let id_diode = @m.xdut.xmld2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_cross_diode = @m.xdut.xmxd2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_first = @m.xdut.xmlf2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_cross_first = @m.xdut.xmxf2.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran at_id_diode find id_diode at=$&t_up
meas tran at_id_cross_diode find id_cross_diode at=$&t_up
meas tran at_id_first find id_first at=$&t_up
meas tran at_id_cross_first find id_cross_first at=$&t_up
let feedback_ratio = at_id_cross_diode / at_id_diode
let feedback_first = at_id_cross_first / at_id_first
if feedback_first > feedback_ratio
  let feedback_ratio = feedback_first
end
echo "feedback_ratio = $&feedback_ratio"

* GAIN RATIO
* Shift of the SIGP - SIGN trip against a 4 mV shift of THR - REF, from the
* middle of each hysteresis loop. Equal pair gains give 1.
let signal = v(sigp) - v(sign)
meas tran t_low_up when v(out)=$&half rise=1 from=$&t_thr_low to=$&t_thr_low_top
meas tran t_low_down when v(out)=$&half fall=1 from=$&t_thr_low_top to=$&t_thr_low_bottom
meas tran t_high_up when v(out)=$&half rise=1 from=$&t_thr_high to=$&t_thr_high_top
meas tran t_high_down when v(out)=$&half fall=1 from=$&t_thr_high_top to=$&t_thr_high_bottom
meas tran low_up find signal at=$&t_low_up
meas tran low_down find signal at=$&t_low_down
meas tran high_up find signal at=$&t_high_up
meas tran high_down find signal at=$&t_high_down
let trip_low_mv = 1e3 * (low_up + low_down) / 2
let trip_high_mv = 1e3 * (high_up + high_down) / 2
let gain_ratio = (trip_high_mv - trip_low_mv) / (1e3 * (thr_high - thr_low))
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "gain_ratio = $&gain_ratio"
.endc
.end
