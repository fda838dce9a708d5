powerdetect DC trip of each input polarity, release and hysteresis
.include spice/pd_detector.spice
.include benches/fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* DIFFERENTIAL DC INPUT X
* Each polarity ramps up past the window at 1 mV/ms, back to zero and holds there.
Vx x 0 PWL(0 0 2m 0 2.01m 10m 72m 80m 152m 0 157m 0 157.01m -10m 227m -80m 307m 0 312m 0)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(x)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(x)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
Vty ty_src vcm_src 0
Rty ty_src ty 1MEG
Bdiff diff 0 V = v(xdut.avgb) - v(xdut.avga)

.control
set num_threads=1
save v(flag) v(vdd) v(x) v(diff)
* On longer steps a comparator edge can throw the averager's poly resistors into their false
* solution of megavolts, which their saturating current never leaves.
tran 10u 312m 0 10u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low = 0.2 * half

* A run that reached that false solution has no figures.
meas tran diff_max max v(diff)
meas tran diff_min min v(diff)
if diff_max > 0.1 | diff_min < -0.1
  echo "error: AVGB - AVGA left the range of the averager, no figures"
  quit 1
end

* A failed measure keeps its old value, so every one starts at -1.
let pos_rise = -1
let pos_fall = -1
let neg_rise = -1
let neg_fall = -1
let in_window = 0
let released = 1
let hysteresis_min_mv = 1e3
let hysteresis_max_mv = -1e3

* POSITIVE POLARITY
meas tran pos_rise when v(flag)=$&half rise=1 from=2m to=152m
meas tran pos_fall when v(flag)=$&half fall=1 from=2m to=157m
meas tran pos_end find v(flag) at=156.9m
if pos_end > low
  let released = 0
end
if pos_rise > 0
  meas tran pos_x find v(x) at=$&pos_rise
  let dc_trip_pos_mv = 1e3 * pos_x
  echo "dc_trip_pos_mv = $&dc_trip_pos_mv"
  if pos_fall > pos_rise
    meas tran pos_diff_rise find v(diff) at=$&pos_rise
    meas tran pos_diff_fall find v(diff) at=$&pos_fall
    let hysteresis = 1e3 * (pos_diff_rise - pos_diff_fall)
    echo "hysteresis_pos_mv = $&hysteresis"
    let hysteresis_min_mv = hysteresis
    let hysteresis_max_mv = hysteresis
  end
end

* NEGATIVE POLARITY
meas tran neg_rise when v(flag)=$&half rise=1 from=157m to=307m
meas tran neg_fall when v(flag)=$&half fall=1 from=157m to=312m
meas tran neg_end find v(flag) at=311.9m
if neg_end > low
  let released = 0
end
if neg_rise > 0
  meas tran neg_x find v(x) at=$&neg_rise
  let dc_trip_neg_mv = -1e3 * neg_x
  echo "dc_trip_neg_mv = $&dc_trip_neg_mv"
  if neg_fall > neg_rise
    meas tran neg_diff_rise find v(diff) at=$&neg_rise
    meas tran neg_diff_fall find v(diff) at=$&neg_fall
    let hysteresis = 1e3 * (neg_diff_rise - neg_diff_fall)
    echo "hysteresis_neg_mv = $&hysteresis"
    if hysteresis < hysteresis_min_mv
      let hysteresis_min_mv = hysteresis
    end
    if hysteresis > hysteresis_max_mv
      let hysteresis_max_mv = hysteresis
    end
  end
end

* WINDOW OF 18 TO 71 MV
if pos_rise > 0 & neg_rise > 0
  if dc_trip_pos_mv >= 18 & dc_trip_pos_mv <= 71 & dc_trip_neg_mv >= 18 & dc_trip_neg_mv <= 71
    let in_window = 1
  end
end
echo "in_window = $&in_window"
echo "released = $&released"
let in_window_released = in_window * released
echo "in_window_released = $&in_window_released"
if pos_fall > pos_rise & neg_fall > neg_rise & pos_rise > 0 & neg_rise > 0
  echo "hysteresis_min_mv = $&hysteresis_min_mv"
  echo "hysteresis_max_mv = $&hysteresis_max_mv"
end
.endc
.end
