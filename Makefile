CELLS := pd_mult_core pd_mult_wells pd_bias pd_averager pd_comparator pd_testmux
CORNER ?= tt
VDD ?= 0.60
TEMP ?= 27
RES ?= typical
CAP ?= typical
PYTHON ?= python3
SIGNOFF ?= signoff

NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIM := build/sim/$(CORNER)_$(VDD)_$(TEMP)

.PHONY: netlist schematics sim tester block test clean

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $*

# regenerates the committed schematics of the regular cells
schematics:
	$(PYTHON) scripts/gen_schematics.py

# WHOLE DETECTOR, 5 KHZ INPUT
sim: netlist
	rm -rf $(SIM) && mkdir -p $(SIM) build/plots
	scripts/corner_header.sh $(CORNER) $(TEMP) $(VDD) $(RES) $(CAP) >$(SIM)/header.spice
	cat $(NETLISTS) >$(SIM)/cells.spice
	cp spice/pd_detector.spice benches/fixture.spice $(SIM)/
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >$(SIM)/.spiceinit
	cd $(SIM) && ngspice -b $(CURDIR)/benches/sim.sp >run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(PYTHON) scripts/plot_flag.py $(SIM)/flag.txt build/plots/flag_$(CORNER)_$(VDD)_$(TEMP).png \
	  "$(CORNER), $(VDD) V, $(TEMP) C, schematic"

# PRODUCTION TEST ON THE TRANSISTORS
tester: netlist
	$(PYTHON) -m powerdetect.tester --process $(CORNER) --vdd $(VDD) --temp $(TEMP)

# ONE BLOCK BENCH AT ONE CORNER
block: netlist
	scripts/block.sh $(BENCH) $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

test: netlist
	$(PYTHON) -m pytest -q tests
	@$(SIGNOFF) run signoff/powerdetect.toml; status=$$?; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
