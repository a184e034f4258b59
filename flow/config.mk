export DESIGN_NAME = kirlock_ctrl
export DESIGN_NICKNAME = kirlock_ctrl
export PLATFORM = sky130hd

KIRLOCK_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
KIRLOCK_ROOT := $(realpath $(KIRLOCK_FLOW)/..)
KIRLOCK_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(KIRLOCK_ROOT)/rtl/*.sv))
export SDC_FILE = $(KIRLOCK_FLOW)/kirlock_ctrl.sdc

# slow and fast library corners, each repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIRLOCK_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIRLOCK_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# small clock buffers in sink clusters of up to 20 flops, because the stock
# tree gives every handful of flops its own clkbuf_16
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE = 20
export CTS_CLUSTER_DIAMETER = 60

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# one thread, so that a sign-off worker stays one core
export NUM_CORES = 1

# the kit's full-adder cells chain too slowly at ss_100C_1v60, so adders are left to ABC
export ADDER_MAP_FILE :=
