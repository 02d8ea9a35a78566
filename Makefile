# AUBSIT build and runs

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIG := signoff/aubsit.toml
LEAVES := aubsit_ptat aubsit_vber aubsit_bias aubsit_int1 aubsit_int2 aubsit_comparator aubsit_clkgen
CHILDREN := aubsit_opamp aubsit_copier
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
VVP := build/rtl/aubsit_decimator.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/aubsit_int1.gds
CORNER ?= tt
SEED ?= 1
OUT := build/signoff

# Read the corners of the limits file
LIMITS := signoff/aubsit.limits.toml
CORNERS := $(shell awk '/^\[/ {corner = ($$0 == "[[corner]]")} corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(LIMITS))

# Strip the digits from the seed
digits := 0 1 2 3 4 5 6 7 8 9
seed_rest := $(SEED)
$(foreach digit,$(digits),$(eval seed_rest := $$(subst $(digit),,$$(seed_rest))))

# Refuse an unknown corner or seed before anything is built
# findstring both ways compares exactly, where filter would take a % in CORNER as a pattern.
ifneq ($(filter trim,$(MAKECMDGOALS)),)
ifeq ($(CORNERS),)
$(error no corner could be read from $(LIMITS))
endif
ifeq ($(strip $(foreach corner,$(CORNERS),$(and $(findstring $(corner),$(CORNER)),$(findstring $(CORNER),$(corner))))),)
$(error CORNER '$(CORNER)' is not a corner of $(LIMITS), which has: $(CORNERS))
endif
ifneq ($(words $(SEED)) '$(seed_rest)',1 '')
$(error SEED '$(SEED)' is not a whole number; give 0 or a positive whole number, such as SEED=3)
endif
endif

# Print chosen lines of each run's own log, even after a failed run
# $(1) the bench's run folders, $(2) the log in each, $(3) the lines as an extended regular expression
show_runs = for run in $(1)/*/; do \
	  [ -d "$$run" ] || continue; \
	  echo "$$(basename $$run):"; \
	  if grep -qE '$(3)' "$${run}$(2)" 2>/dev/null; then grep -E '$(3)' "$${run}$(2)" | sed 's/^/  /'; \
	  else echo "  nothing to show; see $$run"; fi; \
	done

# Show the trim procedure's readings, errors and code
trim_lines := ^(untrimmed_c|code|residual_c|reading_\w+|error_\w+) =

.PHONY: all netlists rtl layout layout-plot typ corners mismatch trim test own-tests signoff clean

all: netlists rtl $(LAYOUT)

netlists: $(NETLISTS)

# Netlist each leaf with its children
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@echo "netlisting $*"
	@XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	  -o $(dir $@) $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

rtl: $(VVP)

$(VVP): rtl/aubsit_decimator.sv
	@mkdir -p $(dir $@)
	@echo "compiling the decimator for d_cosim"
	iverilog -g2012 -o $@ $<

# Draw the first integrator with DAC1
# Magic goes on after an error in a script, so the layout counts only if it was written anew.
$(LAYOUT): layout/aubsit_int1.tcl
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	@echo "drawing aubsit_int1 in Magic"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/aubsit_int1.tcl < /dev/null > $(dir $@)magic.log 2>&1 || true
	@grep '^layout:' $(dir $@)magic.log || true
	@! grep -q '^Error' $(dir $@)magic.log || { grep '^Error' $(dir $@)magic.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no layout (see $(dir $@)magic.log)"; exit 1; }

# Check the drawing and extract it into the sensor's benches
layout: $(LAYOUT)
	signoff run signoff/aubsit_int1.toml --only drc,lvs,pex

# Plot the layout for the documents
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/aubsit_int1_layout.png

# One conversion at 0, 30 and 85 C, typical corner
typ: all
	@echo "converting at 0, 30 and 85 C, typical corner; the times below add up the three runs"
	time signoff sim $(CONFIG) convert --corner tt --at temp=0,30,85 --out build/signoff/typ

# The same conversions at the slow and fast corners, each at its own supply
# Every row takes the sweep, since a row at the corner's own temperature would repeat one of its runs.
corners: all
	@echo "converting at 0, 30 and 85 C at the slow and fast corners"
	@status=0; signoff sim $(CONFIG) convert --corner slow,fast --at temp=0,30,85 --out $(OUT)/corners || status=$$?; \
	$(call show_runs,$(OUT)/corners/spec/convert,post.log,^(convert: reading|error_c =)); exit $$status

# The mismatch set belongs to the trim rows, whose bench converts at 0, 30 and 85 C
mismatch: all
	@echo "trimming and converting at the typical corner and on the five mismatch samples"
	@status=0; signoff sim $(CONFIG) trim --corner tt --samples 5 --out $(OUT)/mismatch || status=$$?; \
	$(call show_runs,$(OUT)/mismatch/spec/trim,command.log,$(trim_lines)); exit $$status

trim: all
	@echo "trimming at corner $(CORNER) with seed $(SEED)"
	@status=0; signoff sim $(CONFIG) trim --corner $(CORNER) --seed $(SEED) --out $(OUT)/trim-$(CORNER)-$(SEED) || status=$$?; \
	$(call show_runs,$(OUT)/trim-$(CORNER)-$(SEED)/spec/trim,command.log,$(trim_lines)); exit $$status

own-tests: all
	tclsh tests/run.tcl

signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: own-tests signoff

clean:
	rm -rf build
