LEAVES := xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit
DRAWN := xo_pierce xo_bias xo_detector
CONFIGS := signoff/komlet.toml signoff/komlet_core.toml
BENCH ?= dal
CORNER ?= tt

export PDK = ihp-sg13g2
export TMPDIR ?= /tmp
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist bank rtl layout plots flow rules diagnostics restart crossings curves sim model logic signoff test clean

all: netlist rtl layout

# NETLISTS
netlist: $(LEAVES:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# The bank is typed out by its script and committed; this only checks that it is current.
bank:
	tclsh spice/gen_bank.tcl build/bank.spice
	cmp build/bank.spice spice/bank.spice

# LAYOUT
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	printf 'source layout/%s.tcl\ngds write %s\nquit -noprompt\n' $* $@ | \
		magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/$*.log 2>&1
	test -s $@
	$(PYTHON_EXE) scripts/add_extblock.py $@

# The LVS reference is the schematic netlist without its estimated wire loads
# (Cw_*), which no layout can hold and extraction replaces.
build/lvs/%.spice: build/netlist/%.spice
	mkdir -p build/lvs
	grep -v '^Cw_' $< > $@

# Pictures of the drawn cells for the documents
plots: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Curves of the datasheet, drawn from a sign-off run's folders (RUNS) and the
# diagnostic whole-circuit run (DIAG)
RUNS ?= build/signoff/komlet/spec
DIAG ?= build/diag/runs/tt_dal

curves:
	tclsh scripts/plot.tcl envelope $(RUNS)/model/tt doc/model_envelope.png
	tclsh scripts/plot.tcl rn doc/rn_load.png tt=$(RUNS)/model/tt ss=$(RUNS)/model/ss ff=$(RUNS)/model/ff
	tclsh scripts/plot.tcl ramp $(RUNS)/dal/tt doc/dal_ramp.png "XIN and CLK over the load ramp, whole circuit at tt (schematic)"
	tclsh scripts/plot.tcl ramp $(DIAG) doc/dal_ramp_diagnostic.png "XIN and CLK, whole circuit at tt on the SWIGATE-free model copy (diagnostic)"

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

# DIAGNOSTICS
# The clock and dal benches on a copy of the kit's models with SWIGATE = 0,
# made in build/diag at run time; outside CI, for the design notes only.
diagnostics: all
	tclsh scripts/diagnostics.tcl -j 3

# WARM RESTART
# EN high with the crystal still at about the settled 3.7 pF current, until
# READY; outside CI for its CPU time, results recorded in the README.
restart: all
	tclsh scripts/restart.tcl tt

# CROSSED CORNERS
# Supply and temperature ends crossed, with the passives opposite the MOS;
# outside CI, and its table is committed as doc/crossings.rst.
crossings: all
	tclsh scripts/crossings.tcl -j 1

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
