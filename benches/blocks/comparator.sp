pd_comparator trip points, hysteresis, gain ratio, delay, supply and start-up
.include header.spice
.include cells.spice

* SETTINGS
.param cm_drop=0.15           $ signal common mode below VDD
.param ref_offset=0           $ REF against VDD/2
.param thr_step=4m            $ THR - REF
.param thr_low=2m             $ THR - REF for the gain ratio
.param thr_high=6m
.param sweep_span=2.5m        $ SIGP - SIGN swings thr_step +- sweep_span
.param sweep_rate=0.025       $ mV/ms, lag below 0.05 mV at every corner
.param step_height=6m         $ SIGP - SIGN after the step, above THR - REF

* TIMING
.param t_start=1m             $ start-up check, averager still discharged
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
.param t_step={t_thr_high_bottom + 0.3m}
.param t_stop={t_step + 1.5m}
.csparam t_start={t_start} t_sweep={t_sweep} t_top={t_top} t_bottom={t_bottom}
.csparam t_thr_low={t_thr_low} t_thr_low_top={t_thr_low_top} t_thr_low_bottom={t_thr_low_bottom}
.csparam t_thr_high={t_thr_high} t_thr_high_top={t_thr_high_top} t_thr_high_bottom={t_thr_high_bottom}
.csparam t_step={t_step} t_stop={t_stop} thr_low={thr_low} thr_high={thr_high}

* SUPPLY AND BIAS
Vvdd vdd 0 pwl(0 0 10u {vdd})
Ibias 0 vbn pwl(0 0 10u 10n)
XBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* The sweep runs against THR - REF, so SIGP - SIGN = THR - REF + sweep. THR moves
* only while the sweep sits at its bottom, away from every trip.
Vref ref 0 pwl(0 0 10u {vdd / 2 + ref_offset})
Vthr thr ref pwl(0 {thr_step} {t_bottom + 0.1m} {thr_step} {t_bottom + 0.2m} {thr_low}
+ {t_thr_low_bottom + 0.1m} {thr_low} {t_thr_low_bottom + 0.2m} {thr_high}
+ {t_thr_high_bottom + 0.1m} {thr_high} {t_thr_high_bottom + 0.2m} {thr_step})
Vcm cm 0 pwl(0 0 {t_start} 0 {t_start + 0.2m} {vdd - cm_drop})
Vsweep sweep 0 pwl(0 {-thr_step} {t_start} {-thr_step} {t_start + 0.2m} {-sweep_span}
+ {t_sweep} {-sweep_span} {t_top} {sweep_span} {t_bottom} {-sweep_span}
+ {t_thr_low} {-sweep_span} {t_thr_low_top} {sweep_span} {t_thr_low_bottom} {-sweep_span}
+ {t_thr_high} {-sweep_span} {t_thr_high_top} {sweep_span} {t_thr_high_bottom} {-sweep_span}
+ {t_step} {-sweep_span} {t_step + 1u} {step_height})
Bsigp sigp 0 v = v(cm) + (v(thr) - v(ref) + v(sweep)) / 2
Bsign sign 0 v = v(cm) - (v(thr) - v(ref) + v(sweep)) / 2

XDUT vdd 0 sigp sign thr ref vbn out pd_comparator
Cflag out 0 20f

* NO BIAS
* A second comparator with its VBN diode unfed and its own supply sees THR - REF and no
* signal, as the detector does while its reference is late.
Vvdd0 vdd0 0 pwl(0 0 10u {vdd})
XNOBIAS vbn0 vbn0 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUT0 vdd0 0 cm cm thr ref vbn0 out0 pd_comparator
Cflag0 out0 0 20f

.tran 10u {t_stop} 0 10u

.control
set num_threads=1
save v(vdd) v(out) v(sigp) v(sign) v(thr) v(ref) i(Vvdd) v(out0)
save v(xdut.diode) v(xdut.first) v(xdut.well) v(xdut.sigtail) v(xdut.thrtail) v(xdut.latchd) v(xdut.latchf)
save @m.xdut.xmld2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmxd2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xmlf2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmxf2.msky130_fd_pr__pfet_01v8_lvt[id]
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let input = v(sigp) - v(sign) - (v(thr) - v(ref))

* START-UP
* The peak includes the ramp itself, where OUT follows a fraction of the rising supply.
meas tran startup_out find v(out) at=$&t_start
meas tran startup_peak max v(out) from=0 to=$&t_start
let startup_out_mv = 1e3 * startup_out
let startup_peak_mv = 1e3 * startup_peak
let startup_low = startup_peak lt 0.5 * half
echo "startup_out_mv = $&startup_out_mv"
echo "startup_peak_mv = $&startup_peak_mv"
echo "startup_low = $&startup_low"

