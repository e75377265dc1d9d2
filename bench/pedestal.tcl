# ---------------------------------------------------------------------------
# pedestal.tcl   spread of the four untrimmed pedestals
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel

# The whole channel with its sensor, because the front end's rest level
# reaches the four slots unequally through the reference cell.
set run [lull::channel::acquire pedestal]
set pedestals [dict get $run samples]

set mean [expr {[tcl::mathop::+ {*}$pedestals] / 4.0}]
set sum 0.0
foreach pedestal $pedestals k {0 1 2 3} {
    set sum [expr {$sum + ($pedestal - $mean) ** 2}]
    lull::sim::figure pedestal${k}_mv [expr {1e3 * $pedestal}]
}
lull::sim::figure spread_mv [expr {1e3 * sqrt($sum / 3)}]
lull::sim::summary
