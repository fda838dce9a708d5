pd_bias reference and copies
.include header.spice
.include cells.spice

XBIAS vdd 0 iref vbp vbn pd_bias
Vvdd vdd 0 {vdd}
Iref iref 0 10n
Rref iref 0 1G

* unit source and sink as the core uses them
XSRC src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsrc src 0 {vdd / 2}
XSNK snk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsnk vdd snk {vdd / 2}

.control
set num_threads=1
op
let source_na = 1e9 * i(Vsrc)
let sink_na = 1e9 * i(Vsnk)
let supply_na = -1e9 * i(Vvdd)
let vbp_v = v(vbp)
let vbn_v = v(vbn)
echo "source_na = $&source_na"
echo "sink_na = $&sink_na"
echo "supply_na = $&supply_na"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
.endc
.end
