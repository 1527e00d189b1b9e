PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = budlow_seq
export PLATFORM = ihp-sg13g2

# one thread, since on a block this small the placer's threads cost minutes of CPU and gain nothing
export NUM_CORES = 1

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/budlow_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the kit's Liberty, newer than the platform's copy, in synthesis and at both repair corners
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# the stock grid's TopMetal1 straps need a core at least 54 um wide, so the core is far emptier than the cells need
export DIE_AREA = 0 0 96 96
export CORE_AREA = 18 18 78 78
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# covers the 5 % early derate of sign-off on hold paths of a few hundred picoseconds
export HOLD_SLACK_MARGIN = 0.1

# clock tree: Liberty's fanout limit of 8 binds the leaves and the root alike
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree's dummy load would drive nothing, under the Liberty's minimum capacitance
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -dont_use_dummy_load

# route
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers only, since the platform's decap cells, placed after detailed routing, are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
