PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := mrc_core ota_fd comp sw_ref ref_div ptat dac_ldo dac6 bias outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/telrix.toml

.PHONY: all netlist typ tcl-test signoff test clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME lacks .xschem, and runs started together need the memory undo
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

typ: netlist
	signoff sim $(CONFIG) osc --corner tt

tcl-test:
	tclsh tests/run_tcl_tests.tcl

signoff: netlist
	signoff run $(CONFIG)

test: netlist
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run_tcl_tests.tcl

clean:
	rm -rf build
