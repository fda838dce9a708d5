CELLS := pd_mult_core pd_mult_wells pd_bias pd_averager pd_comparator pd_testmux
CORNER ?= tt
VDD ?= 0.60
TEMP ?= 27
RES ?= typical
CAP ?= typical
SIGNOFF ?= signoff
KIT ?= sky130A

# PYTHON ENVIRONMENT
# Every Python step, the sign-off command benches too, runs in build/venv. It is built from
# requirements.txt on first use and again only when that file changes.
.DEFAULT_GOAL := netlist
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	$(call need,python3)
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV) || { echo "venv: python3 -m venv failed, install python3-venv"; exit 1; }
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

# TOOL CHECK
# $(call need,TOOL ...) stops a recipe that lacks a tool on PATH; kit stands for $PDK_ROOT/$(KIT).
need = @for tool in $(1); do \
	  if [ $$tool = kit ]; then \
	    [ -n "$$PDK_ROOT" ] || { echo "$@: needs the $(KIT) PDK, but PDK_ROOT is not set" >&2; exit 1; }; \
	    [ -d "$$PDK_ROOT/$(KIT)/libs.tech" ] || { echo "$@: needs the $(KIT) PDK, not found in $$PDK_ROOT" >&2; exit 1; }; \
	  else \
	    command -v $$tool >/dev/null || { echo "$@: needs $$tool, which is not on PATH" >&2; exit 1; }; \
	  fi; \
	done

NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIM := build/sim/$(CORNER)_$(VDD)_$(TEMP)
# lines of an ngspice log that mean the run failed although ngspice exited 0
NGSPICE_ERRORS := ^error|fatal|no such|could not find|singular|timestep too small

.PHONY: netlist schematics sim tester model threshold block test pytest clean transfer datasheet venv

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/xschem_netlist.sh
	$(call need,xschem kit)
	scripts/xschem_netlist.sh $*

build/netlist/pd_averager.spice: xschem/pd_res_xhigh_po.sym

# regenerates the committed schematics of the regular cells
# The generator needs only the standard library, so it runs without build/venv: signoff's fault
# builds call this target in a copy of the project that may hold no environment.
schematics:
	$(call need,python3)
	python3 scripts/gen_schematics.py

# WHOLE DETECTOR, 5 KHZ INPUT
sim: netlist $(VENV)/ready
	$(call need,ngspice kit)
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
tester: netlist $(VENV)/ready
	$(call need,ngspice kit)
	$(PYTHON) -m powerdetect.tester --process $(CORNER) --vdd $(VDD) --temp $(TEMP)

# VERILOG-A MODEL FITTED AT ONE CORNER
model: netlist $(VENV)/ready
	$(call need,ngspice openvaf kit)
	$(PYTHON) -m powerdetect.model --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --res $(RES) --cap $(CAP)

# THRESHOLD PROGRAMMING CURVE, MODEL AND THREE TRANSISTOR POINTS AT TT
threshold: layout $(VENV)/ready
	$(call need,$(SIGNOFF) ngspice openvaf kit)
	$(SIGNOFF) sim signoff/powerdetect.toml model --corner tt --out build/signoff/threshold-model
	# The rows judge the 3.6 mV setting, so away from it signoff sim reports misses and exits 1;
	# powerdetect.threshold reads only trip_typical and fails unless all three points are there.
	$(SIGNOFF) sim signoff/powerdetect.toml trip --corner tt --at thr_offset=0.002,0.004,0.008 \
	  --out build/signoff/threshold || echo "threshold: signoff sim exited $$?, reading its values.csv"
	$(PYTHON) -m powerdetect.threshold build/signoff/threshold-model/spec/model/tt \
	  build/signoff/threshold/spec/values.csv doc/threshold.png

# ONE BLOCK BENCH AT ONE CORNER
block: netlist
	$(call need,ngspice kit)
	scripts/block.sh $(BENCH) $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

