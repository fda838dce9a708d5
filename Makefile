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
# lines of an ngspice log that mean the run failed although ngspice exited 0
NGSPICE_ERRORS := ^error|fatal|no such|could not find|singular|timestep too small

.PHONY: netlist schematics sim tester model threshold block test clean transfer datasheet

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
	@! grep -Ei "$(NGSPICE_ERRORS)" $(SIM)/run.log \
	  || { echo "sim: ngspice reported an error in $(SIM)/run.log"; exit 1; }
	$(PYTHON) scripts/plot_flag.py $(SIM)/flag.txt build/plots/flag_$(CORNER)_$(VDD)_$(TEMP).png \
	  "$(CORNER), $(VDD) V, $(TEMP) C, schematic"

# PRODUCTION TEST ON THE TRANSISTORS
tester: netlist
	$(PYTHON) -m powerdetect.tester --process $(CORNER) --vdd $(VDD) --temp $(TEMP)

# VERILOG-A MODEL FITTED AT ONE CORNER
model: netlist
	$(PYTHON) -m powerdetect.model --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --res $(RES) --cap $(CAP)

# THRESHOLD PROGRAMMING CURVE, MODEL AND THREE TRANSISTOR POINTS AT TT
threshold: layout
	$(SIGNOFF) sim signoff/powerdetect.toml model --corner tt --out build/signoff/threshold-model
	# The rows judge the 4.0 mV setting, so away from it signoff sim reports misses and exits 1;
	# powerdetect.threshold reads only trip_typical and fails unless all three points are there.
	$(SIGNOFF) sim signoff/powerdetect.toml trip --corner tt --at thr_offset=0.002,0.004,0.008 \
	  --out build/signoff/threshold || echo "threshold: signoff sim exited $$?, reading its values.csv"
	$(PYTHON) -m powerdetect.threshold build/signoff/threshold-model/spec/model/tt \
	  build/signoff/threshold/spec/values.csv doc/threshold.png

# ONE BLOCK BENCH AT ONE CORNER
block: netlist
	scripts/block.sh $(BENCH) $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

# SIM BENCH AT EVERY PROCESS, SUPPLY AND TEMPERATURE EXTREME
JOBS ?= 4
.PHONY: corners mc
corners: netlist
	$(PYTHON) -m powerdetect.corners --netlists $(NETLISTS) --jobs $(JOBS)

# DC TRIP OF EACH MISMATCH SAMPLE
SEEDS ?= 40
mc: netlist
	$(PYTHON) -m powerdetect.montecarlo --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --samples $(SEEDS) \
	  --signoff $(SIGNOFF)

# AVERAGED OUTPUT AGAINST INPUT AMPLITUDE
# Run names are PROCESS_VDD_TEMP_PASSIVES, the passives' corner standing for both res and cap.
TRANSFER_RUNS := tt_0.60_27_typical ss_0.54_0_high ff_0.66_70_low
TRANSFER_TABLES := $(TRANSFER_RUNS:%=build/transfer/%/transfer.txt)
transfer: $(TRANSFER_TABLES)

build/transfer/%/transfer.txt: benches/transfer.sp benches/fixture.spice spice/pd_detector.spice $(NETLISTS)
	rm -rf $(@D) && mkdir -p $(@D)
	set -- $(subst _, ,$*); scripts/corner_header.sh $$1 $$3 $$2 $$4 $$4 >$(@D)/header.spice
	cat $(NETLISTS) >$(@D)/cells.spice
	cp spice/pd_detector.spice benches/fixture.spice $(@D)/
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >$(@D)/.spiceinit
	cd $(@D) && ngspice -b $(CURDIR)/benches/transfer.sp >run.log 2>&1 || { tail -20 run.log; exit 1; }
	@! grep -Ei "$(NGSPICE_ERRORS)" $(@D)/run.log \
	  || { echo "transfer: ngspice reported an error in $(@D)/run.log"; exit 1; }
	@test -s $@

# DATASHEET PLOTS AND ELECTRICAL TABLE
VALUES ?= build/signoff/powerdetect/spec/values.csv
datasheet: transfer
	$(PYTHON) scripts/plot_transfer.py doc/transfer.png $(TRANSFER_TABLES)
	$(PYTHON) scripts/plot_trip.py $(VALUES) --image doc/trip.png
	$(PYTHON) scripts/datasheet_table.py $(VALUES) doc/datasheet.md --config signoff/powerdetect.toml

test: netlist layout
	$(PYTHON) -m pytest -q tests
	@status=0; \
	  $(SIGNOFF) run signoff/powerdetect_core.toml || status=1; \
	  $(SIGNOFF) run signoff/powerdetect.toml || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# CORE LAYOUT
# The script is quick, so the layout is always redrawn from it.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout drc lvs pex layout-png
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pd_mult_core.tcl >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^well " build/layout/magic.log
	@test -s build/layout/pd_mult_core.gds

drc: layout build/netlist/pd_mult_core.spice
	$(SIGNOFF) run signoff/powerdetect_core.toml --only drc

lvs: layout build/netlist/pd_mult_core.spice
	$(SIGNOFF) run signoff/powerdetect_core.toml --only lvs

pex: layout build/netlist/pd_mult_core.spice
	$(SIGNOFF) run signoff/powerdetect_core.toml --only pex
	$(SIGNOFF) extract signoff/powerdetect_core.toml pd_mult_core

layout-png: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/pd_mult_core.gds doc/pd_mult_core.png
