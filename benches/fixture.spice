* powerdetect bench fixture
* The deck supplies vcm_src from vcm_mid, and inp_src, inn_src, thr_src, test_src and ty_src.

* SETTINGS
.param thr_offset=3.6m
.param ramp=10u
.param iref_delay=0
.param iref_rise={ramp}        $ rise time of the reference current
.param ref_resistance=1G      $ leak across the IREF pin, 1e15 for a pin left open
.param ripple=0                $ peak supply ripple, from the end of the ramp
.param ripple_frequency=1k

XDUT vdd 0 inp inn vcm thr iref test ty flag pd_detector

* SUPPLY AND REFERENCES
Vvdd vdd supply_ripple PWL(0 0 {ramp} {vdd})
Vripple supply_ripple 0 SIN(0 {ripple} {ripple_frequency} {ramp})
Vvcm vcm_mid 0 PWL(0 0 {ramp} {vdd / 2})
Rvcm vcm_src vcm 100k
Rthr thr_src thr 100k
Iref iref 0 PWL({iref_delay} 0 {iref_delay + iref_rise} 10n)
Rref iref 0 {ref_resistance}

* FRONT END
Rinp inp_src inp 50k
Cinp inp 0 1p
Rinn inn_src inn 50k
Cinn inn 0 1p

* TEST MODE
Rtest test_src test 10k

* LOAD
Cflag flag 0 20f
