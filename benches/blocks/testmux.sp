pd_testmux on-resistance, selection and leakage of the unselected TY path
.include header.spice
.include cells.spice

.option savecurrents
XMUX vdd 0 test sig ty y pd_testmux
Vvdd vdd 0 {vdd}
Vtest test 0 0
Vsig sig 0 {vdd / 2}
Vty ty 0 {vdd / 2 - 0.04}
Iy 0 y 0

.control
set num_threads=1

* SIG SELECTED
op
let offset = 1e3 * (v(y) - v(sig))
echo "sig_offset_mv = $&offset"
let well_na = 1e9 * i(Vsig)
echo "sig_well_current_na = $&well_na"
let supply_na = -1e9 * i(Vvdd)
echo "supply_normal_na = $&supply_na"
alter Iy dc = 10n
op
let up = v(y)
set y_up = "$&up"
alter Iy dc = -10n
op
let ron_kohm = 1e-3 * ($y_up - v(y)) / 20n
echo "ron_sig_kohm = $&ron_kohm"

* UNSELECTED TY PATH WITH TY AT EACH RAIL
* MYN's drain current is the channel leak from MID into Y. Its reverse-biased source junction adds
* about 6 pA at 70 C, which the cell's pins cannot tell from the SIG gate's own well current. The
* change of I(Vsig) against TY at mid-rail is printed as a cross-check.
alter Iy dc = 0
alter Vty dc = {vdd / 2}
op
let base = i(Vsig)
set sig_base = "$&base"
alter Vty dc = 0
op
let leak_na = 1e9 * @m.xmux.xmyn.msky130_fd_pr__nfet_01v8_lvt[id]
echo "ty_leak_vss_na = $&leak_na"
let shift_na = 1e9 * (i(Vsig) - $sig_base)
echo "sig_shift_vss_na = $&shift_na"
let mid = v(xmux.mid)
echo "mid_vss_v = $&mid"
let ty_na = 1e9 * i(Vty)
echo "ty_pin_vss_na = $&ty_na"
alter Vty dc = {vdd}
op
let leak_na = 1e9 * @m.xmux.xmyn.msky130_fd_pr__nfet_01v8_lvt[id]
echo "ty_leak_vdd_na = $&leak_na"
let shift_na = 1e9 * (i(Vsig) - $sig_base)
echo "sig_shift_vdd_na = $&shift_na"

* TY SELECTED
alter Vty dc = {vdd / 2 - 0.04}
alter Vtest dc = {vdd}
op
let offset = 1e3 * (v(y) - v(ty))
echo "ty_offset_mv = $&offset"
let supply_na = -1e9 * i(Vvdd)
echo "supply_test_na = $&supply_na"
alter Iy dc = 10n
op
let up = v(y)
set y_up = "$&up"
alter Iy dc = -10n
op
let ron_kohm = 1e-3 * ($y_up - v(y)) / 20n
echo "ron_ty_kohm = $&ron_kohm"
.endc
.end
