pd_mult_core DC gain and headroom
.include header.spice
.include cells.spice

* One core per quadrant of X = Y = +-20 mV, one at zero input for the headroom, and normal-mode
* cores for the loss against the front end's source, and two at the trip's X = +-50 mV.
.param vcm={vdd / 2}
.param x=20m
.param y=20m
Vvdd vdd 0 {vdd}
Vbias bias_vdd 0 {vdd}
Iref iref 0 10n
XBIAS bias_vdd 0 iref vbp vbn pd_bias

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

* NORMAL MODE, Y ON INP, X = +-20 MV, DIRECT AND THROUGH THE FRONT END'S 50 KOHM
XNP vdd 0 xp_p xn_p xp_p oa_np ob_np gna_np gnb_np gpa_np gpb_np vbp vbn pd_mult_core
XNM vdd 0 xp_m xn_m xp_m oa_nm ob_nm gna_nm gnb_nm gpa_nm gpb_nm vbp vbn pd_mult_core
XWNP vdd 0 gna_np gnb_np gpa_np gpb_np pd_mult_wells
XWNM vdd 0 gna_nm gnb_nm gpa_nm gpb_nm pd_mult_wells
XSP vdd 0 inp_p inn_p inp_p oa_sp ob_sp gna_sp gnb_sp gpa_sp gpb_sp vbp vbn pd_mult_core
XSM vdd 0 inp_m inn_m inp_m oa_sm ob_sm gna_sm gnb_sm gpa_sm gpb_sm vbp vbn pd_mult_core
XWSP vdd 0 gna_sp gnb_sp gpa_sp gpb_sp pd_mult_wells
XWSM vdd 0 gna_sm gnb_sm gpa_sm gpb_sm pd_mult_wells
XS0 vdd 0 inp_0 inn_0 inp_0 oa_s0 ob_s0 gna_s0 gnb_s0 gpa_s0 gpb_s0 vbp vbn pd_mult_core
XWS0 vdd 0 gna_s0 gnb_s0 gpa_s0 gpb_s0 pd_mult_wells
Rinp_0 mid inp_0 50k
Rinn_0 mid inn_0 50k
Rinp_p xp_p inp_p 50k
Rinn_p xn_p inn_p 50k
Rinp_m xp_m inp_m 50k
Rinn_m xn_m inn_m 50k

* NORMAL MODE AT THE TRIP, X = +-50 MV THROUGH 50 KOHM
Vtp tp 0 {vcm + 0.025}
Vtm tm 0 {vcm - 0.025}
XHP vdd 0 hp_p hn_p hp_p oa_hp ob_hp gna_hp gnb_hp gpa_hp gpb_hp vbp vbn pd_mult_core
XHM vdd 0 hp_m hn_m hp_m oa_hm ob_hm gna_hm gnb_hm gpa_hm gpb_hm vbp vbn pd_mult_core
XWHP vdd 0 gna_hp gnb_hp gpa_hp gpb_hp pd_mult_wells
XWHM vdd 0 gna_hm gnb_hm gpa_hm gpb_hm pd_mult_wells
Rhp_p tp hp_p 50k
Rhn_p tm hn_p 50k
Rhp_m tm hp_m 50k
Rhn_m tp hn_m 50k
Btk kelvin 0 V = temper + 273.15

.control
set num_threads=1
op

* GAIN
let sum = (v(ob_pp) - v(oa_pp)) + (v(ob_mm) - v(oa_mm)) - (v(ob_pm) - v(oa_pm)) - (v(ob_mp) - v(oa_mp))
let k_dc = sum / (4 * 0.02 * 0.02)
echo "k_dc = $&k_dc"

* FRONT-END LOSS
* Normal mode gives (K/2) X^2 at each sign of X. The DC current of the pairs shifts the inputs,
* so the zero is a core behind the same source.
let norm_src = (v(ob_sp) - v(oa_sp)) + (v(ob_sm) - v(oa_sm)) - 2 * (v(ob_s0) - v(oa_s0))
let norm = (v(ob_np) - v(oa_np)) + (v(ob_nm) - v(oa_nm)) - 2 * (v(ob) - v(oa))
let k_normal = norm / (0.02 * 0.02)
echo "k_normal = $&k_normal"
let k_source = norm_src / (0.02 * 0.02)
echo "k_source = $&k_source"
let loss_pct = 100 * (1 - k_source / k_normal)
echo "source_loss_pct = $&loss_pct"
let x_core = (v(inp_p) - v(inn_p)) - (v(inp_0) - v(inn_0))
let input_kohm = 100 * x_core / (0.02 - x_core)
echo "input_kohm = $&input_kohm"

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

* HEADROOM AT X = +-50 MV, IN U_T
let ut = 8.617333e-5 * v(kelvin)
let source_hp = (v(vdd) - max(v(gna_hp), v(gnb_hp))) / ut
let source_hm = (v(vdd) - max(v(gna_hm), v(gnb_hm))) / ut
let sink_hp = min(v(gpa_hp), v(gpb_hp)) / ut
let sink_hm = min(v(gpa_hm), v(gpb_hm)) / ut
echo "source_x50_ut = $&source_hp"
echo "source_xm50_ut = $&source_hm"
echo "sink_x50_ut = $&sink_hp"
echo "sink_xm50_ut = $&sink_hm"
let m7_ut = (v(vdd) - v(oa)) / ut
echo "m7_vgs_ut = $&m7_ut"

* OUTPUT CURRENT PER HALF AGAINST THE RATIOS
* M3 is ten times weaker than M1 and M6 ten times stronger than M4, so the loop gives the
* geometric mean of the two pair devices' currents.
let out_na = 1e9 * @m.xzero.xm7a.msky130_fd_pr__nfet_01v8_lvt[id]
let ratio_na = 1e9 * sqrt(@m.xzero.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] * @m.xzero.xm4a.msky130_fd_pr__pfet_01v8_lvt[id])
let out_hp_na = 1e9 * @m.xhp.xm7a.msky130_fd_pr__nfet_01v8_lvt[id]
let out_hm_na = 1e9 * @m.xhm.xm7a.msky130_fd_pr__nfet_01v8_lvt[id]
echo "output_na = $&out_na"
echo "ratio_na = $&ratio_na"
echo "output_x50_na = $&out_hp_na"
echo "output_xm50_na = $&out_hm_na"
let supply_na = -1e9 * i(Vvdd) / 12
echo "supply_per_core_na = $&supply_na"
.endc
.end
