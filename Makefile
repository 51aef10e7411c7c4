# Vitra build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := rx_core bias lo_div2 lo_pulse cal_div bb_buffer offset_dac strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/vitra_cal_cosim.so
CONFIG := signoff/vitra.toml
CORE_CONFIG := signoff/rx_core.toml
LAYOUT := build/layout/rx_core.gds

.PHONY: all netlists layout plots cosim typical test unit signoff times clean

all: netlists layout cosim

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

clean:
	rm -rf build
