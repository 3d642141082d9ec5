PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Each whole-macro ngspice run holds about 3 GB of expanded kit models, so at most five
# run side by side in the 24 GB that every machine here has.
JOBS := $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))
GENERATED := cells/ricbo_array.spice cells/ricbo.spice benches/march.sp tests/cases/march_flipped_column.sp
WLCORE_GDS := build/layout/ricbo_wlcore.gds
BITCELL_GDS := build/layout/ricbo_halfcell.gds build/layout/ricbo_bitcell.gds
LAYOUT := $(WLCORE_GDS) $(BITCELL_GDS)

.PHONY: all netlists layout layout-png main test pytest signoff march-flipped clean

all: netlists layout main

netlists: $(GENERATED)

cells/ricbo_array.spice cells/ricbo.spice: cells/make_netlists.py
	$(PYTHON) cells/make_netlists.py

benches/march.sp tests/cases/march_flipped_column.sp: benches/make_decks.py ricbo/stimulus.py
	$(PYTHON) benches/make_decks.py

# Magic returns 0 even when the script stops part way, so the GDS is checked too.
layout: $(LAYOUT)

$(WLCORE_GDS): layout/ricbo_wlcore.tcl
	mkdir -p $(dir $@)
	rm -f $@
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ricbo_wlcore.tcl \
		< /dev/null > build/layout/ricbo_wlcore.log 2>&1
	@test -s $@ || (tail -20 build/layout/ricbo_wlcore.log; echo "layout: $@ was not written"; exit 1)

# One script writes the half-cell and the bitcell that places it twice.
$(BITCELL_GDS) &: layout/ricbo_bitcell.tcl
	mkdir -p build/layout
	rm -f $(BITCELL_GDS)
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ricbo_bitcell.tcl \
		< /dev/null > build/layout/ricbo_bitcell.log 2>&1
	@for gds in $(BITCELL_GDS); do \
		test -s $$gds || { tail -20 build/layout/ricbo_bitcell.log; echo "layout: $$gds was not written"; exit 1; }; \
	done

layout-png: doc/ricbo_wlcore_layout.png doc/ricbo_bitcell_layout.png

doc/ricbo_wlcore_layout.png: layout/plot_layout.py $(WLCORE_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(WLCORE_GDS) $@

doc/ricbo_bitcell_layout.png: layout/plot_layout.py build/layout/ricbo_bitcell.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ricbo_bitcell.gds $@ 500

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

# Recorded outside CI: about 11 CPU minutes at tt
march-flipped: netlists
	mkdir -p build
	signoff sim signoff/ricbo.toml march_flipped --corner tt | tee build/march_flipped.txt
	@$(PYTHON) -c "import re, sys; found = re.findall(r'bits_correct=([0-9]+)', open('build/march_flipped.txt').read()); \
		sys.exit(0 if found and int(found[-1]) < 512 else 'march-flipped: the flipped column was not caught')"

clean:
	rm -rf build
