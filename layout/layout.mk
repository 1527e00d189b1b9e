KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff

.PHONY: layout drc lvs pex layout-plot ties

# the script takes under a second, so it always runs
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/layout/core.gds

drc: layout
	$(SIGNOFF) run signoff/core.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/core.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/core.toml core

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png

# worst distance from diffusion to its tie, measured on the GDS (LU.b)
ties: layout
	$(KLAYOUT_PYTHON) layout/ties.py build/layout/core.gds