# SIM BENCH AT EVERY PROCESS, SUPPLY AND TEMPERATURE EXTREME
JOBS ?= 4
.PHONY: corners mc
corners: netlist $(VENV)/ready
	$(call need,ngspice kit)
	$(PYTHON) -m powerdetect.corners --netlists $(NETLISTS) --jobs $(JOBS)

# DC TRIP OF EACH MISMATCH SAMPLE
SEEDS ?= 40
mc: netlist $(VENV)/ready
	$(call need,$(SIGNOFF) ngspice kit)
	$(PYTHON) -m powerdetect.montecarlo --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --samples $(SEEDS) \
	  --signoff $(SIGNOFF)

# AVERAGED OUTPUT AGAINST INPUT AMPLITUDE
# Run names are PROCESS_VDD_TEMP_PASSIVES, the passives' corner standing for both res and cap.
TRANSFER_RUNS := tt_0.60_27_typical ss_0.54_0_high ff_0.66_70_low
TRANSFER_TABLES := $(TRANSFER_RUNS:%=build/transfer/%/transfer.txt)
transfer: $(TRANSFER_TABLES)

build/transfer/%/transfer.txt: benches/transfer.sp benches/fixture.spice spice/pd_detector.spice $(NETLISTS)
	$(call need,ngspice kit)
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
datasheet: transfer $(VENV)/ready
	$(PYTHON) scripts/plot_transfer.py doc/transfer.png $(TRANSFER_TABLES)
	$(PYTHON) scripts/plot_trip.py $(VALUES) --image doc/trip.png
	$(PYTHON) scripts/datasheet_table.py $(VALUES) doc/datasheet.md --config signoff/powerdetect.toml \
	  --model-row model_agreement --model-row model_flatness

# PYTHON TESTS, SIGN-OFF AND THE TT TRIP ON THE SCHEMATIC
# The specification holds the tt trip on the schematic as well as on the extracted core. signoff sim
# runs every point of the trip bench at tt (nine runs) and exits 1 on any miss.
# SIGNOFF_JOBS limits the cores of each signoff command; the sign-off runs default to signoff's own choice.
SIGNOFF_JOBS ?=
pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

test: pytest netlist layout
	$(call need,$(SIGNOFF) ngspice openvaf netgen klayout kit)
	@status=0; \
	  $(SIGNOFF) run signoff/powerdetect_core.toml $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) || status=1; \
	  $(SIGNOFF) run signoff/powerdetect.toml $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) || status=1; \
	  echo "Trip bench at tt on the schematic:"; \
	  $(SIGNOFF) sim signoff/powerdetect.toml trip --corner tt --schematic -j $(or $(SIGNOFF_JOBS),2) \
	    --out build/signoff/trip-tt-schematic || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# CORE LAYOUT
# The script is quick, so the layout is always redrawn from it.
MAGICRC ?= $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(HOST_PYTHON))
.PHONY: layout drc lvs pex layout-png
layout:
	$(call need,magic kit)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pd_mult_core.tcl >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^well " build/layout/magic.log
	@test -s build/layout/pd_mult_core.gds

drc: layout build/netlist/pd_mult_core.spice
	$(call need,$(SIGNOFF) klayout)
	$(SIGNOFF) run signoff/powerdetect_core.toml --only drc

lvs: layout build/netlist/pd_mult_core.spice
	$(call need,$(SIGNOFF) netgen)
	$(SIGNOFF) run signoff/powerdetect_core.toml --only lvs

pex: layout build/netlist/pd_mult_core.spice
	$(call need,$(SIGNOFF) netgen)
	$(SIGNOFF) run signoff/powerdetect_core.toml --only pex
	$(SIGNOFF) extract signoff/powerdetect_core.toml pd_mult_core

layout-png: layout
	$(call need,$(LAYOUT_PYTHON))
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/pd_mult_core.gds doc/pd_mult_core.png
