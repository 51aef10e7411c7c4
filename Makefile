# Vitra build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := rx_core bias lo_div2 lo_pulse div_gate div2 div_select bb_buffer offset_dac strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/vitra_cal_cosim.so
COSIM_RUN := build/cosim/vitra_cal_run.so
CONFIG := signoff/vitra.toml
MODEL := build/model/offset_search.vvp build/model/model915.vvp build/model/calibration.vvp
CORE_CONFIG := signoff/rx_core.toml
COMMIT := $(shell git rev-parse --short HEAD)
LAYOUT := build/layout/rx_core.gds

.PHONY: all netlists layout plots schematics datasheet cosim model logic flow typical test unit signoff signoff-core signoff-models times crossed fullcal iip3sweep clean

all: netlists layout cosim model

netlists: $(NETLISTS)

# Netlist a leaf cell as a subcircuit
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
		--tcl 'set top_is_subckt 1; set undo_type memory' $< > build/xschem/$*.log 2>&1
	@grep -q "^\.subckt $* " $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# Draw the 4-path core with the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): layout/rx_core.py
	@mkdir -p build/layout
	@echo "drawing rx_core"
	@$(PYTHON_EXE) layout/rx_core.py $@

# Plot the core's layout and schematic for the documents
plots: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_rx_core.py

# Plot every leaf schematic into doc/schematic_CELL.png
schematics:
	$(PYTHON) layout/plot_schematics.py

# Build the calibration logic for d_cosim
# vlnggen names the library after the first Verilog file and works in the current folder.
cosim: $(COSIM)

$(COSIM): benches/cosim/vitra_cal_cosim.v rtl/vitra_cal.sv
	@mkdir -p build/cosim
	@echo "building the co-simulation library"
	@cd build/cosim && rm -rf vitra_cal_cosim_obj_dir vitra_cal_cosim.so && \
		ngspice vlnggen $(CURDIR)/benches/cosim/vitra_cal_cosim.v $(CURDIR)/rtl/vitra_cal.sv \
		< /dev/null > vlnggen.log 2>&1
	@test -f $(COSIM) || { echo "vlnggen made no library"; tail -20 build/cosim/vlnggen.log; exit 1; }

# The same logic from reset, for the full calibration on transistors
$(COSIM_RUN): benches/cosim/vitra_cal_run.v rtl/vitra_cal.sv
	@mkdir -p build/cosim
	@echo "building the co-simulation library from reset"
	@cd build/cosim && rm -rf vitra_cal_run_obj_dir vitra_cal_run.so && \
		ngspice vlnggen $(CURDIR)/benches/cosim/vitra_cal_run.v $(CURDIR)/rtl/vitra_cal.sv \
		< /dev/null > vlnggen_run.log 2>&1
	@test -f $(COSIM_RUN) || { echo "vlnggen made no library"; tail -20 build/cosim/vlnggen_run.log; exit 1; }

# Build the real-number models and the search that runs on the offset model
model: $(MODEL)

build/model/offset_search.vvp: rtl/vitra_cal.sv model/baseband_offset.sv benches/offset/offset_search.sv
	@mkdir -p build/model
	@echo "building the offset model's search"
	@iverilog -g2012 -o $@ $^

build/model/model915.vvp: model/complex_math.sv model/rx_path.sv benches/model/model915.sv
	@mkdir -p build/model
	@echo "building the receive-path model"
	@iverilog -g2012 -o $@ $^

build/model/calibration.vvp: model/complex_math.sv rtl/vitra_cal.sv model/baseband_offset.sv model/rx_path.sv benches/model/calibration.sv
	@mkdir -p build/model
	@echo "building the calibration model"
	@iverilog -g2012 -o $@ $^

# Run the calibration logic's bench and reset test
logic:
	$(PYTHON) -m vitra.logic --out build/logic

# Place and route the calibration logic with the stock flow
flow:
	flow/vitra_cal/run.sh

# Run the receive path and the whole circuit at the typical corner side by side, a core each
TYPICAL_JOBS ?= 3

