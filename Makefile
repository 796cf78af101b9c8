CELLS := hg_sample hg_latch hg_segclk hg_node hg_filter hg_ota hg_comp hg_bias hg_clkin
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/hg_seq_cosim
STIMULI := build/stim/light_link.spice build/stim/light_wake.spice
PATTERN := tests/cases/pattern40.txt

.PHONY: all netlist rtl stim layout layout-png link test unit signoff pending plots crossed crossed-runs crossed-doc clean FORCE

all: link

netlist: $(NETLISTS) build/netlist/hg_core_full.spice

# hg_core with every subcircuit below it, for the core's own configuration; the
# estimated well junction stays out, because the drawn well replaces it
CORE_LEAVES := hg_node hg_segclk hg_sample hg_latch
build/netlist/hg_core_full.spice: spice/hg_core.spice spice/hg_segment.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ | grep -v '^dwell ' > $@

# xschem wants its own folder in HOME before the first run
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

LAYOUTS := build/layout/hg_sample.gds build/layout/hg_latch.gds

layout: $(LAYOUTS)

# stdin is closed so that an error in the script ends magic instead of leaving it at its prompt
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

layout-png: $(LAYOUTS:build/layout/%.gds=doc/%.png)

doc/hg_%.png: build/layout/hg_%.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

rtl: $(COSIM)

$(COSIM): rtl/hg_seq.sv rtl/hg_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/hg_seq_cosim.sv rtl/hg_seq.sv

stim: $(STIMULI)

# the pattern's first bit meets segment 0's first sample in the fifth frame; the decks
# move the light by tlight to their measured sampling instants
build/stim/light_link.spice: $(PATTERN) benches/stimulus.py
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 2 --delay-param tlight

build/stim/light_wake.spice: $(PATTERN) benches/stimulus.py
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 36 --delay-param tlight

link: netlist rtl stim
	signoff sim signoff/hourglass.toml link --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl stim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true

test: netlist rtl stim
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# datasheet plots from the last whole run
plots:
	$(PYTHON) doc/plots.py build/signoff/hourglass

# crossed corners, outside CI: one run of each short bench at each corner of
# corners/crossed.toml, and of the wake bench at the few that stress the bias and
# the preset most, written to doc/crossed_corners.md
CROSSED_CONFIG := corners/crossed.toml
CROSSED_CORNERS := ff_lv_hot ss_hv_hot ss_rclow_cold ss_rclow_hot ff_rchigh_cold ff_rchigh_hot sf_cold sf_hot fs_cold fs_hot
CROSSED_BENCHES := link offset servo pd
WAKE_CORNERS := sf_cold fs_cold ss_hv_hot
CROSSED_RUNS := build/crossed
CROSSED_DOC := doc/crossed_corners.md
CROSSED_JOBS := 2

# wake first, because its runs are the longest
CROSSED_TIMES := $(WAKE_CORNERS:%=$(CROSSED_RUNS)/wake/%.cpu) \
	$(foreach bench,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=$(CROSSED_RUNS)/$(bench)/%.cpu))

# the first line of the document repeats the settings that change its figures
CROSSED_SETTINGS := $(foreach name,CROSSED_CORNERS CROSSED_BENCHES WAKE_CORNERS,\
	$(if $(filter command line,$(origin $(name))),$(name)="$(strip $($(name)))"))
CROSSED_COMMAND := $(strip make crossed $(CROSSED_SETTINGS))

crossed: netlist rtl stim
	@mkdir -p $(CROSSED_RUNS)
	git describe --always --dirty > $(CROSSED_RUNS)/commit
	$(MAKE) --no-print-directory -j $(CROSSED_JOBS) crossed-runs
	$(MAKE) --no-print-directory crossed-doc

# the document alone, from the runs already in CROSSED_RUNS
crossed-doc:
	$(PYTHON) doc/crossed.py --config $(CROSSED_CONFIG) --runs $(CROSSED_RUNS) \
		--corners "$(CROSSED_CORNERS)" --benches "$(CROSSED_BENCHES)" --wake-corners "$(WAKE_CORNERS)" \
		--command '$(CROSSED_COMMAND)' --commit "$$(cat $(CROSSED_RUNS)/commit)" --out $(CROSSED_DOC)

crossed-runs: $(CROSSED_TIMES)

# signoff sim exits 1 on a missed row, so its status is ignored here; doc/crossed.py
# fails on any run that printed no figures
$(CROSSED_RUNS)/%.cpu: FORCE
	@mkdir -p $(@D)
	-/usr/bin/time -f '%U %S %e' -o $@.part signoff sim $(CROSSED_CONFIG) $(notdir $(@D)) \
		--corner $(notdir $*) --samples 0 --out $(CROSSED_RUNS)/$* -j 1 > $(CROSSED_RUNS)/$*.log 2>&1
	@mv $@.part $@

FORCE:

clean:
	rm -rf build
