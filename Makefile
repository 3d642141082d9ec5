PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Each whole-macro ngspice run holds about 3 GB of expanded kit models, so at most five
# run side by side in the 24 GB that every machine here has.
JOBS := $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))
GENERATED := cells/ricbo_array.spice cells/ricbo.spice benches/march.sp tests/cases/march_flipped_column.sp

.PHONY: all netlists main test pytest signoff march-flipped clean

all: netlists main

netlists: $(GENERATED)

cells/ricbo_array.spice cells/ricbo.spice: cells/make_netlists.py
	$(PYTHON) cells/make_netlists.py

benches/march.sp tests/cases/march_flipped_column.sp: benches/make_decks.py ricbo/stimulus.py
	$(PYTHON) benches/make_decks.py

main: netlists
	signoff sim signoff/ricbo.toml march --corner tt

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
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
