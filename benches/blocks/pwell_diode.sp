p-well junction of pd_mult_wells on a current-fed anode
.include header.spice
.include cells.spice

* The anode should settle at -10 nA x 10 Mohm = -100 mV, the junction being reverse biased.
* The PDK's pw2dn card fails this test in ngspice: its operating point does not converge.
Vvdd vdd 0 {vdd}
XWELLS vdd 0 anode gnb 0 0 pd_mult_wells
Ianode anode vdd 10n
Ranode anode 0 10MEG
Vgnb gnb 0 0

.control
set num_threads=1
op
let anode_mv = 1e3 * v(anode)
echo "anode_mv = $&anode_mv"
.endc
.end
