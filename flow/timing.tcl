# ---------------------------------------------------------------------------
# timing.tcl   slack of the routed sequencer at one corner
# ---------------------------------------------------------------------------

# One corner per session, so that no latency mixes the slow and fast ones
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is set again here so that the figures
# do not rest on it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

set corner $::env(FLOW_CORNER)
set paths  [file join [file dirname $::env(FLOW_REPORT)] timing_$corner.rpt]

report_parasitic_annotation > $paths
check_setup -verbose >> $paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} >> $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# The clock tree's dummy loads drive no net and so have no parasitics.
# Every other driver without them is counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach line [split $listing \n] {
    if {[regexp {^\s+(\S+)$} $line -> name]
            && [get_nets -quiet -of_objects [get_pins $name]] ne "NULL"} {
        incr unannotated
    }
}

# A design with no constrained path has a slack of 1e30, which the parser
# refuses.
set report [open $::env(FLOW_REPORT) w]
puts $report [format "corner          = %s"   $corner]
puts $report [format "setup_slack_ns  = %.4f" [worst_slack -max]]
puts $report [format "hold_slack_ns   = %.4f" [worst_slack -min]]
puts $report [format "unannotated     = %d"   $unannotated]
close $report
