set results $::env(FLOW_RESULTS)
set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)
set flowDir [file dirname [file normalize [info script]]]
set kitLib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

proc append_line {path text} {
    set channel [open $path a]
    puts $channel $text
    close $channel
}

# LOAD
# set_load in the SDC is only timed right once the SPEF is read after it.
read_db [file join $results 6_final.odb]
read_liberty [file join $kitLib $liberty]
set ::clock_tree_built 1
read_sdc [file join $flowDir remneut_gain_ctrl.sdc]
set_propagated_clock [all_clocks]
set spef [file join $results 6_final.spef]
if {![file isfile $spef]} {
    puts stderr "timing.tcl: the flow wrote no $spef"
    exit 1
}
read_spef $spef
set parasitics 6_final.spef

# REPORT
file delete $report
append_line $report "corner $corner"
append_line $report "liberty $liberty"
append_line $report "parasitics $parasitics"
append_line $report "== setup"
report_worst_slack -max -digits 4 >> $report
append_line $report "== hold"
report_worst_slack -min -digits 4 >> $report

# The violation counts crash OpenROAD with a segmentation fault unless report_check_types
# has run first and set its limit checks up. Its list of violators goes to the record.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.rules
append_line $report "== design rules"
append_line $report "max slew violations [sta::max_slew_violation_count]"
append_line $report "max capacitance violations [sta::max_capacitance_violation_count]"
append_line $report "max fanout violations [sta::max_fanout_violation_count]"

# RECORD
append_line $report "== record"
set channel [open $report.rules r]
append_line $report [string trimright [read $channel]]
close $channel
file delete $report.rules
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
append_line $report "== end"
