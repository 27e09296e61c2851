# fogrx_logic: timing repair after the clock tree (POST_CTS_TCL in flow/config.mk; the flow's own repair in CTS
# is skipped, SKIP_CTS_REPAIR_TIMING = 1). With the tree built, the SDC is read again: clocks propagated, the
# comparator's strobe as a generated clock, so the port budgets count from the tree's real insertion delay.
# The flow has unset SDC_FILE by now: the path comes as FOGRX_SDC.
set ::clock_tree_built 1
source $::env(FOGRX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
