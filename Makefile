CELLS := hg_sample hg_latch hg_segclk hg_node hg_filter hg_ota hg_comp hg_bias hg_clkin
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/hg_seq_cosim
STIMULI := build/stim/light_link.spice build/stim/light_wake.spice build/stim/wake_low.sp build/stim/wake_high.sp
PATTERN := tests/cases/pattern40.txt

STEP_CORNERS := ff_cold ss_hot

.PHONY: all netlist rtl stim layout layout-png link test unit signoff pending plots servo-step crossed crossed-runs crossed-doc wake-sweep acquire-sweep model seq-netlist offset-split clean FORCE

all: link

netlist: $(NETLISTS) build/netlist/hg_segment_full.spice build/netlist/hg_core_full.spice

# the drawn cells with every subcircuit below them, for layout-versus-schematic; the
# estimated wire loads of the segment stay out, because the drawn cells replace them
SEGMENT_LEAVES := hg_segclk hg_sample hg_latch
build/netlist/hg_segment_full.spice: spice/hg_segment.spice $(SEGMENT_LEAVES:%=build/netlist/%.spice)
	cat $^ | grep -vE '^(cwp|cwn) ' > $@

build/netlist/hg_core_full.spice: spice/hg_core.spice build/netlist/hg_segment_full.spice build/netlist/hg_node.spice
	cat $^ > $@

# xschem wants its own folder in HOME before the first run
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

CELLS_DRAWN := hg_sample hg_latch hg_segclk hg_node hg_segment hg_core
LAYOUTS := $(CELLS_DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/hg_segment.gds: $(SEGMENT_LEAVES:%=build/layout/%.gds)
build/layout/hg_core.gds: build/layout/hg_segment.gds build/layout/hg_node.gds

# stdin is closed so that an error in the script ends magic instead of leaving it at its prompt
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# pictures of the core and of its sampling block for the datasheet
layout-png: doc/hg_core.png doc/hg_sample.png

doc/hg_%.png: build/layout/hg_%.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

rtl: $(COSIM)

$(COSIM): rtl/hg_seq.sv rtl/hg_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/hg_seq_cosim.sv rtl/hg_seq.sv

# spice/hg_seq_routed.spice from a fresh run of the stock flow, for the pd bench; the
# seq_flow bench fails while the committed file differs from its own run's
seq-netlist:
	$(PYTHON) benches/seq_flow.py --out build/seq_netlist --renew

stim: $(STIMULI)

# the pattern's first bit meets segment 0's first sample in the fifth frame; the decks
# move the light by tlight to their measured sampling instants
# the link bench judges the last of three passes, so that the servo has settled from the
# start of the clocks and of the pattern
build/stim/light_link.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 3 --delay-param tlight

build/stim/light_wake.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 14 --delay-param tlight

# the wake bench at the ends of the light's range, 0.5 and 1.5 of I_nom = 4 x IREF, with the
# pattern started where the acquire sweep found the node furthest from VREF at dvalid at ff_hot
# and at ss_cold (doc/acquire_sweep.md); the decks are the wake bench with their own light, and
# the post reads the started pattern
build/stim/light_low.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 14 --delay-param tlight \
		--mean-ua 20 --rotate-bits 15 --pattern-out build/stim/pattern_low.txt

build/stim/light_high.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 14 --delay-param tlight \
		--mean-ua 60 --rotate-bits 20 --pattern-out build/stim/pattern_high.txt

build/stim/wake_%.sp: benches/wake.sp build/stim/light_%.spice Makefile
	sed 's#build/stim/light_wake.spice#build/stim/light_$*.spice#' $< > $@
	@grep -q 'build/stim/light_$*.spice' $@ || { echo "no light in $@"; rm -f $@; exit 1; }

# the step of average photocurrent comes at the start of the third pass
build/stim/light_step.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 12 --step-ua 2 --step-ns 80.2

link: netlist rtl stim layout
	signoff sim signoff/hourglass.toml link --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl stim layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true

test: netlist rtl stim layout
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# too long for CI: its own configuration, one corner a run, make -j2 servo-step for both; the
# segments are extracted, as in the sign-off
servo-step: doc/servo_step.md

build/servo_step/%.txt: $(NETLISTS) build/netlist/hg_segment_full.spice build/netlist/hg_core_full.spice $(LAYOUTS) build/stim/light_step.spice benches/servo_step.sp benches/servo_step_post.py benches/servo_step.toml
	@mkdir -p build/servo_step
	signoff sim benches/servo_step.toml servo_step --corner $* --samples 0 -j 1 --out build/servo_step/$* > $@.log
	grep '^servo_step $*:.*recovery_ns=' $@.log > $@

doc/servo_step.md: $(STEP_CORNERS:%=build/servo_step/%.txt)
	@{ echo "Generated by \`make servo-step\` (signoff sim benches/servo_step.toml servo_step, extracted segments) on commit $$(git describe --always --dirty); do not edit."; \
	  echo; echo "A 2 uA step of average photocurrent comes at 80.2 ns with the 40-bit pattern running, and the run ends 320 ns later. The node's mean"; \
	  echo "is taken over one pass of the pattern (32 ns). recovery_ns is the time after the step until the mean stays within 10 mV of its mean over the"; \
	  echo "pass before the step; where the run ends first, it is projected along the tail's time constant and recovery_projected is 1. cin_loop_ff is"; \
	  echo "the node capacitance from the charge balance over the first pass after the step against the two passes before it."; \
	  echo; echo "| corner | figure | value |"; echo "|---|---|---|"; \
	  for corner in $(STEP_CORNERS); do \
	    sed 's/^servo_step [a-z_]*: //; s/, /\n/g' build/servo_step/$$corner.txt | \
	    awk -F= -v corner=$$corner '{ print "| " corner " | " $$1 " | " $$2 " |" }'; \
	  done; } > $@

# wake time against the average photocurrent, outside CI: the wake bench at the five corners
# with the pattern around 0.5 to 1.5 of I_nom = 4 x IREF, one run a corner and level, and the
# wake bench at I_nom with five mismatch samples at ss_hot; failures are recorded too
SWEEP_LEVELS := 20 30 40 50 60
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SWEEP_MISMATCH := ss_hot
SWEEP_RUNS := build/wake_sweep
SWEEP_JOBS := 6
SWEEP_LOGS := $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_LEVELS:%=$(SWEEP_RUNS)/$(corner)/%.log)) \
	$(SWEEP_MISMATCH:%=$(SWEEP_RUNS)/mismatch/%.log)

