PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := mrc_core ota_fd comp sw_ref ref_div ptat dac_ldo dac6 bias outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/telrix.toml
CORE_CONFIG := signoff/mrc_core.toml

.PHONY: all netlist typ tcl-test signoff test clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME lacks .xschem, and runs started together need the memory undo
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

typ: netlist layout-gds
	signoff sim $(CONFIG) osc --corner tt

tcl-test:
	tclsh tests/run_tcl_tests.tcl
	tclsh tests/datasheet_tests.tcl
	tclsh tests/model_tests.tcl

signoff: netlist layout-gds
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: netlist layout-png-build
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run_tcl_tests.tcl
	tclsh tests/datasheet_tests.tcl
	tclsh tests/model_tests.tcl
	tclsh tcl/datasheet.tcl -doc build/datasheet/doc/datasheet.md -layout build/layout/mrc_core_layout.png

clean:
	rm -rf build

.PHONY: layout layout-gds layout-png layout-png-build
LAYOUT_FLAGS ?= -j 2

layout-gds:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mrc_core.tcl

# make layout renders the committed picture, make test a copy under build
layout-png: layout-gds
	klayout -zz -r layout/mrc_core_png.py -rd gds=build/layout/mrc_core.gds -rd png=doc/mrc_core_layout.png

layout-png-build: layout-gds
	klayout -zz -r layout/mrc_core_png.py -rd gds=build/layout/mrc_core.gds -rd png=build/layout/mrc_core_layout.png

layout: layout-png netlist
	signoff run $(CORE_CONFIG) $(LAYOUT_FLAGS)

# corner and mismatch figures of every bench in signoff/corners.toml, outside CI;
# corners-reduced tries the scheduling and the report on a copy with few seeds
CORNERS_JOBS ?= $(shell nproc)
.PHONY: corners corners-reduced
corners: netlist layout-gds
	tclsh tcl/corners_report.tcl -config signoff/corners.toml -out build/corners -jobs $(CORNERS_JOBS) -doc doc/corners.md

corners-reduced: netlist layout-gds
	@mkdir -p build/corners_reduced
	tclsh tcl/corners_report.tcl -config tests/cases/corners_reduced.toml -out build/corners_reduced/runs -jobs $(CORNERS_JOBS) -doc build/corners_reduced/corners.md

# trim logic: self-checking Verilator bench and Icarus reset test
.PHONY: sar
sar:
	tclsh tcl/sar_tb.tcl

# the Verilog-A model: compile, fit at every corner from the transistor run,
# sweep every code and compare with the transistors at code 32
MODEL_CORNERS := tt,ss_hot,ff_cold,ss_cold
.PHONY: model cal
model: netlist layout-gds
	@mkdir -p build/osdi
	openvaf model/telrix_osc.va -o build/osdi/telrix_osc.osdi
	signoff sim $(CONFIG) sweep agree --corner $(MODEL_CORNERS) --samples 0 -j $$(nproc) --out build/model

# calibration: the model search and the transistors at its code, every corner and seed
cal: netlist layout-gds
	signoff sim $(CONFIG) trim --corner $(MODEL_CORNERS) --samples 4 -j $$(nproc) --out build/cal

# doc/datasheet.in.md filled into doc/datasheet.md with its plots, from the last
# signoff run of signoff/telrix.toml in build/signoff/telrix and from doc/corners.md
.PHONY: datasheet
datasheet:
	tclsh tcl/datasheet.tcl

# trim logic through the stock OpenROAD flow on sky130hd, slow and fast corners
.PHONY: flow
flow:
	tclsh flow/run_flow.tcl
