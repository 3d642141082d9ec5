PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Each whole-macro ngspice run holds about 3 GB of expanded kit models, so at most five
# run side by side in the 24 GB that every machine here has.
JOBS := $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))
GENERATED := cells/ricbo_array.spice cells/ricbo.spice benches/march.sp benches/input_edges.sp \
	benches/access.sp benches/boost.sp benches/march_half.sp benches/access_half.sp \
	tests/cases/march_flipped_column.sp
WLCORE_GDS := build/layout/ricbo_wlcore.gds
BITCELL_GDS := build/layout/ricbo_halfcell.gds build/layout/ricbo_bitcell.gds
COLUMN_GDS := build/layout/ricbo_column.gds
SENSEAMP_GDS := build/layout/ricbo_senseamp.gds
LAYOUT := $(WLCORE_GDS) $(BITCELL_GDS) $(COLUMN_GDS) $(SENSEAMP_GDS)

.PHONY: all netlists layout layout-png plots main test pytest signoff march-flipped crossings crossing-runs convergence \
	crossing-marches march-crossing-runs \
	input-edges input-edge-runs weak-right test-overstress clean

all: netlists layout main

netlists: $(GENERATED)

cells/ricbo_array.spice cells/ricbo.spice: cells/make_netlists.py
	$(PYTHON) cells/make_netlists.py

benches/march.sp benches/input_edges.sp benches/access.sp benches/boost.sp benches/march_half.sp \
benches/access_half.sp tests/cases/march_flipped_column.sp &: benches/make_decks.py ricbo/stimulus.py ricbo/deck.py
	$(PYTHON) benches/make_decks.py

# Magic returns 0 even when the script stops part way, so the GDS is checked too.
layout: $(LAYOUT)

# One script a drawn block, each writing build/layout/NAME.gds
$(WLCORE_GDS) $(COLUMN_GDS) $(SENSEAMP_GDS): build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) $< \
		< /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (tail -20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1)

# One script writes the half-cell and the bitcell that places it twice.
$(BITCELL_GDS) &: layout/ricbo_bitcell.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $(BITCELL_GDS)
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ricbo_bitcell.tcl \
		< /dev/null > build/layout/ricbo_bitcell.log 2>&1
	@for gds in $(BITCELL_GDS); do \
		test -s $$gds || { tail -20 build/layout/ricbo_bitcell.log; echo "layout: $$gds was not written"; exit 1; }; \
	done

layout-png: doc/ricbo_wlcore_layout.png doc/ricbo_bitcell_layout.png doc/ricbo_column_layout.png \
	doc/ricbo_senseamp_layout.png