wake-sweep: netlist rtl stim layout
	@mkdir -p $(SWEEP_RUNS)
	git describe --always --dirty > $(SWEEP_RUNS)/commit
	$(MAKE) --no-print-directory -j $(SWEEP_JOBS) $(SWEEP_LOGS)
	$(PYTHON) doc/wake_sweep.py --runs $(SWEEP_RUNS) --levels "$(SWEEP_LEVELS)" --corners "$(SWEEP_CORNERS)" \
		--mismatch "$(SWEEP_MISMATCH)" --commit "$$(cat $(SWEEP_RUNS)/commit)" --out doc/wake_sweep.md

$(SWEEP_RUNS)/light_%.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 14 --mean-ua $* --delay-param tlight

$(SWEEP_RUNS)/wake_%.sp: benches/wake.sp Makefile
	@mkdir -p $(@D)
	sed 's#build/stim/light_wake.spice#$(SWEEP_RUNS)/light_$*.spice#' $< > $@

$(SWEEP_RUNS)/sweep_%.toml: Makefile
	@mkdir -p $(@D)
	printf 'include = "signoff/hourglass.toml"\n\n[[bench]]\nname = "wake_$*"\ndeck = "$(SWEEP_RUNS)/wake_$*.sp"\npost = "python3 benches/wake_post.py"\n' > $@

# signoff sim exits 1 on a missed row, so its status is ignored; doc/wake_sweep.py fails
# on a log that has no line for its corner and level
.SECONDEXPANSION:
$(SWEEP_RUNS)/%.log: $(SWEEP_RUNS)/light_$$(*F).spice $(SWEEP_RUNS)/wake_$$(*F).sp $(SWEEP_RUNS)/sweep_$$(*F).toml FORCE
	@mkdir -p $(@D)
	-signoff sim $(SWEEP_RUNS)/sweep_$(*F).toml wake_$(*F) --corner $(*D) --samples 0 -j 1 --out $(SWEEP_RUNS)/$* > $@ 2>&1

$(SWEEP_RUNS)/mismatch/%.log: FORCE
	@mkdir -p $(@D)
	-signoff sim signoff/hourglass.toml wake --corner $* --samples 5 -j 1 --out $(SWEEP_RUNS)/mismatch/$* > $@ 2>&1

# where the acquisition ends in the pattern, outside CI: the acquire bench (the servo's blocks,
# the segments as a capacitor) at the five corners, three averages and eight phases, each phase
# starting the pattern 5 bits (one PH0 cycle) later
ACQUIRE_LEVELS := 20 40 60
ACQUIRE_PHASES := 0 1 2 3 4 5 6 7
ACQUIRE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
ACQUIRE_RUNS := build/acquire_sweep
ACQUIRE_CASES := $(foreach level,$(ACQUIRE_LEVELS),$(ACQUIRE_PHASES:%=$(level)_%))
ACQUIRE_LOGS := $(foreach corner,$(ACQUIRE_CORNERS),$(ACQUIRE_CASES:%=$(ACQUIRE_RUNS)/$(corner)/%.log))

