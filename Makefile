# SUMAC build and test

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNER ?= tt

.PHONY: all generated netlists rtl flow controller layout lvs benches layout-png macro model model-sweep read-yield drift results datasheet test check clean

all: generated netlists rtl flow controller layout lvs benches

# Leaf cells
# xschem exits 1 without a ~/.xschem folder, and several starting at once can cut a netlist short.
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --tcl 'set undo_type memory' \
		--rcfile $(XSCHEMRC) -o $(abspath $(@D)) $(abspath $<) >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; exit 1; }

# Files typed out by the scripts beside them must match what the scripts give now
generated:
	$(PYTHON) scripts/graded_cells.py --check xschem
	$(PYTHON) scripts/write_path_schematics.py --check xschem
	$(PYTHON) scripts/netlist_core.py --check spice
	$(PYTHON) -m sumac.macro_program --check bench/macro_stimulus.spice

# Calibration logic for d_cosim
rtl: $(BUILD)/rtl/sumac_cal_cosim.vvp

$(BUILD)/rtl/sumac_cal_cosim.vvp: rtl/sumac_cal.sv bench/sumac_cal_cosim.v
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Routed calibration controller from the stock OpenROAD flow
# The flow gets none of this make's flags or command-line variables (CORNER among them).
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sumac_cal/base

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/sumac_cal.sv flow/config.mk flow/constraint.sdc
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
		SUMAC_ROOT=$(CURDIR) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2 >$(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -n 40 $(FLOW_WORK)/flow.log; rm -f $(FLOW_RESULTS)/6_final.odb; exit 1; }
	@test -s $(FLOW_RESULTS)/6_final.odb && test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_RESULTS)/6_final.spef \
		|| { echo "the flow left no routed database, see $(FLOW_WORK)/flow.log"; exit 1; }

# Routed controller as the kit's standard-cell transistors, for the macro testbench at tt and ff
CONTROLLER_PORTS := clk rst_n addr we ce replica_q core_addr core_we core_ce core_replica_d code ready cal_fail

controller: $(BUILD)/controller/sumac_cal.spice

$(BUILD)/controller/sumac_cal.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef scripts/controller_spice.py
	$(PYTHON) scripts/controller_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@ --ports $(CONTROLLER_PORTS)

# Drawn blocks: each Magic script writes its GDS into the folder that it runs in
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(filter sumac_array sumac_replica sumac_sense,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# Pictures of the drawn blocks for the documents, with the klayout module of $(PYTHON_EXE)
PYTHON_EXE ?= python3

layout-png: doc/layout_sumac_array.png doc/layout_sumac_replica.png doc/layout_sumac_sense.png

doc/layout_%.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ --width $(if $(findstring replica,$*),200,$(if $(findstring sense,$*),300,1200))

# LVS schematics of the drawn blocks: the block's netlist after the leaf cells' subcircuits
BIT_CELLS := $(foreach bit,0 1 2 3 4 5 6 7,$(BUILD)/xschem/sumac_cell_b$(bit).spice)

lvs: $(BUILD)/lvs/sumac_array.spice $(BUILD)/lvs/sumac_replica.spice $(BUILD)/lvs/sumac_sense.spice

$(BUILD)/lvs/%.spice: spice/%.spice $(BIT_CELLS)
	@mkdir -p $(@D)
	{ echo "* Built by make from the xschem cells and $<"; \
	  for cell in $(BIT_CELLS); do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$cell; done; \
	  cat $<; } >$@

# The sense tile has no leaf cells: its own netlist, as a subcircuit
$(BUILD)/lvs/sumac_sense.spice: $(BUILD)/xschem/sumac_sense.spice
	@mkdir -p $(@D)
	{ echo "* Built by make from $<"; \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $<; } >$@

# Drivers and bit cells that a block testbench includes around a drawn block, from their schematics
DRIVERS := $(foreach cell,sumac_timing sumac_rowdriver sumac_cell_b0,$(BUILD)/xschem/$(cell).spice)

benches: $(BUILD)/bench/sense_drivers.spice $(BUILD)/bench/port_buffers.spice

$(BUILD)/bench/sense_drivers.spice: $(DRIVERS)
	@mkdir -p $(@D)
	{ echo "* Built by make from the xschem netlists of the sense testbench's drivers"; \
	  for cell in $^; do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$cell; done; } >$@

# The controller's port buffers from the kit, for the latch testbench's data edges
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

$(BUILD)/bench/port_buffers.spice: $(HD_SPICE)
	@mkdir -p $(@D)
	{ echo "* Built by make from the kit's sky130_fd_sc_hd SPICE: the controller's port buffers"; \
	  sed -n -e '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/p' -e '/^\.subckt sky130_fd_sc_hd__buf_6 /,/^\.ends/p' $<; } >$@
	@test $$(grep -c '^\.ends' $@) -eq 2 || { echo "port buffers missing from $<"; exit 1; }

# Main job: the whole macro at one corner
macro: all
	signoff sim signoff/sumac.toml macro --corner $(CORNER)

# Python model fitted at one corner, and its datasheet curves from a run at each corner
model: all
	signoff sim bench/model.toml model --corner $(CORNER) -j 1 --out $(BUILD)/model/$(CORNER)
	cat $(BUILD)/model/$(CORNER)/spec/model/$(CORNER)/model_figures.txt

MODEL_CORNERS := tt ss ff sf fs

model-sweep: all
	for corner in $(MODEL_CORNERS); do \
	  signoff sim bench/model.toml model --corner $$corner -j 1 --out $(BUILD)/model/$$corner || exit 1; \
	done
	$(PYTHON) -m sumac.model_sweep $(BUILD)/model doc/model_sweep.csv

# Read yield of one column with its sense tile, under mismatch at ss and sf
read-yield: all
	signoff sim bench/read_yield.toml readyield --corner ss --samples 200 -j 2 --out $(BUILD)/read_yield/ss
	signoff sim bench/read_yield.toml readyield --corner sf --samples 200 -j 2 --out $(BUILD)/read_yield/sf

# Write pulse kept from a calibration at 0 C, against the minimum passing pulse at 85 C
drift: all
	signoff sim signoff/sumac.toml drift --corner ss --out $(BUILD)/drift/ss
	signoff sim signoff/sumac.toml drift --corner sf --out $(BUILD)/drift/sf

# Datasheet: the figures of the last sign-off run into doc/results.csv, then its curves and corner table
COMMIT ?= $(shell git rev-parse --short HEAD)

results:
	$(PYTHON) scripts/datasheet.py record $(BUILD)/signoff/sumac/spec --commit $(COMMIT) --minutes "$(CI_MINUTES)"

datasheet:
	$(PYTHON) scripts/datasheet.py plot

check:
	$(PYTHON) -m unittest discover -s tests -t . -v

test: all check
	@echo "Open items, from signoff/pending:"
	@grep -v '^#' signoff/pending | grep .
	signoff run signoff/sumac_array.toml
	signoff run signoff/sumac_replica.toml
	signoff run signoff/sumac_sense.toml
	# Six jobs at most: the macro testbench takes about 3.5 GB a corner and the access testbench 2.9 GB,
	# and with eight jobs five macro corners and three access corners outgrew a machine of 23 GB.
	signoff run -j 6 signoff/sumac.toml

clean:
	rm -rf $(BUILD)
