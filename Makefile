LEAVES := xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit
CONFIGS := signoff/komlet.toml signoff/komlet_core.toml
BENCH ?= dal
CORNER ?= tt

export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlist bank rtl sim model logic signoff test clean

all: netlist rtl

# NETLISTS
netlist: $(LEAVES:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# The bank is typed out by its script and committed; this only checks that it is current.
bank:
	tclsh spice/gen_bank.tcl build/bank.spice
	cmp build/bank.spice spice/bank.spice

# LOGIC
rtl: build/rtl/dal_ctrl.vvp

build/rtl/dal_ctrl.vvp: rtl/dal_ctrl.sv rtl/dal_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# SIMULATION
sim: all
	signoff sim signoff/komlet.toml $(BENCH) --corner $(CORNER)

# The model bench at one corner, and the controller's bench with its reset test
model: all
	signoff sim signoff/komlet.toml model --corner $(CORNER)

logic:
	signoff sim signoff/komlet.toml logic

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
