source $::env(PLATFORM_DIR)/setRC.tcl

# the flow's write_sdc drops derates and driving cells, so each step applies them again after its SDC
source $::env(LANE_FLOW)/derate.tcl
