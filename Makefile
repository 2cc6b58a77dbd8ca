PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
OPENROAD ?= openroad
PDK_ROOT ?= /opt/pdk

CELL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = $(CELL_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(CELL_LIB)/spice/sky130_fd_sc_hd.spice
TECH_LEF = $(CELL_LIB)/techlef/sky130_fd_sc_hd__nom.tlef
CELL_LEF = $(CELL_LIB)/lef/sky130_fd_sc_hd.lef
PORTS = clk rst_n shutter hit count[11:0]
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

.PHONY: all logic layout crossings replay counter reset flow flow-figures test clean

all: logic layout build/hit_counter_final.spice

logic: build/hit_counter.vvp build/hit_counter_cells.spice

# CO-SIMULATION
build/hit_counter.vvp: rtl/hit_counter_cosim.sv rtl/hit_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s hit_counter_cosim -o $@ $^

# KIT CELLS
build/logic/hit_counter_cells.v: rtl/hit_counter.sv rtl/synth_cells.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) NETLIST=$@ $(YOSYS) -q -l build/logic/synth_cells.log -c rtl/synth_cells.tcl

# OpenROAD can leave half a CDL behind when it fails, so the file is removed.
build/logic/hit_counter_cells.cdl: build/logic/hit_counter_cells.v rtl/write_cdl.tcl
	NETLIST=$< TOP=hit_counter TECH_LEF=$(TECH_LEF) CELL_LEF=$(CELL_LEF) CELL_SPICE=$(CELL_SPICE) CDL=$@ \
		$(OPENROAD) -no_init -exit rtl/write_cdl.tcl > build/logic/write_cdl.log 2>&1 \
		|| { rm -f $@; echo "write_cdl failed, see build/logic/write_cdl.log"; exit 1; }

build/hit_counter_cells.spice: build/logic/hit_counter_cells.cdl rtl/cdl_to_spice.py
	$(PYTHON) rtl/cdl_to_spice.py $< --subckt hit_counter_cells --ports "$(PORTS)" -o $@

# LAYOUT
# Each script draws one cell from the kit's device generators and writes its GDS into build/layout.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = comparator_clock comparator_core sr_latch

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log"; exit 1; }

# CROSSINGS
# Every bench once, nominal, at the crossing corners of runs/crossings.toml; recorded in runs/crossings.md.
CROSSINGS = slow_low fast_high_low_supply fast_high
CROSSING_BENCHES = gain noise stability recovery offset delay baseline resolution three_fc tracking leakage channel

crossings: all
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P 3 -I{} sh -c \
		'signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner {} --samples 0 -j 2 --out build/crossings/{} > build/crossings/{}.log 2>&1'

# YIELD REPLAY
# One mismatch sample of the yield on the whole channel bench at slow, held to the yield's nominal threshold.
# SEED, TEMP and THRESHOLD_MV come from that sample's yield run; recorded in runs/yield_replay.md.
replay: all
	@test -n "$(SEED)" -a -n "$(TEMP)" -a -n "$(THRESHOLD_MV)" || { echo "make replay needs SEED, TEMP and THRESHOLD_MV"; exit 1; }
	REPLAY_SEED=$(SEED) REPLAY_THRESHOLD_MV=$(THRESHOLD_MV) signoff sim runs/replay.toml replay \
		--corner slow --at temp=$(TEMP) --samples 0 --out build/replay

# BENCHES
build/logic/hit_counter_tb.vvp: tests/hit_counter_tb.sv rtl/hit_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s hit_counter_tb -o $@ $^

build/logic/hit_counter_reset_tb.vvp: tests/hit_counter_reset_tb.sv rtl/hit_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s hit_counter_reset_tb -o $@ $^

counter: build/logic/hit_counter_tb.vvp
	$(VVP) -n $<

reset: build/logic/hit_counter_reset_tb.vvp
	$(VVP) -n $<

# The stock flow, its corner reports and the routed netlist with its clock tree.
flow: build/hit_counter_final.spice

build/hit_counter_final.spice: rtl/hit_counter.sv rtl/write_cdl.tcl rtl/cdl_to_spice.py flow/config.mk flow/constraint.sdc flow/report.tcl flow/run.sh
	PYTHON=$(PYTHON) bash flow/run.sh

# Reads the reports of the last flow run, and fails where one is missing.
flow-figures:
	bash flow/figures.sh

# The benches print their figures and exit 0 for sign-off, so the test reads the figure.
test: build/logic/hit_counter_tb.vvp build/logic/hit_counter_reset_tb.vvp
	$(VVP) -n build/logic/hit_counter_tb.vvp | tee build/logic/counter.log
	grep -qx "failures = 0" build/logic/counter.log
	$(VVP) -n build/logic/hit_counter_reset_tb.vvp | tee build/logic/reset.log
	grep -qx "unknown_outputs = 0" build/logic/reset.log
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/layout build/logic build/flow build/hit_counter.vvp build/hit_counter_cells.spice build/hit_counter_final.spice
