PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core bias_dac sense_mirror comparator vref_divider por clock_buffer out_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/sar_trim_cosim.vvp
RTL := rtl/sar_trim.sv rtl/sar_trim_cosim.sv

.PHONY: all netlists logic test main signoff crossings clean

all: netlists logic

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and an in-memory undo when runs overlap
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

logic: $(LOGIC)

$(LOGIC): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_trim_cosim -o $@ $(RTL)

test: all
	tclsh tests/all.tcl

main: all
	signoff sim signoff/gurwave.toml chain --corner tt

signoff: all
	signoff run signoff/gurwave.toml

# outside ci, recorded with its failures
crossings: all
	tclsh scripts/crossings.tcl doc/crossings.md

clean:
	rm -rf build
