PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STIMULUS := function access power standby wakeup seqwake sequence asleep sleep_clock
ARRAY_BLOCKS := core_connection.sp core_start.sp core_start_awake.sp core_save.ctl core_held.ctl split_loads.sp
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CROSSED_BENCHES := seqwake snm offset saoffset split wakeup
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ff_hot_wcs,ss_cold_bcs

include rtl/seq.mk
include layout/layout.mk

.PHONY: all build stimulus typ corners crossed model seq flow datasheet sweep-vdd test check clean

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

# the sequencer's bench in the model, its reset test and the OpenROAD flow, as CI runs them, recorded
# in doc/records.md
seq: build
	$(SIGNOFF) sim signoff/budlow.toml seq flow --corner tt --out build/seq_run
	$(PYTHON) scripts/seq_record.py build/seq_run/spec/seq/tt build/flow doc/records.md

# the model bench at every corner, its figures written beside the transistors' into doc/records.md
model: build
	$(SIGNOFF) sim signoff/budlow.toml model --corner $(MODEL_CORNERS) --out build/model
	$(PYTHON) -m model.record build/model/spec/model doc/records.md

# the sequencer through the stock OpenROAD flow, with its slacks and route violations, outside signoff
flow:
	flow/run.sh
	$(PYTHON) scripts/flow_report.py

# the benches that CI runs at one corner, at every corner, a clock in sleep, and the butterfly of the
# hold SNM row's corner, recorded in doc/records.md with the datasheet's plots. The first two runs judge
# every row at every corner, also where the specification sets a row at one corner, so their verdict is
# ignored; the record fails on a corner that has no run and writes a figure that a run did not print
# as stopped.
datasheet: build
	-$(SIGNOFF) sim signoff/sweeps/datasheet.toml standby access power wakeup --corner $(MODEL_CORNERS) --out build/datasheet
	-$(SIGNOFF) sim signoff/sweeps/datasheet.toml sleep_clock --corner ff_hot,fs_hot --out build/datasheet_clock
	$(SIGNOFF) sim signoff/budlow.toml snm --corner ff_hot --samples 30 --at vdd=1.08 --out build/datasheet_snm
	$(PYTHON) scripts/datasheet_record.py build/datasheet/spec build/datasheet_clock/spec doc/records.md
	$(PYTHON) scripts/plots.py access build/datasheet/spec/access/ss_cold build/stim/access.ops doc/access.png
	$(PYTHON) scripts/plots.py butterfly doc/butterfly.png build/datasheet_snm/spec/snm/*

# retention over supply and temperature: the model's standby and offset, the transistors' data-loss supply
sweep-vdd: build
	rm -rf build/sweep
	$(PYTHON) scripts/sweep_vdd.py --out build/sweep doc/records.md
	$(PYTHON) scripts/plots.py temperature build/sweep/standby.csv doc/standby_temperature.png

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
