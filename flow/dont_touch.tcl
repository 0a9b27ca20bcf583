# PRE_FLOORPLAN_TCL of wz_sar's flow: the four kit delay cells from RDY to CLKD are the SAR's
# timing (rtl/wz_sar.sv, D16). Their Liberty function is a buffer's, so the stock flow's
# remove_buffers and repair_timing would take them out or resize them: keep them as drawn.
# (flow/pdn_connect.tcl lifts the mark for the power connections.)
set wz_dly [get_cells -hierarchical *u_dly*]
if { [llength $wz_dly] != 4 } {
  error "wz_sar flow: expected 4 delay cells u_dly, found [llength $wz_dly]"
}
set_dont_touch $wz_dly
