# PRE_PDN_TCL of wz_sar's flow: global_connect skips an instance marked do-not-touch (ODB-0383),
# which left the four delay cells without VDD and VSS. Lift the mark, connect their supply pins
# by the platform's rules (the same that pdn.tcl then applies to every cell), and mark them again.
set wz_dly [get_cells -hierarchical *u_dly*]
if { [llength $wz_dly] != 4 } {
  error "wz_sar flow: expected 4 delay cells u_dly, found [llength $wz_dly]"
}
unset_dont_touch $wz_dly
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $wz_dly
