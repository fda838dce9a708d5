powerdetect core source and sink headroom at the trip's X = +-50 mV
.include spice/pd_detector.spice
.include benches/fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* DC INPUT, +50 MV THEN -50 MV
* Half A's inputs sit at VCM + X/2, so each polarity takes one side of the core to its limit.
.param x_dc=50m
Vx x 0 PWL(0 {x_dc} 1m {x_dc} 1.01m {-x_dc} 2m {-x_dc})
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(x)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(x)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
Rty vcm_src ty 1MEG
Bkelvin kelvin 0 V = temper + 273.15

.control
set num_threads=1
save v(vdd) v(kelvin) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb)
tran 4u 2m 0 4u

* LOWEST LEVEL OVER THE LAST 0.3 MS OF EACH POLARITY
let source_a = v(vdd) - v(xdut.gna)
let source_b = v(vdd) - v(xdut.gnb)
meas tran source_a_pos min source_a from=0.7m to=1m
meas tran source_b_pos min source_b from=0.7m to=1m
meas tran sink_a_pos min v(xdut.gpa) from=0.7m to=1m
meas tran sink_b_pos min v(xdut.gpb) from=0.7m to=1m
meas tran source_a_neg min source_a from=1.7m to=2m
meas tran source_b_neg min source_b from=1.7m to=2m
meas tran sink_a_neg min v(xdut.gpa) from=1.7m to=2m
meas tran sink_b_neg min v(xdut.gpb) from=1.7m to=2m

let source = source_a_pos
if source_b_pos < source
  let source = source_b_pos
end
if source_a_neg < source
  let source = source_a_neg
end
if source_b_neg < source
  let source = source_b_neg
end
let sink = sink_a_pos
if sink_b_pos < sink
  let sink = sink_b_pos
end
if sink_a_neg < sink
  let sink = sink_a_neg
end
if sink_b_neg < sink
  let sink = sink_b_neg
end

* IN UNITS OF U_T AT THE RUN'S TEMPERATURE
let ut = 8.617333e-5 * v(kelvin)[length(v(kelvin)) - 1]
let source_ut = source / ut
let sink_ut = sink / ut
let headroom_ut = source_ut
if sink_ut < headroom_ut
  let headroom_ut = sink_ut
end
echo "source_ut = $&source_ut"
echo "sink_ut = $&sink_ut"
echo "headroom_ut = $&headroom_ut"
.endc
.end
