# ============================================================================
# Makefile  Ortrip build, simulation and checks
# ============================================================================
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := ortrip_bias ortrip_error_amp ortrip_sum_amp ortrip_ff_amp ortrip_pass
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem needs a writable $HOME/.xschem, so it gets one of its own in build/.
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x \
          --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlist
netlist: $(NETLISTS)

# ----------------------------------------------------------------------------
# Operating point hints, remade by hand after a cell changes much
# ----------------------------------------------------------------------------
DUMPS   := build/signoff/ophint.sim.opdump/spec/opdump
CORNERS := build/signoff/ophint_corners/spec/opdump

.PHONY: ophint
ophint: $(NETLISTS)
	signoff sim benches/ophint.toml opdump --corner typical --at vdd=1.8,3.3
	signoff sim benches/ophint.toml opdump --corner slow_cold,slow_hot,fast_hot \
	    --at vdd=1.8 --out build/signoff/ophint_corners
	tclsh benches/ophint.tcl $(DUMPS)/typical_vdd_1.8/opdump.txt \
	    $(DUMPS)/typical_vdd_3.3/opdump.txt $(DUMPS)/typical_vdd_1.8/sweep.raw \
	    $(CORNERS)/slow_cold_vdd_1.8/opdump.txt $(CORNERS)/slow_hot_vdd_1.8/opdump.txt \
	    $(CORNERS)/fast_hot_vdd_1.8/opdump.txt > benches/ophint.spice

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/ortrip_core.gds build/ortrip_core.spice

build/layout/ortrip_core.gds: layout/ortrip_core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ortrip_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^ortrip_core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	klayout -zz -rd source=build/layout/ortrip_core_magic.gds -rd target=$@ -r layout/extblock.py

build/ortrip_core.spice: spice/ortrip_core.spice build/xschem/ortrip_sum_amp.spice build/xschem/ortrip_ff_amp.spice
	cat $^ > $@

LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: plots
plots: doc/plots/ortrip_core_layout.png

doc/plots/ortrip_core_layout.png: build/layout/ortrip_core.gds layout/plot_layout.py
	@mkdir -p doc/plots
	klayout -zz -rd source=$< -rd layers=$(LYP) -rd target=$@ -r layout/plot_layout.py

# ----------------------------------------------------------------------------
# Main job: function and supply rejection at the typical corner
# ----------------------------------------------------------------------------
.PHONY: sim
sim: netlist
	signoff sim signoff/ortrip.toml function psr --corner typical --samples 1 --out build/sim
	@cat build/sim/spec/table.md

# ----------------------------------------------------------------------------
# Checks: the project's tests, the open list, then sign-off of every
# configuration (its verdict is the last line)
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test check
test:
	tclsh tests/all.tcl build/tests

check: netlist test
	@echo "---- signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

.PHONY: clean
clean:
	rm -rf build
