powerdetect response to amplitude steps, quiet level and power
.include spice/pd_detector.spice
.include benches/fixture.spice

* VCM LAW
.param vcm_offset=0
Vvcm_offset vcm_src vcm_mid {vcm_offset}

* AMPLITUDE STEPS
* Steps fall on zero crossings of the 5 kHz sine.
Vpeak peak 0 PWL(0 20m 2.1m 20m 2.1001m 100m 5.1m 100m 5.1001m 20m)
Binp inp_src 0 V = v(vcm_src) + 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Binn inn_src 0 V = v(vcm_src) - 0.5 * v(peak) * sin(6.283185307 * 5k * time)
Vthr thr_src vcm_src {thr_offset}
Vtest test_src 0 0
* TY HELD AT VCM THROUGH 1 MOHM, OR AT A RAIL (0 FOR VSS, 1 FOR VDD) THROUGH 10 KOHM
.param ty_level=-1
Bty ty_src 0 V = {ty_level} < 0 ? v(vcm_src) : {ty_level} * v(vdd)
Rty ty_src ty {ty_level < 0 ? 1MEG : 10k}

.control
set num_threads=1
save v(flag) v(vdd) i(Vvdd)
tran 4u 8.1m 0 4u
let supply = v(vdd)[length(v(vdd)) - 1]

* QUIET AT 20 MV PEAK FROM POWER-UP
meas tran quiet_max max v(flag) from=10u to=2.01m
let quiet_peak_pct = 100 * quiet_max / supply
echo "quiet_peak_pct = $&quiet_peak_pct"

* RISE AFTER THE STEP TO 100 MV PEAK
let high = 0.9 * supply
meas tran rise_time when v(flag)=$&high rise=1 from=2.1m
let rise_ms = 1e3 * (rise_time - 2.1m)
echo "rise_ms = $&rise_ms"

* RELEASE AFTER THE STEP BACK TO 20 MV PEAK
meas tran release_max max v(flag) from=7.1m to=8.1m
let release_pct = 100 * release_max / supply
echo "release_pct = $&release_pct"

* POWER WITH FLAG LOW AND HIGH
meas tran current_low avg i(Vvdd) from=1m to=2m
meas tran current_high avg i(Vvdd) from=4m to=5m
let power_low = -1e6 * supply * current_low
let power_high = -1e6 * supply * current_high
let power_uw = power_low
if power_high > power_low
  let power_uw = power_high
end
echo "power_low_uw = $&power_low"
echo "power_high_uw = $&power_high"
echo "power_uw = $&power_uw"
.endc
.end
