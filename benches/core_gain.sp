pd_mult_core DC gain K

* One core per quadrant of X = Y = +-20 mV, each with its well junctions, bias from 10 nA.
.param vcm={vdd / 2}
.param x=20m
.param y=20m
Vvdd vdd 0 {vdd}
Iref iref 0 10n
XBIAS vdd 0 iref vbp vbn pd_bias

XPP vdd 0 xp_p xn_p y_p oa_pp ob_pp gna_pp gnb_pp gpa_pp gpb_pp vbp vbn pd_mult_core
XPM vdd 0 xp_p xn_p y_m oa_pm ob_pm gna_pm gnb_pm gpa_pm gpb_pm vbp vbn pd_mult_core
XMP vdd 0 xp_m xn_m y_p oa_mp ob_mp gna_mp gnb_mp gpa_mp gpb_mp vbp vbn pd_mult_core
XMM vdd 0 xp_m xn_m y_m oa_mm ob_mm gna_mm gnb_mm gpa_mm gpb_mm vbp vbn pd_mult_core
XWPP vdd 0 gna_pp gnb_pp gpa_pp gpb_pp pd_mult_wells
XWPM vdd 0 gna_pm gnb_pm gpa_pm gpb_pm pd_mult_wells
XWMP vdd 0 gna_mp gnb_mp gpa_mp gpb_mp pd_mult_wells
XWMM vdd 0 gna_mm gnb_mm gpa_mm gpb_mm pd_mult_wells

Vxpp xp_p 0 {vcm + x / 2}
Vxnp xn_p 0 {vcm - x / 2}
Vxpm xp_m 0 {vcm - x / 2}
Vxnm xn_m 0 {vcm + x / 2}
Vyp y_p 0 {vcm + y}
Vym y_m 0 {vcm - y}

.control
set num_threads=1
op
let sum = (v(ob_pp) - v(oa_pp)) + (v(ob_mm) - v(oa_mm)) - (v(ob_pm) - v(oa_pm)) - (v(ob_mp) - v(oa_mp))
let k_dc = sum / (4 * 0.02 * 0.02)
echo "k_dc = $&k_dc"
let out_v = (v(oa_pp) + v(ob_pp)) / 2
echo "out_v = $&out_v"
.endc
.end
