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
# Main job: function and supply rejection at the typical corner
# ----------------------------------------------------------------------------
.PHONY: sim
sim: netlist
	signoff sim signoff/ortrip.toml function psr --corner typical --samples 1 --out build/sim
	@cat build/sim/spec/table.md

# ----------------------------------------------------------------------------
# Design review runs, outside sign-off: the amplifier margins without the
# feed-forward lead beside those with it, and PSR against VIN coupling
# ----------------------------------------------------------------------------
REVIEW  := build/review
REVIEWS := typical slow_cold slow_hot fast_hot

# The lead comes out of a patched copy of the netlist, never the product.
$(REVIEW)/no_lead/ortrip_ff_amp.spice: build/xschem/ortrip_ff_amp.spice benches/no_ff_lead.patch $(NETLISTS)
	@mkdir -p $(REVIEW)/no_lead
	cp $(NETLISTS) $(REVIEW)/no_lead/
	patch -s -o $@ $< benches/no_ff_lead.patch
	! grep -q '^XCFF ' $@

$(REVIEW)/no_lead.toml: signoff/ortrip.toml
	@mkdir -p $(REVIEW)
	sed 's#build/xschem/{cell}#$(REVIEW)/no_lead/{cell}#' $< > $@
	grep -q '$(REVIEW)/no_lead/{cell}' $@

$(REVIEW)/review.toml: signoff/ortrip.toml
	@mkdir -p $(REVIEW)
	{ cat $<; printf '\n[[bench]]\nname = "psr_coupling"\ndeck = "benches/psr_coupling.spice"\npost = "tclsh benches/post.tcl psr_coupling"\n'; } > $@

.PHONY: review-ff-lead review-coupling
review-ff-lead: $(NETLISTS) $(REVIEW)/no_lead/ortrip_ff_amp.spice $(REVIEW)/no_lead.toml
	@for corner in $(REVIEWS); do \
	    signoff sim signoff/ortrip.toml stb_amps --corner $$corner --samples 0 -j 2 \
	        --out $(REVIEW)/lead_$$corner > $(REVIEW)/lead_$$corner.log || exit 1; \
	    signoff sim $(REVIEW)/no_lead.toml stb_amps --corner $$corner --samples 0 -j 2 \
	        --out $(REVIEW)/no_lead_$$corner > $(REVIEW)/no_lead_$$corner.log || exit 1; \
	done
	tclsh benches/review.tcl stb_amps $(REVIEW) \
	    "pm_sum_deg pm_ff_deg crossing_sum_25ma_mhz crossing_ff_25ma_mhz" "lead no_lead" "$(REVIEWS)"

review-coupling: $(NETLISTS) $(REVIEW)/review.toml
	signoff sim $(REVIEW)/review.toml psr_coupling --corner typical --samples 0 -j 2 \
	    --out $(REVIEW)/coupling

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
