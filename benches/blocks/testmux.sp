pd_testmux on-resistance and selection
.include header.spice
.include cells.spice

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
let offset = v(y) - v(sig)
echo "sig_offset_mv = $&offset"
let well_na = 1e9 * i(Vsig)
echo "sig_well_current_na = $&well_na"
alter Iy dc = 10n
op
let up = v(y)
set y_up = "$&up"
alter Iy dc = -10n
op
let ron_kohm = 1e-3 * ($y_up - v(y)) / 20n
echo "ron_sig_kohm = $&ron_kohm"

* TY SELECTED
alter Iy dc = 0
alter Vtest dc = {vdd}
op
let offset = 1e3 * (v(y) - v(ty))
echo "ty_offset_mv = $&offset"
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
