FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = quadlock_ctrl
export DESIGN_NICKNAME = quadlock_ctrl

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,qlk_integ.sv qlk_count.sv qlk_band.sv qlk_regs.sv \
                         qlk_lock.sv qlk_seq.sv quadlock_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/quadlock_ctrl.sdc

# synthesis at the slow corner; repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# 20 ps of repair margin over the bench's 5 % derate at the slow corner's 4 ns
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# routes clean in six router passes; placement densities of 0.50 and 0.40 left 637 and 532
# violations after the first pass against 611 at 0.60, and took as many passes
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# the bench times the routed design itself, one corner a session
export SKIP_REPORT_METRICS = 1
