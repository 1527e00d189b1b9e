PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STIMULUS := function access power standby wakeup seqwake
SAMPLES ?= 5

include rtl/seq.mk
include layout/layout.mk

.PHONY: all build stimulus typ corners test check clean

all: build

build: seq-build stimulus layout

stimulus: $(STIMULUS:%=build/stim/%_sources.sp)

build/stim/%_sources.sp: scripts/stimulus.py
	$(PYTHON) scripts/stimulus.py --out build/stim $*

# whole macro at the typical corner
typ: build
	$(SIGNOFF) sim signoff/budlow.toml macro --corner tt

# every row at its corners with its samples, then the function sequence under mismatch
corners: build
	$(SIGNOFF) run signoff/budlow.toml --only spec
	$(SIGNOFF) sim signoff/sweeps/function_mismatch.toml macro --corner tt --samples $(SAMPLES) --out build/signoff/function_mismatch

test: build
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean: seq-clean
	rm -rf build