typical: all
	signoff sim $(CONFIG) rx433 rx960 chip --corner tt -j $(TYPICAL_JOBS) --out build/typical

unit:
	$(PYTHON) -m pytest -q tests

signoff: signoff-core signoff-models

# signoff gets no make flags, because the commands that it runs may call make themselves
signoff-core: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(CORE_CONFIG)

signoff-models: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(CONFIG)

# Minutes of each bench run in the last sign-off run, against the plan
times:
	$(PYTHON) -m vitra.run_times build/signoff/vitra

# The unit tests and both sign-off runs go side by side, and their lines interleave as they come
test: all
	@$(MAKE) --no-print-directory -j 3 unit signoff-core signoff-models
	@$(MAKE) --no-print-directory times
	@echo "open items in signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# Run each block's shortest benches at the crossed corners and record the table, misses too
CROSSED := ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives
CROSSED_BENCHES := rx960 loops dacstep comparator startup startup_dc startup_499 startup_960
CROSSED_JOBS ?= 8

crossed: all
	@mkdir -p build
	-signoff sim runs/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(CROSSED_JOBS) --out build/crossed > build/crossed.log 2>&1
	@{ echo "# Crossed corners"; echo; \
	   echo "Made by make crossed on $$(date -u +%F) from commit $(COMMIT):"; \
	   echo "signoff sim runs/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(CROSSED_JOBS)."; \
	   echo "The table and the lines below are that run's own output, misses included."; echo; \
	   cat build/crossed/spec/table.md; echo; echo '```'; cat build/crossed.log; echo '```'; } > runs/crossed.md
	@echo "wrote runs/crossed.md"

# Calibrate two mismatch samples on transistors from EN through READY and record it, misses too
fullcal: all $(COSIM_RUN)
	@mkdir -p build
	-signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2 --out build/fullcal > build/fullcal.log 2>&1
	@{ echo "# Full calibration on transistors"; echo; \
	   echo "Made by make fullcal on $$(date -u +%F) from commit $(COMMIT):"; \
	   echo "signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2."; \
	   echo "The table and the lines below are that run's own output, misses included."; echo; \
	   cat build/fullcal/spec/table.md; echo; echo '```'; cat build/fullcal.log; echo '```'; } > runs/fullcal.md
	@echo "wrote runs/fullcal.md"

# Sweep the blocker level of the out-of-band IIP3 at typical and record the fitted slopes, misses too
IIP3_JOBS ?= 5

iip3sweep: all
	@mkdir -p build
	-signoff sim runs/iip3_sweep.toml iip3_sweep --corner tt -j $(IIP3_JOBS) --out build/iip3sweep > build/iip3sweep.log 2>&1
	@{ echo "# Out-of-band IIP3 sweep"; echo; \
	   echo "Made by make iip3sweep on $$(date -u +%F) from commit $(COMMIT):"; \
	   echo "signoff sim runs/iip3_sweep.toml iip3_sweep --corner tt -j $(IIP3_JOBS), then $(PYTHON) -m vitra.iip3_sweep."; \
	   echo "The table and the lines below are those runs' own output, misses included."; echo; \
	   cat build/iip3sweep/spec/table.md; echo; \
	   $(PYTHON) -m vitra.iip3_sweep build/iip3sweep 2>&1; echo; \
	   echo '```'; cat build/iip3sweep.log; echo '```'; } > runs/iip3_sweep.md
	@echo "wrote runs/iip3_sweep.md"

# Run the datasheet's benches and draw its plots; make fullcal first for the calibration sequence
DATASHEET_JOBS ?= 6

datasheet: all
	@mkdir -p build
	signoff sim $(CONFIG) rx433 rx960 model915 calibration startup --corner tt -j $(DATASHEET_JOBS) --out build/datasheet
	signoff sim $(CONFIG) offset --corner tt,slow,fast --samples 20 -j $(DATASHEET_JOBS) --out build/datasheet_offset
	$(PYTHON) doc/plot_datasheet.py

clean:
	rm -rf build