* SUPPLY, OUT LOW AND HIGH
let t_low = t_sweep - 0.5m
let t_high = t_stop - 0.2m
meas tran supply_low avg i(Vvdd) from=$&t_low to=$&t_sweep
meas tran supply_high avg i(Vvdd) from=$&t_high to=$&t_stop
let supply_na = -1e9 * supply_low
let supply_high_na = -1e9 * supply_high
echo "supply_na = $&supply_na"
echo "supply_high_na = $&supply_high_na"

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

* LOAD AT THE RISING TRIP
* FIRST sits within a few mV of DIODE there, so the load devices run at nearly one current
* density and the ratio of cross-coupled to diode current is the ratio of their
* transconductances, the positive feedback of the load.
let supply = v(vdd)[length(v(vdd)) - 1]
let diode_drop = supply - v(xdut.diode)
let signal_drain = v(xdut.diode) - v(xdut.sigtail)
let threshold_drain = v(xdut.diode) - v(xdut.thrtail)
let well_gap = v(xdut.well) - v(xdut.diode)
let id_diode = @m.xdut.xmld2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_cross_diode = @m.xdut.xmxd2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_first = @m.xdut.xmlf2.msky130_fd_pr__pfet_01v8_lvt[id]
let id_cross_first = @m.xdut.xmxf2.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran at_diode_drop find diode_drop at=$&t_up
meas tran at_signal_drain find signal_drain at=$&t_up
meas tran at_threshold_drain find threshold_drain at=$&t_up
meas tran at_signal_tail find v(xdut.sigtail) at=$&t_up
meas tran at_threshold_tail find v(xdut.thrtail) at=$&t_up
meas tran at_well_gap find well_gap at=$&t_up
meas tran at_id_diode find id_diode at=$&t_up
meas tran at_id_cross_diode find id_cross_diode at=$&t_up
meas tran at_id_first find id_first at=$&t_up
meas tran at_id_cross_first find id_cross_first at=$&t_up
let load_vsd_mv = 1e3 * at_diode_drop
let pair_vds_mv = 1e3 * at_signal_drain
let threshold_pair_vds_mv = 1e3 * at_threshold_drain
let tail_vds_mv = 1e3 * at_signal_tail
let threshold_tail_vds_mv = 1e3 * at_threshold_tail
let well_above_drain_mv = 1e3 * at_well_gap
let feedback_ratio = at_id_cross_diode / at_id_diode
let feedback_first = at_id_cross_first / at_id_first
if feedback_first > feedback_ratio
  let feedback_ratio = feedback_first
end
echo "load_vsd_mv = $&load_vsd_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "threshold_pair_vds_mv = $&threshold_pair_vds_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "threshold_tail_vds_mv = $&threshold_tail_vds_mv"
echo "well_above_drain_mv = $&well_above_drain_mv"
echo "feedback_ratio = $&feedback_ratio"

* DECISION STAGE
* Shortly before the rising trip the latch holds its OUT-low state, LATCHF high. The pfet copies
* M2D and M2F see VDD less the latch node on their drains.
let t_before = t_up - 0.3m
meas tran at_latch_high find v(xdut.latchf) at=$&t_before
meas tran at_latch_low find v(xdut.latchd) at=$&t_before
let latch_high_mv = 1e3 * at_latch_high
let latch_low_mv = 1e3 * at_latch_low
let decision_vsd_mv = 1e3 * (supply - at_latch_high)
echo "latch_high_mv = $&latch_high_mv"
echo "latch_low_mv = $&latch_low_mv"
echo "decision_vsd_mv = $&decision_vsd_mv"

* NO BIAS, FROM THE END OF THE SUPPLY RAMP
meas tran nobias_max max v(out0) from=10u to=$&t_stop
let nobias_out_pct = 100 * nobias_max / supply
echo "nobias_out_pct = $&nobias_out_pct"

* STEP PAST THE TRIP
meas tran t_rise when v(out)=$&half rise=1 from=$&t_step
meas tran final find input at=$&t_high
let delay_us = 1e6 * (t_rise - t_step)
let step_past_trip_mv = 1e3 * final - trip_up_mv
echo "delay_us = $&delay_us"
echo "step_past_trip_mv = $&step_past_trip_mv"
.endc
.end
