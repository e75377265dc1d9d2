# ---------------------------------------------------------------------------
# noise.tcl   reconstructed-amplitude noise estimate, worst phase
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::noise

set period $lull::channel::period
set hold 1e-12
set celsius [lull::sim::setting temp]

# same-corner spectra, shaper and pedestals
set spectra [lull::channel::spectra spectra]
set tau [dict get [lull::channel::tau tau] tau]
set pedestal [lull::channel::acquire pedestal charge 0]
set pedestals [dict get $pedestal samples]

# The spectrum is taken at the amplifier output. The path from there to
# OUTP - OUTN (switch, bus sharing, buffer) is measured on the 4 fC run at
# sample S2 and divides the gain and the buffer noise.
set results {}
foreach phase {0 1 2 3 4 5 6 7} {
    set run [lull::channel::acquire q4_p$phase charge 4 phase $phase]
    set samples [lmap a [dict get $run samples] b $pedestals {expr {$a - $b}}]
    set swing [expr {[lindex [dict get $run amplifier] 2] - [lindex [dict get $pedestal amplifier] 2]}]
    set path [expr {[lindex $samples 2] / $swing}]
    set peak [dict get [lull::reconstruct::deconvolve $samples $tau $period] amplitude]
    set gain [expr {[lull::noise::gain_per_electron $peak 4] / $path}]
    set enc [lull::noise::enc [dict get $spectra spectrum] -samples $samples \
        -tau $tau -period $period -gain $gain -celsius $celsius \
        -hold [list $hold $hold $hold $hold] -reference $hold \
        -buffer [expr {[dict get $spectra buffer] / $path ** 2}]]
    lappend results $enc
    lull::sim::figure enc_p${phase}_e $enc
}
lull::sim::figure enc_e [lull::reconstruct::worst $results]
lull::sim::summary
