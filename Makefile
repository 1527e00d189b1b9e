PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STIMULUS := function access power standby wakeup seqwake sequence asleep
ARRAY_BLOCKS := core_connection.sp core_start.sp core_start_awake.sp core_save.ctl core_held.ctl split_loads.sp
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CROSSED_BENCHES := seqwake snm offset saoffset split wakeup
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ff_hot_wcs,ss_cold_bcs

include rtl/seq.mk
include layout/layout.mk

.PHONY: all build stimulus typ corners crossed model sweep-vdd test check clean

all: build

build: seq-build stimulus layout

stimulus: $(STIMULUS:%=build/stim/%_sources.sp) $(ARRAY_BLOCKS:%=build/stim/%)

build/stim/%_sources.sp: scripts/stimulus.py
	$(PYTHON) scripts/stimulus.py --out build/stim $*

$(ARRAY_BLOCKS:%=build/stim/%) &: scripts/array_blocks.py scripts/stimulus.py
	$(PYTHON) scripts/array_blocks.py --out build/stim

# whole macro at the typical corner
typ: build
	$(SIGNOFF) sim signoff/budlow.toml macro --corner tt

# the mismatch rows too long for CI; the configuration holds every row, and only these are run
corners: build
	$(SIGNOFF) run signoff/sweeps/corners.toml --only spec --items '*_mismatch'

# the model bench at every corner, its figures written beside the transistors' into doc/records.md
model: build
	$(SIGNOFF) sim signoff/budlow.toml model --corner $(MODEL_CORNERS) --out build/model
	$(PYTHON) -m model.record build/model/spec/model doc/records.md

# retention over supply and temperature: the model's standby and offset, the transistors' data-loss supply
sweep-vdd: build
	rm -rf build/sweep
	$(PYTHON) scripts/sweep_vdd.py --out build/sweep doc/records.md

# each block's shortest bench at the crossed corners
crossed: build
	$(SIGNOFF) sim signoff/sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 2 --out build/crossed

test: build
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean: seq-clean
	rm -rf build
