# ---------------------------------------------------------------------------
# recovery.tcl   0.5 fC hit read after a 10 fC hit
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct

set phase 3
set period $lull::channel::period

# same-corner shaper and pedestals, from idle cells
set tau [dict get [lull::channel::tau tau] tau]
set pedestals [dict get [lull::channel::acquire pedestal charge 0] samples]

# The 10 fC acquisition leaves the amplifier's levels at the four sample
# instants on the cells. They start the next acquisition from there, which
# is harder than the chip, where the bus reset of each readout slot has
# already moved every cell 2 to 3% of the way back to VREF.
set large [lull::channel::acquire q10 charge 10 phase $phase]
set held [dict get $large amplifier]

set fresh [lull::channel::acquire q0p5_fresh charge 0.5 phase $phase]
set after [lull::channel::acquire q0p5_after charge 0.5 phase $phase held $held]
set reference [dict get [lull::reconstruct::pulse [dict get $fresh samples] $pedestals $tau $period] amplitude]
set result [lull::reconstruct::pulse [dict get $after samples] $pedestals $tau $period]

foreach k {0 1 2 3} level $held {
    lull::sim::figure held${k}_v $level
}
lull::sim::figure amplitude_fresh_mv [expr {1e3 * $reference}]
lull::sim::figure amplitude_after_mv [expr {1e3 * [dict get $result amplitude]}]
lull::sim::figure amplitude_error_pct [expr {100 * abs([dict get $result amplitude] / $reference - 1)}]
lull::sim::summary
