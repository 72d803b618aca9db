export DESIGN_NAME = beat_counter
export PLATFORM = sky130hd

KINBEAT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(KINBEAT_FLOW)/../rtl/beat_counter.sv)
export SDC_FILE = $(KINBEAT_FLOW)/beat_counter.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang

# keep every register as written, since a one-hot recode brings in set
# flip-flops (dfstp_1) that are too slow at the slow corner
export SYNTH_ARGS = -nofsm

# no adder or half-adder cells, which put a third cell on the carry and
# edge-detect paths; abc maps for delay
export ADDER_MAP_FILE :=
export ABC_AREA = 0

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# timing corners
KINBEAT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KINBEAT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KINBEAT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
