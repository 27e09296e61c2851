# fogrx_logic through the stock OpenROAD-flow-scripts on sky130hd (flow/flow.py runs it:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>).
FOGRX_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
FOGRX_ROOT := $(abspath $(FOGRX_FLOW)/..)

export DESIGN_NAME     = fogrx_logic
export DESIGN_NICKNAME = fogrx_logic
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end (the logic bench reads rtl/ the same way)
export VERILOG_FILES      = $(sort $(wildcard $(FOGRX_ROOT)/rtl/fogrx_*.sv))
export SYNTH_HDL_FRONTEND = slang
# ABC maps the adders itself (the platform's full/half-adder map gave ripple chains: -7.8 ns at the slow corner
# before repair, against -4.4 ns this way); -noabc was worse again (-16.7 ns). docs/design-notes.md, flow, 1.
export ADDER_MAP_FILE :=

# One SDC for every stage; post_cts.tcl sources it again by its own name (the flow unsets SDC_FILE by then)
export SDC_FILE        = $(FOGRX_FLOW)fogrx_logic.sdc
export FOGRX_SDC       = $(FOGRX_FLOW)fogrx_logic.sdc

# Two corners, both repaired (signoff help closing): the kit has no Liberty at the lane's own ss (1.71 V, 125 C)
# or ff (1.89 V, -40 C); ss_100C_1v60 is slower (0.11 V lower supply outweighs 25 C), ff_n40C_1v95 faster.
SC_LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: ~3,500 cells from Yosys; 40 % utilisation leaves room for the repair's buffers and the router. The
# placer spreads the cells to 45 % over the whole core (at the platform's 60 % they filled two thirds of it; the
# router's first pass counted 1,929 violations there and 1,828 at 45 %: docs/design-notes.md, flow, 4)
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.45
export CORE_ASPECT_RATIO = 1

# Clock tree: leaves of 10 sinks at most, the SDC's fanout limit (the default clusters gave leaves of 11 to 17)
export CTS_CLUSTER_SIZE = 10

# Timing repair: the tree's insertion delay is known only after CTS, so repair then, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FOGRX_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.10
# repair_design works on the global route's wire estimate; the detailed route added 16 fF to one net's 1.47 ns
# slew limit (175c0f3's routed run): 20 % of slew and capacitance kept in hand for it.
export SLEW_MARGIN            = 20
export CAP_MARGIN             = 20
export SETUP_SLACK_MARGIN     = 0.0
export TNS_END_PERCENT        = 100

# Reproducible: the detailed router's seed (the flow's only seed)
export OR_SEED   = 7
export NUM_CORES ?= 2
