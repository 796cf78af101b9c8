CELLS := hg_sample hg_latch hg_segclk hg_node hg_filter hg_ota hg_comp hg_bias hg_clkin
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/hg_seq_cosim
STIMULI := build/stim/light_link.spice build/stim/light_wake.spice
PATTERN := tests/cases/pattern40.txt

.PHONY: all netlist rtl stim link test unit signoff pending plots clean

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

rtl: $(COSIM)

$(COSIM): rtl/hg_seq.sv rtl/hg_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/hg_seq_cosim.sv rtl/hg_seq.sv

stim: $(STIMULI)

# the pattern's first bit meets segment 0's first sample in the fifth frame
build/stim/light_link.spice: $(PATTERN) benches/stimulus.py
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 2

build/stim/light_wake.spice: $(PATTERN) benches/stimulus.py
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 36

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

clean:
	rm -rf build
