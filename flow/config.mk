flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
project_dir := $(abspath $(flow_dir)/..)
slow_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# DESIGN
export DESIGN_NAME = handover_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(project_dir)/rtl/handover_seq.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The tt Liberty of the platform still maps the cells. Placement and repair then see only these two.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(slow_lib)
export FAST_LIB_FILES = $(fast_lib)
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is fixed rather than taken from a utilisation, so that it spans two met4 and met5 straps of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# ROUTE
export OR_SEED = 7
