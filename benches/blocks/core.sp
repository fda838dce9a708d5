pd_mult_core DC gain and headroom
.include header.spice
.include cells.spice

* One core per quadrant of X = Y = +-20 mV, and one at zero input for the headroom.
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
XZERO vdd 0 mid mid mid oa ob gna gnb gpa gpb vbp vbn pd_mult_core
XWPP vdd 0 gna_pp gnb_pp gpa_pp gpb_pp pd_mult_wells
XWPM vdd 0 gna_pm gnb_pm gpa_pm gpb_pm pd_mult_wells
XWMP vdd 0 gna_mp gnb_mp gpa_mp gpb_mp pd_mult_wells
XWMM vdd 0 gna_mm gnb_mm gpa_mm gpb_mm pd_mult_wells
XWZERO vdd 0 gna gnb gpa gpb pd_mult_wells

Vmid mid 0 {vcm}
Vxpp xp_p 0 {vcm + x / 2}
Vxnp xn_p 0 {vcm - x / 2}
Vxpm xp_m 0 {vcm - x / 2}
Vxnm xn_m 0 {vcm + x / 2}
Vyp y_p 0 {vcm + y}
Vym y_m 0 {vcm - y}

.control
set num_threads=1
op

* GAIN
let sum = (v(ob_pp) - v(oa_pp)) + (v(ob_mm) - v(oa_mm)) - (v(ob_pm) - v(oa_pm)) - (v(ob_mp) - v(oa_mp))
let k_dc = sum / (4 * 0.02 * 0.02)
echo "k_dc = $&k_dc"

* HEADROOM AT ZERO INPUT
let source_mv = 1e3 * (v(vdd) - v(gna))
let sink_mv = 1e3 * v(gpa)
let m3_mv = 1e3 * (v(oa) - v(xzero.sa))
let m7_mv = 1e3 * (v(vdd) - v(oa))
echo "source_headroom_mv = $&source_mv"
echo "sink_headroom_mv = $&sink_mv"
echo "m3_vds_mv = $&m3_mv"
echo "m7_vgs_mv = $&m7_mv"
let out_v = v(oa)
echo "out_v = $&out_v"
let supply_na = -1e9 * i(Vvdd) / 5
echo "supply_per_core_na = $&supply_na"
.endc
.end