acquire-sweep: netlist
	@mkdir -p $(ACQUIRE_RUNS)
	git describe --always --dirty > $(ACQUIRE_RUNS)/commit
	$(MAKE) --no-print-directory -j $(SWEEP_JOBS) $(ACQUIRE_LOGS)
	$(PYTHON) doc/acquire_sweep.py --runs $(ACQUIRE_RUNS) --levels "$(ACQUIRE_LEVELS)" --phases "$(ACQUIRE_PHASES)" \
		--corners "$(ACQUIRE_CORNERS)" --commit "$$(cat $(ACQUIRE_RUNS)/commit)" --out doc/acquire_sweep.md

# a case is LEVEL_PHASE
$(ACQUIRE_RUNS)/light_%.spice: $(PATTERN) benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $(PATTERN) $@ --start-ns 16.2 --repeat 14 --delay-param tlight \
		--mean-ua $(word 1,$(subst _, ,$*)) --rotate-bits $$((5 * $(word 2,$(subst _, ,$*))))

$(ACQUIRE_RUNS)/acquire_%.sp: benches/acquire.sp Makefile
	@mkdir -p $(@D)
	sed 's#build/stim/light_wake.spice#$(ACQUIRE_RUNS)/light_$*.spice#' $< > $@

$(ACQUIRE_RUNS)/sweep_%.toml: Makefile
	@mkdir -p $(@D)
	printf 'include = "signoff/hourglass.toml"\n\n[[bench]]\nname = "acquire_$*"\ndeck = "$(ACQUIRE_RUNS)/acquire_$*.sp"\n' > $@

# signoff sim exits 1 on a missed row, so its status is ignored; doc/acquire_sweep.py fails
# on a log that has no line for its case
$(ACQUIRE_RUNS)/%.log: $(ACQUIRE_RUNS)/light_$$(*F).spice $(ACQUIRE_RUNS)/acquire_$$(*F).sp $(ACQUIRE_RUNS)/sweep_$$(*F).toml FORCE
	@mkdir -p $(@D)
	-signoff sim $(ACQUIRE_RUNS)/sweep_$(*F).toml acquire_$(*F) --corner $(*D) --samples 0 -j 1 --out $(ACQUIRE_RUNS)/$* > $@ 2>&1

# the model and its comparison with the transistors while designing: one model run at tt
# and at ss_hot, and the agree bench at the five corners, without mismatch
MODEL_RUNS := build/model_runs
AGREE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model: netlist rtl layout
	@mkdir -p $(MODEL_RUNS)
	$(MAKE) --no-print-directory -j 2 $(MODEL_RUNS)/model_tt.log $(MODEL_RUNS)/model_ss_hot.log $(AGREE_CORNERS:%=$(MODEL_RUNS)/agree_%.log)
	@cat $(MODEL_RUNS)/*.log | grep -E '^(model|agree) '

# signoff sim exits 1 on a missed row, so its status is ignored here
$(MODEL_RUNS)/model_%.log: FORCE
	-signoff sim signoff/hourglass.toml model --corner $* --samples 0 -j 1 --out $(MODEL_RUNS)/model_$* > $@ 2>&1

$(MODEL_RUNS)/agree_%.log: FORCE
	-signoff sim signoff/hourglass.toml agree --corner $* --samples 0 -j 1 --out $(MODEL_RUNS)/agree_$* > $@ 2>&1

# datasheet plots from the last whole run and the recorded sweeps
plots:
	$(PYTHON) doc/plots.py build/signoff/hourglass --step-runs build/servo_step --sweep-runs $(SWEEP_RUNS) --model-runs $(MODEL_RUNS)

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

crossed: netlist rtl stim layout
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

# the offset bench's sigma split by device group, outside CI, with the kit's mismatch on one
# group of the extracted segment at a time (doc/offset_split.md)
SPLIT_CORNERS := tt ss_hot
SPLIT_SAMPLES := 30
SPLIT_JOBS := 3

offset-split: netlist layout
	$(PYTHON) doc/offset_split.py --corners "$(SPLIT_CORNERS)" --samples $(SPLIT_SAMPLES) --jobs $(SPLIT_JOBS) \
		--runs build/split --command 'make offset-split' --out doc/offset_split.md
