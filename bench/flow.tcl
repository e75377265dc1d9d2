# ---------------------------------------------------------------------------
# flow.tcl   slack and route violations of the routed sequencer
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::sim
package require lull::flow

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [lull::sim::folder]
set log    [file join $folder flow.log]

# The flow's output goes to its log, where no line of it can pass for a
# figure of this bench
if {[catch {exec bash [file join $root flow run.sh] $folder >& $log} message]} {
    catch {puts stderr [exec tail -n 30 $log]}
    error "the flow of the sequencer failed: $message (see $log)"
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

set corners [dict create]
foreach corner {slow fast} {
    set figures [lull::flow::timing [file join $folder timing_$corner.txt] $corner]
    dict set corners $corner $figures
    lull::sim::figure setup_slack_${corner}_ns [dict get $figures setup_slack_ns]
    lull::sim::figure hold_slack_${corner}_ns  [dict get $figures hold_slack_ns]
}
set worst [lull::flow::worst $corners]
lull::sim::figure setup_slack_ns [dict get $worst setup_slack_ns]
lull::sim::figure hold_slack_ns  [dict get $worst hold_slack_ns]

# ---------------------------------------------------------------------------
# Routing, size and cost
# ---------------------------------------------------------------------------

set logs [file join $folder logs ihp-sg13g2 sequencer base]
lull::sim::figure route_violations [lull::flow::route_violations [file join $logs 5_2_route.json]]

set final [file join $logs 6_report.json]
lull::sim::figure cells    [lull::flow::metric $final finish__design__instance__count__stdcell]
lull::sim::figure area_um2 [lull::flow::metric $final finish__design__instance__area__stdcell]
lull::sim::figure cpu_s    [lull::flow::cpu_seconds [file join $folder cpu.txt]]