doc/ricbo_wlcore_layout.png: layout/plot_layout.py $(WLCORE_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(WLCORE_GDS) $@

doc/ricbo_column_layout.png: layout/plot_layout.py $(COLUMN_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(COLUMN_GDS) $@ 800

doc/ricbo_senseamp_layout.png: layout/plot_layout.py $(SENSEAMP_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(SENSEAMP_GDS) $@

doc/ricbo_bitcell_layout.png: layout/plot_layout.py build/layout/ricbo_bitcell.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ricbo_bitcell.gds $@ 500

# Datasheet plots from the run folders of the last whole run of signoff/ricbo.toml
plots:
	$(PYTHON) doc/plots.py build/signoff/ricbo/spec --corner tt

main: netlists
	signoff sim signoff/ricbo.toml march --corner tt

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Recorded outside CI: about 25 minutes at tt with the 0.05 ns step bound
march-flipped: netlists layout
	mkdir -p build
	signoff sim signoff/ricbo.toml march_flipped --corner tt | tee build/march_flipped.txt
	@$(PYTHON) -c "import re, sys; found = re.findall(r'bits_correct=([0-9]+)', open('build/march_flipped.txt').read()); \
		sys.exit(0 if found and int(found[-1]) < 512 else 'march-flipped: the flipped column was not caught')"

# RUNS OUTSIDE CI
# Each run leaves BENCH.CORNER.txt (what signoff sim printed), its run folder and
# BENCH.CORNER.status (the exit code) in its own folder. A failed run is kept and reported
# by the summary, which fails the target, and the other runs go on. Two runs side by side at
# most, because a whole-macro run holds about 3 GB.
CROSSINGS := crossings/ricbo_crossings.toml
CROSSING_CORNERS := ss_cold_nominal_rc ff_hot_low_vdd ss_rc_low ff_rc_high fast_n_slow_p_cold \
	slow_n_fast_p_hot
CROSSING_BENCHES := wlcore boost snm_mismatch sense_offset access sense_margin weak_cell
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).status))
# The march runs at every crossing, with the skew corners at their other temperature ends,
# where the cells' read and write margins are not the locked worst cases.
MARCH_CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),build/crossings/march.$(corner).status)
CROSSING_RUNS += $(MARCH_CROSSING_RUNS)
INPUT_EDGE_RUNS := build/input_edges/input_edges.ff.status build/input_edges/input_edges.ss.status
WEAK_RIGHT_RUNS := build/weak_right/weak_cell_right.tt.status
RUN_SOURCES := $(GENERATED) $(LAYOUT) $(wildcard cells/*.spice benches/*.sp benches/*.py ricbo/*.py) signoff/ricbo.toml

# Benches whose rows name a supply and temperature run there, with the crossing's
# transistors and passives, as a whole run does at the locked corners. This also keeps
# TEST at 1.62 V, the only supply where test mode is allowed.
AT_wlcore := --at vdd=1.62 --at temp=25
AT_boost := --at vdd=1.62 --at temp=25
AT_snm_mismatch := --at vdd=1.62 --at temp=125

# $(1) configuration, $(2) bench, $(3) corner
define run-bench
	@rm -rf $(@D)/$(2).$(3) $@
	@echo "== signoff sim $(1) $(2) --corner $(3) $(AT_$(2))"
	@signoff sim $(1) $(2) --corner $(3) $(AT_$(2)) --out $(@D)/$(2).$(3) > $(@D)/$(2).$(3).txt 2>&1; \
		status=$$?; echo $$status > $@; \
		if [ $$status -ne 0 ]; then echo "FAILED: $(2) at $(3), exit $$status, see $(@D)/$(2).$(3).txt"; fi
endef

# $(1) status files
define summarize
	@failed=0; for status in $(1); do \
		run=$${status%.status}; \
		echo "== $$(basename $$run): exit $$(cat $$status)"; \
		grep -v "^Not a sign-off" $$run.txt | cut -c1-2000; \
		[ "$$(cat $$status)" = 0 ] || failed=$$((failed + 1)); \
	done; \
	if [ $$failed -ne 0 ]; then echo "$$failed run(s) FAILED"; exit 1; fi
endef

# The core's bench runs in the core's own configuration, whose cells are drawn.
CONFIG_wlcore := crossings/ricbo_wlcore_crossings.toml

build/crossings/%.status: $(CROSSINGS) $(CONFIG_wlcore) $(RUN_SOURCES)
	@mkdir -p $(@D)
	$(call run-bench,$(or $(CONFIG_$(basename $*)),$(CROSSINGS)),$(basename $*),$(patsubst .%,%,$(suffix $*)))

build/input_edges/%.status: $(RUN_SOURCES)
	@mkdir -p $(@D)
	$(call run-bench,signoff/ricbo.toml,$(basename $*),$(patsubst .%,%,$(suffix $*)))

build/weak_right/%.status: $(RUN_SOURCES)
	@mkdir -p $(@D)
	$(call run-bench,signoff/ricbo.toml,$(basename $*),$(patsubst .%,%,$(suffix $*)))

crossing-runs: $(CROSSING_RUNS)
march-crossing-runs: $(MARCH_CROSSING_RUNS)
input-edge-runs: $(INPUT_EDGE_RUNS)

crossings: netlists layout
	@$(MAKE) --no-print-directory -j2 crossing-runs
	$(call summarize,$(CROSSING_RUNS))

crossing-marches: netlists layout
	@$(MAKE) --no-print-directory -j2 march-crossing-runs
	$(call summarize,$(MARCH_CROSSING_RUNS))

input-edges: netlists layout
	@$(MAKE) --no-print-directory -j2 input-edge-runs
	$(call summarize,$(INPUT_EDGE_RUNS))

weak-right: netlists layout $(WEAK_RIGHT_RUNS)
	$(call summarize,$(WEAK_RIGHT_RUNS))

# Test mode is allowed at 1.62 V only. This records the boosted word-line peak that TEST
# would give at 1.8 and 1.98 V, where the boost rows are expected to fail.
test-overstress: netlists layout
	mkdir -p build
	signoff sim signoff/ricbo.toml boost --corner tt --at vdd=1.8,1.98 --out build/overstress \
		| tee build/overstress.txt
	@grep -q "wl_peak_v=" build/overstress.txt || { echo "test-overstress: no word-line peak"; exit 1; }

clean:
	rm -rf build

# Every whole-macro figure that the step could move, rerun at half the fine and loose steps.
# Fails if a figure moves by more than its tolerance (bits none, supply current 0.3 %,
# access 1 %, split sigmas 2 %). About 1.5 CPU hours, two runs side by side.
convergence: netlists layout
	@mkdir -p build
	@$(PYTHON) benches/convergence.py --out build/convergence > build/convergence.txt; status=$$?; \
		cat build/convergence.txt; exit $$status
