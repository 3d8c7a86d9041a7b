# rx_ctrl on asap7, stock OpenROAD-flow-scripts

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_ctrl

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,regs.sv prbs7_check.sv dfe_lms.sv offset_cal.sv margin_scan.sv rx_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform's adder map gives ripple chains of full-adder cells, 2.1 ns from
# last_bit to the LMS tap at the slow corner before repair. ABC's own adders
# took that path to 1.4 ns, so the map is left out.
export ADDER_MAP_FILE =

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# One free site either side of every cell after detailed placement. Pin access,
# which runs in both routing stages, then takes about a quarter of the CPU.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair, margins in ps
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 10

# Setup repair works on the worst tenth of the failing endpoints only. With the
# whole set, repair after the tree and after global routing took 4 minutes each
# on paths it could not close, and the bench must finish within 30 minutes.
export TNS_END_PERCENT = 10
export SKIP_LAST_GASP = 1

# The tree is built with ideal port budgets, so repair after it is done in our own
# hook, which reads the SDC again with the clock propagated. ORFS has unset
# SDC_FILE by the time the hook runs, so the path travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/stage_hooks.tcl
export POST_CTS_TCL = $(FLOW_DIR)/stage_hooks.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/stage_hooks.tcl
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc

export OR_SEED = 1
