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
netlist: $(NETLISTS) build/ortrip_core.spice build/ortrip_macro.spice

# The drawn core's schematic: its own level over the two amplifiers
build/ortrip_core.spice: spice/ortrip_core.spice build/xschem/ortrip_sum_amp.spice build/xschem/ortrip_ff_amp.spice
	cat $^ > $@

# The macro's schematic: both top levels over the core and the leaves
build/ortrip_macro.spice: spice/ortrip.spice build/ortrip_core.spice $(NETLISTS)
	cat $^ > $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := ortrip_pass ortrip_error_amp ortrip_bias
DRAWN  := ortrip_core $(LEAVES)

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.merged.spice) build/ortrip_core.spice

build/layout/ortrip_core.gds: layout/ortrip_core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ortrip_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^ortrip_core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	klayout -zz -rd source=build/layout/ortrip_core_magic.gds -rd target=$@ -r layout/extblock.py

# Leaf cells: each script writes its .mag files and GDS into build/layout/CELL
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q "^$*:" build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	klayout -zz -rd source=build/layout/$*/$*_magic.gds -rd target=$@ -r layout/extblock.py

# Extraction with parallel fingers merged, which signoff takes as the cell's
# extracted netlist. Each MOS gets pre_layout=0, because the extraction
# already holds the wiring and fringe capacitance that the kit's models
# otherwise estimate.
build/layout/%.merged.spice: build/layout/%.gds layout/extract.tcl
	@rm -rf build/layout/$*/extract
	@mkdir -p build/layout/$*/extract
	cd build/layout/$*/extract && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@grep -q "^$*: extracted" build/layout/$*/extract/extract.log || { tail -20 build/layout/$*/extract/extract.log; exit 1; }
	@! grep -q '^+' build/layout/$*/extract/$*.spice || { echo "$*: continued device lines"; exit 1; }
	sed -E '/ sg13_hv_[np]mos /s/$$/ pre_layout=0/' build/layout/$*/extract/$*.spice > $@
	@test "$$(grep -c ' sg13_hv_[np]mos ' $@)" = "$$(grep -c 'pre_layout=0' $@)"

LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

SCHEMATIC_PLOTS := $(CELLS:%=doc/plots/schematic_%.png)

RUN      ?= build/signoff/ortrip
RUN_NAME ?= the sign-off run in $(RUN)

.PHONY: plots curves
LAYOUT_PLOTS := $(DRAWN:%=doc/plots/%_layout.png)

plots: $(LAYOUT_PLOTS) $(SCHEMATIC_PLOTS) curves

# Datasheet curves from the records of the last sign-off run (make check),
# the supply rejection from the model in Icarus at every corner
curves: benches/curves.tcl benches/plot.tcl model/model.tcl model/ortrip.sv
	@test -f $(RUN)/report.json || { echo "no sign-off run in $(RUN): run make check first"; exit 1; }
	@command -v rsvg-convert > /dev/null || { echo "rsvg-convert not found (librsvg2-bin)"; exit 1; }
	tclsh benches/curves.tcl $(RUN) doc/plots "$(RUN_NAME)"

doc/plots/%_layout.png: build/layout/%.gds layout/plot_layout.py
	@mkdir -p doc/plots
	klayout -zz -rd source=$< -rd layers=$(LYP) -rd target=$@ -r layout/plot_layout.py

