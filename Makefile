# Vitra build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := rx_core bias lo_div2 lo_pulse div_gate div2 div_select bb_buffer offset_dac strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/vitra_cal_cosim.so
CONFIG := signoff/vitra.toml
MODEL := build/model/offset_search.vvp
CORE_CONFIG := signoff/rx_core.toml
LAYOUT := build/layout/rx_core.gds

.PHONY: all netlists layout plots schematics cosim model typical test unit signoff times crossed clean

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

# Build the calibration search on the offset model for the offset bench
model: $(MODEL)

$(MODEL): rtl/vitra_cal.sv model/baseband_offset.sv benches/offset/offset_search.sv
	@mkdir -p build/model
	@echo "building the offset model's search"
	@iverilog -g2012 -o $@ $^

# Run the receive path and the whole circuit at the typical corner
typical: all
	signoff sim $(CONFIG) rx433 --corner tt
	signoff sim $(CONFIG) rx960 --corner tt
	signoff sim $(CONFIG) chip --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Minutes of each bench run in the last sign-off run, against the plan
times:
	$(PYTHON) -m vitra.run_times build/signoff/vitra

test: all unit signoff times
	@echo "open items in signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# Run each block's shortest benches at the crossed corners and record the table, misses too
CROSSED := ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives
CROSSED_BENCHES := rx960 loops dacstep comparator startup startup_dc
CROSSED_JOBS ?= 8

crossed: all
	@mkdir -p build
	-signoff sim runs/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(CROSSED_JOBS) --out build/crossed > build/crossed.log 2>&1
	@{ echo "# Crossed corners"; echo; \
	   echo "Made by make crossed on $$(date -u +%F) from commit $$(git rev-parse --short HEAD):"; \
	   echo "signoff sim runs/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(CROSSED_JOBS)."; \
	   echo "The table and the lines below are that run's own output, misses included."; echo; \
	   cat build/crossed/spec/table.md; echo; echo '```'; cat build/crossed.log; echo '```'; } > runs/crossed.md
	@echo "wrote runs/crossed.md"

clean:
	rm -rf build
