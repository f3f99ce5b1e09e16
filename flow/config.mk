export DESIGN_NAME = sielu_ctrl
export DESIGN_NICKNAME = sielu_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/sielu_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCE)/sielu_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty, newer than the platform's copy
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
# The stock power ring needs a core of about 100 um, far more than the logic fills.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0

# decap cells break M1.b, so fill with fill cells alone
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

# the machine is shared, so two cores at most
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
