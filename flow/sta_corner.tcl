# OpenSTA on wz_sar's routed design at one corner (run by flow/flow_bench.sh): reads the kit's
# Liberty of that corner alone, the flow's 6_final.odb and its parasitics 6_final.spef (OpenRCX
# with the platform's rules, written by the flow's final step) and flow/wz_sar.sdc, with clocks
# propagated, and writes into WZ_OUT
#   checks.txt   check_setup -verbose (unclocked or unconstrained endpoints, loops, ...): empty if clean
#   paths.txt    the worst max paths (setup, recovery, clock gating, path delay) and min paths
#                (hold, removal) of each group
#   slack.txt    max_slack_ns, min_slack_ns (the worst of each kind; OpenSTA gives seconds),
#                rdy_registers (the registers clocked by rdy; all 15 must be) and the counts of
#                slew, capacitance and fanout violations
# Environment: WZ_ODB, WZ_SPEF, WZ_LIB, WZ_SDC, WZ_OUT.
foreach v {WZ_ODB WZ_SPEF WZ_LIB WZ_SDC WZ_OUT} {
  if { ![info exists ::env($v)] } { error "sta_corner.tcl: $v is not set" }
}
read_liberty $::env(WZ_LIB)
read_db $::env(WZ_ODB)
read_sdc $::env(WZ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WZ_SPEF)

set out $::env(WZ_OUT)
sta::redirect_file_begin $out/checks.txt
check_setup -verbose
sta::redirect_file_end
sta::redirect_file_begin $out/paths.txt
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 4
sta::redirect_file_end
set f [open $out/slack.txt w]
puts $f "max_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $f "min_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts $f "rdy_registers = [llength [all_registers -clock rdy]]"
# Liberty's and the SDC's electrical limits (slew, capacitance, fanout: 8 on IHP); the report
# comes first, as it sets up the checks that the counts read (without it the counts crash)
close $f
sta::redirect_file_begin $out/electrical.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
set f [open $out/slack.txt a]
puts $f "max_slew_violations = [sta::max_slew_violation_count]"
puts $f "max_cap_violations = [sta::max_capacitance_violation_count]"
puts $f "max_fanout_violations = [sta::max_fanout_violation_count]"
close $f
