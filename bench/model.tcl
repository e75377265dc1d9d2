# ---------------------------------------------------------------------------
# model.tcl   channel model against the transistors at 4 fC
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::model

set phase 3
set period $lull::channel::period
set delay [expr {[lull::channel::hit_time $phase] - [lull::channel::sample_time 1]}]

# ---------------------------------------------------------------------------
# Parameters from same-corner block runs
# ---------------------------------------------------------------------------

set csa [lull::model::csa csa]
set shaper [lull::channel::pulse shaper]
set amplifier [lull::model::amplifier amplifier [dict get $shaper base]]
# 0.25 V above rest is about where a 4 fC hit leaves S2 and S3
set readout [lull::model::readout readout [dict get $amplifier rest] 0.25]

set taus [dict get $shaper taus]
set latency [dict get $shaper latency]
set parameters [dict create \
    csa_gain    [dict get $csa gain] \
    csa_rise    [dict get $csa rise] \
    csa_decay   [dict get $csa decay] \
    shaper_slow [lindex $taus 0] \
    shaper_fast [lindex $taus 1] \
    shaper_gain [expr {[dict get $shaper gain] / [dict get $csa gain]}] \
    amp_gain    [dict get $amplifier gain] \
    latency     $latency \
    droop       [dict get $readout droop] \
    read_early  $lull::channel::early \
    common      [dict get $readout common] \
    cinj        $lull::channel::cinj \
    path        [dict get $readout path] \
    pedestal    [dict get $readout pedestals]]
set file [file join [lull::sim::folder] model.params]
lull::model::write_parameters $file $parameters

# ---------------------------------------------------------------------------
# Model and transistors for the same hit
# ---------------------------------------------------------------------------

lassign [lull::model::acquire model $file [list {0 0} [list 4 $delay]]] quiet loud
set model [dict get [lull::reconstruct::pulse $loud $quiet $taus $period] amplitude]

set pedestal [lull::channel::acquire pedestal charge 0]
set hit [lull::channel::acquire hit charge 4 phase $phase]
set pedestals [dict get $pedestal samples]
set samples [dict get $hit samples]
set transistors [dict get [lull::reconstruct::pulse $samples $pedestals $taus $period] amplitude]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

lull::sim::figure csa_gain_mv_fc [expr {1e3 * [dict get $parameters csa_gain]}]
lull::sim::figure csa_rise_ns [expr {1e9 * [dict get $parameters csa_rise]}]
lull::sim::figure csa_decay_us [expr {1e6 * [dict get $parameters csa_decay]}]
lull::sim::figure tau_ns [expr {1e9 * [dict get $shaper tau]}]
lull::sim::figure slow_ns [expr {1e9 * [lindex $taus 0]}]
lull::sim::figure fast_ns [expr {1e9 * [lindex $taus 1]}]
lull::sim::figure latency_ns [expr {1e9 * $latency}]
lull::sim::figure shaper_gain [dict get $parameters shaper_gain]
lull::sim::figure amp_gain [dict get $parameters amp_gain]
lull::sim::figure amp_delay_ns [expr {1e9 * [dict get $amplifier delay]}]
foreach k {0 1 2 3} row [dict get $readout path] level [dict get $readout pedestals] {
    lull::sim::figure path_gain$k [lindex $row $k]
    foreach j {0 1 2 3} {
        if {$j != $k} {
            lull::sim::figure crosstalk${k}${j}_pct [expr {100 * [lindex $row $j]}]
        }
    }
    lull::sim::figure pedestal${k}_mv [expr {1e3 * $level}]
}
lull::sim::figure droop_mv_us [expr {1e-3 * [dict get $readout droop]}]
foreach k {0 1 2 3} m [lmap a $loud b $quiet {expr {$a - $b}}] t [lmap a $samples b $pedestals {expr {$a - $b}}] {
    lull::sim::figure model_sample${k}_mv [expr {1e3 * $m}]
    lull::sim::figure transistor_sample${k}_mv [expr {1e3 * $t}]
}
# the amplifier output at each sample instant, above rest
foreach k {0 1 2 3} loaded [dict get $hit amplifier] idle [dict get $pedestal amplifier] {
    lull::sim::figure transistor_held${k}_mv [expr {1e3 * ($loaded - $idle)}]
}
lull::sim::figure model_peak_mv [expr {1e3 * $model}]
lull::sim::figure transistor_peak_mv [expr {1e3 * $transistors}]
set difference [lull::model::peak_error $model $transistors]
lull::sim::figure peak_difference_pct $difference
lull::sim::figure peak_error_pct [expr {abs($difference)}]
lull::sim::summary
