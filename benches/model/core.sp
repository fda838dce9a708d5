powerdetect model fit: squarer transfer, averager step and high-frequency loss
.include header.spice
.include cells.spice

* The squarer runs in normal mode behind the front end's 50 kohm, so its gain is taken from
* the source voltage, front-end loss included. The comparator is its load.
.param vcm={vdd / 2}
.param phase=0                $ 0 slow ramp of X, 1 step, 2 sine
.param x_step=60m             $ X after the averager step
.param sine_peak=60m
.param sine_frequency=1k
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Vthr thr 0 {vcm + 4m}
Iref iref 0 10n
Rref iref 0 1G
Vtest test 0 0
Rty vcm ty 1MEG

* FRONT END
* X ramps slowly rather than in a DC sweep, which with the extracted core lands on a false
* operating point at some steps. The even part of the transfer cancels the averager's lag.
Vramp ramp 0 PWL(0 -100m 5m -100m 105m 100m)
Vstep step 0 PULSE(0 {x_step} 0.1m 1u 1u 1 2)
Vsine sine 0 SIN(0 {sine_peak} {sine_frequency})
Bx x 0 V = {phase} < 0.5 ? v(ramp) : ({phase} < 1.5 ? v(step) : v(sine))
Binp inp_src 0 V = {vcm} + 0.5 * v(x)
Binn inn_src 0 V = {vcm} - 0.5 * v(x)
Rinp inp_src inp 50k
Cinp inp 0 1p
Rinn inn_src inn 50k
Cinn inn 0 1p

* DETECTOR BLOCKS
XBIAS vdd 0 iref vbp vbn pd_bias
XMUX vdd 0 test inp ty y pd_testmux
XCORE vdd 0 inp inn y outa outb gna gnb gpa gpb vbp vbn pd_mult_core
XWELLS vdd 0 gna gnb gpa gpb pd_mult_wells
XAVG outa outb avga avgb 0 pd_averager
XCMP vdd 0 avgb avga thr vcm vbn flag pd_comparator
CWY y 0 20f
CWOA outa 0 10f
CWOB outb 0 10f
CWAA avga 0 15f
CWAB avgb 0 15f
Cflag flag 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSFER
tran 20u 105m
let d = v(outb) - v(outa)
let cm = (v(avgb) + v(avga)) / 2
let ramp_x = v(x)
wrdata core_ramp.txt ramp_x d cm
echo "ramp_start_ms = 5"

* AVERAGER STEP, SUPPLY AND REFERENCE PIN AT ZERO INPUT
alterparam phase=1
reset
tran 2u 3m
let d = v(avgb) - v(avga)
wrdata core_step.txt d
meas tran supply avg i(Vvdd) from=50u to=100u
let drop = v(vdd) - v(iref)
meas tran iref_drop find drop at=100u
let supply_na = -1e9 * supply
let iref_drop_mv = 1e3 * iref_drop
echo "supply_na = $&supply_na"
echo "iref_drop_mv = $&iref_drop_mv"

* SINE AT 1 AND 20 KHZ
* The mean of AVGB - AVGA over whole periods, once the averager has settled, shows the loss
* of the squarer's own pole.
alterparam phase=2
echo "sine_peak_mv = 60"
reset
tran 1u 4m
let d = v(avgb) - v(avga)
meas tran mean_low avg d from=2m to=4m
let mean_low_mv = 1e3 * mean_low
echo "mean_low_mv = $&mean_low_mv"
alterparam sine_frequency=20k
reset
tran 0.5u 4m
let d = v(avgb) - v(avga)
meas tran mean_high avg d from=2m to=4m
let mean_high_mv = 1e3 * mean_high
echo "mean_high_mv = $&mean_high_mv"
echo "core_fit_complete"
.endc
.end
