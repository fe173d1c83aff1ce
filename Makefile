PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core bias_dac sense_mirror comparator vref_divider por clock_buffer out_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/sar_trim_cosim.vvp
RTL := rtl/sar_trim.sv rtl/sar_trim_cosim.sv

.PHONY: all netlists logic layout layout-png test main signoff crossings flow datasheet model model-sweep model-codes esd-record clean

all: netlists logic layout model

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and an in-memory undo when runs overlap
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

logic: $(LOGIC)

# magic reads its script from stdin after an error, so give it none
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/npn13G2.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > $(@D)/lna_core.log 2>&1
	@test -s $@ || { tail -20 $(@D)/lna_core.log; echo "magic wrote no layout"; exit 1; }

layout-png: build/layout/lna_core.gds
	klayout -zz -r layout/lna_core_png.py -rd gds=$< -rd png=doc/lna_core_layout.png -rd lyp=$(LYP) -rd width=900 -rd height=640

model: build/model/gurwave_amp.osdi

build/model/gurwave_amp.osdi: model/gurwave_amp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(LOGIC): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_trim_cosim -o $@ $(RTL)

test: all
	tclsh tests/all.tcl

main: all
	signoff sim signoff/gurwave.toml chain --corner tt

signoff: all
	signoff run signoff/gurwave.toml

# the datasheet's tables and plots from the last whole run of signoff/gurwave.toml
DOC ?= doc
RUN ?= the last whole run
datasheet:
	@mkdir -p $(DOC)/plots
	tclsh scripts/plots.tcl build/signoff/gurwave/spec $(DOC)/plots
	tclsh scripts/datasheet.tcl signoff/gurwave.toml build/signoff/gurwave/spec "$(RUN)" $(DOC)

# the trim logic through the stock openroad flow, into build/flow
flow:
	tclsh benches/flow.tcl

# outside ci, recorded with its failures
crossings: all
	tclsh scripts/crossings.tcl doc/crossings.md

# outside ci, the hbm and cdm discharges with their failures
esd-record: all
	tclsh scripts/esd_record.tcl doc/esd_record.md

model-sweep: all
	tclsh scripts/model_sweep.tcl doc/model_sweep.md

model-codes: all
	tclsh scripts/model_codes.tcl doc/model_codes.md

clean:
	rm -rf build
