LEAVES := xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit
CONFIGS := signoff/komlet.toml signoff/komlet_core.toml
BENCH ?= dal
CORNER ?= tt

export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlist bank rtl flow rules sim signoff test clean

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

# STOCK FLOW
flow:
	tclsh flow/run.tcl

# LAYOUT RULES
# LU.b and the wide-line spacing rules, measured by our own script
RULE_CELLS := xo_bias xo_pierce xo_detector

rules:
	@for cell in $(RULE_CELLS); do \
	    test -f build/layout/$$cell.gds || { echo "rules: build/layout/$$cell.gds is missing, so $$cell is not drawn yet" >&2; exit 1; }; \
	done
	tclsh scripts/layout_rules.tcl $(RULE_CELLS:%=build/layout/%.gds)

# SIMULATION
sim: all
	signoff sim signoff/komlet.toml $(BENCH) --corner $(CORNER)

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
