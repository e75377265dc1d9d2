# ---------------------------------------------------------------------------
# ripple.tcl   held-sample disturbance under supply ripple
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct

set phase 3
set amplitude 0.020
set electron 1.602176634e-19

# same-corner gain
set taus [dict get [lull::channel::pulse tau] taus]
set pedestals [dict get [lull::channel::acquire pedestal charge 0] samples]
set quiet [dict get [lull::channel::acquire quiet charge 4 phase $phase] samples]
set peak [dict get [lull::reconstruct::pulse $quiet $pedestals $taus $lull::channel::period] amplitude]
set gain [expr {$peak / (4e-15 / $electron)}]

# The ripple period divides the sample period, so every sample of a run
# meets the ripple at one phase. The chip's ripple has no fixed phase to
# the clock, so the first edge is moved in ten 5 ns steps over the 50 ns
# period, from 3 ns before each sample, and the worst step is the figure.
set shifts 10
set changes {}
for {set shift 0} {$shift < $shifts} {incr shift} {
    set delay [expr {[lull::channel::sample_time 0] - 3e-9 + $shift * 5e-9}]
    set delay [expr {fmod($delay, 50e-9)}]
    set noisy [dict get [lull::channel::acquire ripple_$shift charge 4 phase $phase \
        ripple $amplitude delay $delay] samples]
    set worst 0.0
    foreach a $quiet b $noisy {
        set worst [expr {max($worst, abs($b - $a))}]
    }
    lappend changes $worst
    lull::sim::figure disturbance_d${shift}_e [expr {$worst / $gain}]
}
lull::sim::figure gain_uv_e [expr {1e6 * $gain}]
lull::sim::figure disturbance_e [expr {[lull::reconstruct::worst $changes] / $gain}]
lull::sim::summary
