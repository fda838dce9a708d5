CELLS := pd_mult_core pd_mult_wells pd_bias pd_averager pd_comparator pd_testmux
CORNER ?= tt
VDD ?= 0.60
TEMP ?= 27
RES ?= typical
CAP ?= typical

.PHONY: netlist block clean

# NETLISTS
netlist: $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard $(CELLS:%=xschem/%.sch)))

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $*

# ONE BLOCK BENCH AT ONE CORNER
block: netlist
	scripts/block.sh $(BENCH) $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

clean:
	rm -rf build