# Leaf schematics: SVG from xschem, PNG from rsvg-convert (librsvg2-bin)
doc/plots/schematic_%.png: xschem/%.sch xschem/xschemrc layout/plot_schematic.tcl
	@command -v xschem > /dev/null || { echo "xschem not found"; exit 1; }
	@command -v rsvg-convert > /dev/null || { echo "rsvg-convert not found (librsvg2-bin)"; exit 1; }
	@mkdir -p build/plots build/home/.xschem doc/plots
	@rm -f build/plots/$*.svg $@
	HOME=$(CURDIR)/build/home xschem -x -q --rcfile xschem/xschemrc \
	    --tcl 'set plot_target build/plots/$*.svg' --script layout/plot_schematic.tcl $<
	@test -s build/plots/$*.svg || { echo "xschem wrote no SVG of $*"; exit 1; }
	rsvg-convert -b white -o $@ build/plots/$*.svg
	@test -s $@ || { echo "rsvg-convert wrote no PNG of $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Behavioural model: Icarus and Verilator, and its self-checking testbench
# ----------------------------------------------------------------------------
MODEL := model/ortrip.sv

.PHONY: model
model: $(MODEL) model/ortrip_tb.sv model/ripple_tb.sv
	@mkdir -p build/model
	verilator --lint-only -Wall --timing --top-module ortrip_tb $(MODEL) model/ortrip_tb.sv
	verilator --lint-only -Wall --timing --top-module ripple_tb $(MODEL) model/ripple_tb.sv
	iverilog -g2012 -o build/model/ortrip_tb.vvp $(MODEL) model/ortrip_tb.sv
	vvp -n build/model/ortrip_tb.vvp | tee build/model/ortrip_tb.log
	@grep -q 'ortrip_tb: every check passed' build/model/ortrip_tb.log

# ----------------------------------------------------------------------------
# Main job: function and supply rejection at the typical corner
# ----------------------------------------------------------------------------
.PHONY: sim
sim: netlist
	signoff sim signoff/ortrip.toml function psr --corner typical --samples 0 --out build/sim
	@cat build/sim/spec/table.md

# ----------------------------------------------------------------------------
# Crossed corners: each block's short bench once at the crossings of the
# specification's ranges, outside CI (figures in build/crossed/spec/values.csv)
# ----------------------------------------------------------------------------
CROSSED := ss_cold_bcs_3v3,ff_hot_wcs_1v8,ff_cold_3v3,sf_room,sf_hot,fs_room,fs_hot,tt_cold_1v8,tt_hot_3v3

.PHONY: crossed
crossed: netlist
	signoff sim benches/crossed.toml function bias_startup startup stb_amps stb_loop psr \
	    --corner $(CROSSED) --samples 0 -j 5 --out build/crossed
	@cat build/crossed/spec/table.md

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

$(REVIEW)/no_lead/ortrip_core.spice: spice/ortrip_core.spice $(REVIEW)/no_lead/ortrip_ff_amp.spice
	cat spice/ortrip_core.spice $(REVIEW)/no_lead/ortrip_sum_amp.spice $(REVIEW)/no_lead/ortrip_ff_amp.spice > $@

$(REVIEW)/no_lead.toml: signoff/ortrip.toml
	@mkdir -p $(REVIEW)
	sed 's#build/xschem/{cell}#$(REVIEW)/no_lead/{cell}#; s#build/ortrip_core.spice#$(REVIEW)/no_lead/ortrip_core.spice#' $< > $@
	grep -q '$(REVIEW)/no_lead/{cell}' $@
	grep -q '$(REVIEW)/no_lead/ortrip_core.spice' $@

$(REVIEW)/review.toml: signoff/ortrip.toml
	@mkdir -p $(REVIEW)
	{ cat $<; printf '\n[[bench]]\nname = "psr_coupling"\ncommand = "tclsh benches/run.tcl psr_coupling 25m"\ncell = ["ortrip_bias", "ortrip_error_amp", "ortrip_core", "ortrip_pass"]\n'; } > $@

# The main loop's margin on other boards: capacitor, ESR, ESL and the length
# of the force and sense traces, one at a time
BOARDS := cout_2u2:board_cout=2.2u cout_10u:board_cout=10u esr_2m:board_esr=2m \
          esr_50m:board_esr=50m esl_1n:board_esl=1n trace_0mm5:board_trace_mm=0.5 \
          trace_10mm:board_trace_mm=10

$(REVIEW)/board.toml: signoff/ortrip.toml Makefile
	@mkdir -p $(REVIEW)
	{ cat $<; for board in $(BOARDS); do \
	    printf '\n[[bench]]\nname = "stb_loop_%s"\ncommand = "tclsh benches/run.tcl stb_loop 0.1m,1m,10m,25m -- %s"\ncell = ["ortrip_bias", "ortrip_error_amp", "ortrip_core", "ortrip_pass"]\n' \
	        $${board%%:*} $${board#*:}; done; } > $@

.PHONY: review-board
review-board: netlist layout $(REVIEW)/board.toml
	signoff sim $(REVIEW)/board.toml $(foreach board,$(BOARDS),stb_loop_$(firstword $(subst :, ,$(board)))) \
	    --corner typical,slow_cold --samples 0 -j 6 --out $(REVIEW)/board
	@cat $(REVIEW)/board/spec/table.md

.PHONY: review-ff-lead review-coupling
review-ff-lead: netlist $(REVIEW)/no_lead/ortrip_core.spice $(REVIEW)/no_lead.toml
	@for corner in $(REVIEWS); do \
	    signoff sim signoff/ortrip.toml stb_amps --corner $$corner --samples 0 -j 2 --schematic \
	        --out $(REVIEW)/lead_$$corner > $(REVIEW)/lead_$$corner.log || exit 1; \
	    signoff sim $(REVIEW)/no_lead.toml stb_amps --corner $$corner --samples 0 -j 2 --schematic \
	        --out $(REVIEW)/no_lead_$$corner > $(REVIEW)/no_lead_$$corner.log || exit 1; \
	done
	tclsh benches/review.tcl stb_amps $(REVIEW) \
	    "pm_sum_deg pm_ff_deg crossing_sum_25ma_mhz crossing_ff_25ma_mhz" "lead no_lead" "$(REVIEWS)"

review-coupling: netlist $(REVIEW)/review.toml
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

check: netlist layout test
	@echo "---- signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

.PHONY: clean
clean:
	rm -rf build
