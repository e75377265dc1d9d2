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
set shape [lull::channel::pulse tau]
set tau [dict get $shape tau]
set taus [dict get $shape taus]
set pedestal [lull::channel::acquire pedestal charge 0]
set pedestals [dict get $pedestal samples]

# 4 fC runs
set phases {0 1 2 3 4 5 6 7}
set runs [lmap phase $phases {
    lull::channel::acquire q4_p$phase charge 4 phase $phase
}]

# The spectrum is taken at the amplifier output, and the path from there to
# OUTP - OUTN (switch, bus sharing, buffer) divides the gain and the buffer
# noise. The path is read once, at the flattest S2 by the relative slope
# 1/t - 1/tau of the shaper's CR-RC pulse, because the cells open a little
# after the CLK2 edge at which amp_out is probed and a sample on the edge
# reads high (0.980 at phase 7 against 0.930 at phase 0). S3 is not used,
# because its read took up about 0.9% of S2 through the reference bus
# before the bank's buses were shielded (design notes, notes 8.1 and 10.1).
set flattest [lull::noise::flattest [lmap phase $phases {
    expr {[lull::channel::sample_time 2] - [lull::channel::hit_time $phase]}
}] $tau]
set path [lull::noise::path_gain [lindex $runs $flattest] $pedestal 2]
lull::sim::figure path_phase $flattest
lull::sim::figure path $path

set results {}
set inputs {}
foreach phase $phases run $runs {
    set samples [lmap a [dict get $run samples] b $pedestals {expr {$a - $b}}]
    set peak [dict get [lull::reconstruct::deconvolve $samples $taus $period] amplitude]
    set referred [lull::noise::refer [lull::noise::gain_per_electron $peak 4] \
        [dict get $spectra buffer_total] $path]
    set enc [lull::noise::enc [dict get $spectra spectrum] -samples $samples \
        -tau $taus -period $period -gain [dict get $referred gain] \
        -celsius $celsius -hold [list $hold $hold $hold $hold] \
        -reference $hold -buffer [dict get $referred buffer]]
    lappend results $enc
    lappend inputs [list $samples $referred]
    lull::sim::figure enc_p${phase}_e $enc
}
set worst [lull::reconstruct::worst $results]
lull::sim::figure enc_e $worst

# Breakdown at the worst phase through the same covariance and weights.
# The squares of the parts add up to enc_e.
set worst_phase [lsearch -exact -real $results $worst]
lassign [lindex $inputs $worst_phase] samples referred
set gain [dict get $referred gain]
set buffer [dict get $referred buffer]

# The worst phase's covariance, for the noise Monte Carlo of the model
set lags [lull::noise::covariance [lull::noise::read_spectrum [dict get $spectra spectrum]] $period 4]
set rows [lull::noise::matrix $lags -hold [list $hold $hold $hold $hold] -reference $hold \
    -buffer $buffer -celsius $celsius]
lull::noise::write_matrix [file join [lull::sim::folder] covariance.txt] $worst_phase $worst $gain $rows
set groups {
    line        {\.xcsa\.xcore\.xrf\d+\.}
    divider     {\.xcsa\.xcore\.xrd\d+\.}
    csa_input   {\.xcsa\.xcore\.xm1\.}
    csa_fold    {\.xcsa\.xcore\.x(mp1|rfb|mfb|cfb)\.}
    csa_other   {\.xcsa\.}
    leakage     {\.xsensor\.}
    shaper      {\.xshaper\.}
    amplifier   {\.xamp\.}
    vref_buffer {\.xbias\.xbuffer\.}
    bias        {\.xbias\.}
}
set vectors [lull::sim::raw_vectors [dict get $spectra devices]]
set grouped [lull::noise::group_spectra [lull::noise::device_totals $vectors] \
    [dict get $vectors frequency] $groups]
set parts [lull::noise::contributions $grouped -samples $samples -tau $taus \
    -period $period -gain $gain]
dict for {label electrons} $parts {
    lull::sim::figure enc_${label}_e $electrons
}
set weights [lull::noise::weights $samples $taus $period]
set sampled [lull::noise::matrix {0 0 0 0} -hold [list $hold $hold $hold $hold] \
    -reference $hold -celsius $celsius]
lull::sim::figure enc_ktc_e [lull::noise::electrons [lull::noise::variance $weights $sampled] $gain]
set buffered [lull::noise::matrix {0 0 0 0} -buffer $buffer]
lull::sim::figure enc_buffer_e [lull::noise::electrons [lull::noise::variance $weights $buffered] $gain]
lull::sim::summary
