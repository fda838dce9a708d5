p-well to deep n-well junction, the PDK's pw2dn card against pd_pw2dn
.include header.spice
.include cells.spice

* Both anodes take 10 nA into 10 Mohm with the deep n-well on VDD, so Ohm's law puts them at
* +100 mV with the junction reversed. The local card is DPWA of pd_mult_wells, and the PDK's card
* has the same area and perimeter. The PDK's card runs as a second circuit because it leaves its
* circuit without an operating point, and the messages of that failure are named below so that
* scripts/block.sh accepts them and still fails on any other.
* expect: Warning: singular matrix
* expect: Error: The operating point could not be simulated successfully.
* expect: Error: incomplete or empty netlist
.param feed=10n load=10MEG
Vvdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ilocal 0 anode_local DC {feed} PWL(0 0 10u {feed})
Rlocal anode_local 0 {load}
XWELLS vdd 0 anode_local vdd 0 0 pd_mult_wells

.control
set num_threads=1
* The transient operating point is deselected: on the PDK's card it runs for minutes without
* ending, and a failed operating point must show as one.
optran 1 1 1 0 10u 0
let ohm_mv = 1e3 * @ilocal[dc] * @rlocal[resistance]
echo "ohm_mv = $&ohm_mv"

* LOCAL CARD
op
let local_op_mv = 1e3 * v(anode_local)
echo "local_op_mv = $&local_op_mv"
tran 1u 2m uic
let last = length(time) - 1
let local_tran_mv = 1e3 * v(anode_local)[last]
let local_tran_end_ms = 1e3 * time[last]
echo "local_tran_mv = $&local_tran_mv"
echo "local_tran_end_ms = $&local_tran_end_ms"

* PDK CARD
circbyline pw2dn of the PDK on a current-fed anode
circbyline .include header.spice
circbyline .param feed=10n load=10MEG
circbyline Vvdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
circbyline Ikit 0 anode_kit DC {feed} PWL(0 0 10u {feed})
circbyline Rkit anode_kit 0 {load}
circbyline Xkit anode_kit vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1211 perim=373
circbyline .end
optran 1 1 1 0 10u 0
op
* A failed operating point leaves the node's vector empty.
set kit_text = "$&v(anode_kit)"
strcmp kit_missing "$kit_text" ""
if $kit_missing = 0
  echo "kit_op_converged = 0"
else
  echo "kit_op_converged = 1"
  let kit_op_mv = 1e3 * v(anode_kit)
  echo "kit_op_mv = $&kit_op_mv"
end
tran 1u 2m uic
let last = length(time) - 1
let kit_tran_mv = 1e3 * v(anode_kit)[last]
let kit_tran_end_ms = 1e3 * time[last]
echo "kit_tran_mv = $&kit_tran_mv"
echo "kit_tran_end_ms = $&kit_tran_end_ms"
.endc
.end
