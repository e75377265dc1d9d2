# ---------------------------------------------------------------------------
# records.tcl   long records of the channel model
# ---------------------------------------------------------------------------

# Usage: tclsh sweep/records.tcl FOLDER
# FOLDER holds what make records copies there from sign-off's benches:
#   typical.params    model parameters, model bench at typical
#   model.log         that bench's figures
#   pulse.txt         the amplifier output of its shaper run, 4 fC at 1 us
#   reconstruct.log   figures of the reconstruct bench at typical
#   noise.params      model parameters, model bench at slow_cold and 85 C
#   covariance.txt    the noise bench's covariance at its worst phase
#   noise.log         that bench's figures
# The records and the datasheet's curves are written there as tables.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::noise
package require lull::model
package require lull::shape

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sweep/records.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set env(SIGNOFF_DIR) $folder
set period $lull::channel::period
set tick $lull::channel::tick
set electron_fc 1.602176634e-4

# one scalar of a parameter file
proc parameter {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name\\s+(\\S+)\\s*$" $text -> value]} {
        error "$path has no $name"
    }
    return $value
}

proc figures {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [lull::sim::values $text]
}

proc table {path header rows} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.6g $value}]]
    }
    close $handle
}

set typical [file join $folder typical.params]
set taus [list [parameter $typical shaper_slow] [parameter $typical shaper_fast]]
set latency [parameter $typical latency]

# ---------------------------------------------------------------------------
# Linearity, 0.1 to 12 fC at phase 3
# ---------------------------------------------------------------------------

set delay [expr {3.5 * $tick}]
set charges {}
for {set step 1} {$step <= 120} {incr step} {
    lappend charges [expr {$step / 10.0}]
}
set hits [list {0 0}]
foreach charge $charges {
    lappend hits [list $charge $delay]
}
set runs [lull::model::acquire linearity $typical $hits]
set pedestals [lindex $runs 0]
set amplitudes [lmap samples [lrange $runs 1 end] {
    dict get [lull::reconstruct::pulse $samples $pedestals $taus $period] amplitude
}]
set gain [expr {[lindex $amplitudes [lsearch -real $charges 4.0]] / 4.0}]
set rows {}
set worst 0.0
set worst_range 0.0
foreach charge $charges amplitude $amplitudes {
    set error [expr {100.0 * ($amplitude / $gain - $charge) / $charge}]
    lappend rows [list $charge [expr {1e3 * $amplitude}] $error]
    set worst [expr {max($worst, abs($error))}]
    if {$charge >= 0.5 && $charge <= 10.0} {
        set worst_range [expr {max($worst_range, abs($error))}]
    }
}
table [file join $folder linearity.txt] "charge_fc amplitude_mv error_pct, model at typical, phase 3" $rows
puts [format "linearity: %.4f %% at the most from 0.5 to 10 fC, %.4f %% from 0.1 to 12 fC, gain %.3f mV/fC" \
    $worst_range $worst [expr {1e3 * $gain}]]

# ---------------------------------------------------------------------------
# Time error over 64 phases at 4 fC
# ---------------------------------------------------------------------------

set hits [list {0 0}]
for {set phase 0} {$phase < 64} {incr phase} {
    lappend hits [list 4 [expr {($phase + 0.5) * $period / 64}]]
}
set runs [lull::model::acquire time $typical $hits]
set pedestals [lindex $runs 0]
set rows {}
set squares 0.0
set worst 0.0
foreach samples [lrange $runs 1 end] hit [lrange $hits 1 end] {
    set result [lull::reconstruct::pulse $samples $pedestals $taus $period -latency $latency]
    set error [expr {[dict get $result time] - [lindex $hit 1]}]
    lappend rows [list [expr {1e9 * [lindex $hit 1]}] [expr {1e9 * $error}]]
    set squares [expr {$squares + $error ** 2}]
    set worst [expr {max($worst, abs($error))}]
}
table [file join $folder time.txt] "delay_after_s1_ns time_error_ns, model at typical, 4 fC" $rows
puts [format "time: %.2f ns rms over 64 phases, %.2f ns at the most" \
    [expr {1e9 * sqrt($squares / 64)}] [expr {1e9 * $worst}]]

# ---------------------------------------------------------------------------
# Noise Monte Carlo at the noise bench's worst phase
# ---------------------------------------------------------------------------

# Each of 2000 acquisitions of 4 fC adds one seeded draw of the noise
# estimate's covariance to what the four cells take. The rms of the
# reconstructed peaks over the model's own gain is compared with the
# estimate, a check of the weights and the matrix of the noise code.
set count 2000
set slow [file join $folder noise.params]
set taus [list [parameter $slow shaper_slow] [parameter $slow shaper_fast]]
set noise [lull::noise::read_matrix [file join $folder covariance.txt]]
set delay [expr {([dict get $noise phase] + 0.5) * $tick}]
set hits [list {0 0} [list 4 $delay]]
foreach draw [lull::noise::draws [dict get $noise rows] $count 20261223] {
    lappend hits [list 4 $delay {*}$draw]
}
set runs [lull::model::acquire noise $slow $hits]
set pedestals [lindex $runs 0]
set clean [dict get [lull::reconstruct::pulse [lindex $runs 1] $pedestals $taus $period] amplitude]
set amplitudes [lmap samples [lrange $runs 2 end] {
    dict get [lull::reconstruct::pulse $samples $pedestals $taus $period] amplitude
}]
set mean [expr {[tcl::mathop::+ {*}$amplitudes] / $count}]
set squares 0.0
foreach amplitude $amplitudes {
    set squares [expr {$squares + ($amplitude - $mean) ** 2}]
}
set spread [expr {sqrt($squares / ($count - 1))}]
set per_electron [expr {$clean / (4.0 / $electron_fc)}]
set enc [expr {$spread / $per_electron}]
set rows [lmap amplitude $amplitudes {list [expr {($amplitude - $clean) / $per_electron}]}]
table [file join $folder noise_mc.txt] "deviation_e of each draw, model at slow_cold and 85 C, phase [dict get $noise phase]" $rows
puts [format "noise: %.1f e rms over %d draws at phase %d, estimate %.1f e, ratio %.3f, standard error of the rms %.1f %%" \
    $enc $count [dict get $noise phase] [dict get $noise enc] [expr {$enc / [dict get $noise enc]}] \
    [expr {100.0 / sqrt(2.0 * ($count - 1))}]]

# ---------------------------------------------------------------------------
# Curves from the transistor benches
# ---------------------------------------------------------------------------

# Pulse at the amplifier output above its rest, with the four sample
# instants of phase 3 and the levels that the whole channel held there.
set model_log [figures [file join $folder model.log]]
set wave [lull::shape::read_wave [file join $folder pulse.txt]]
set times [dict get $wave times]
set values [dict get $wave values]
set hit 1e-6
set rest [lindex $values [expr {[lsearch -bisect -real $times [expr {$hit - 10e-9}]]}]]
set rows {}
foreach time $times value $values {
    if {$time >= $hit - 1e-6 && $time <= $hit + 4e-6} {
        lappend rows [list [expr {1e9 * ($time - $hit)}] [expr {1e3 * ($value - $rest)}]]
    }
}
table [file join $folder pulse_wave.txt] "time_after_hit_ns amplifier_mv, shaper run of the model bench, typical" $rows
set rows {}
foreach k {0 1 2 3} {
    set instant [expr {($k - 1) * $period - 3.5 * $tick}]
    set held [lull::sim::pick $model_log transistor_held${k}_mv]
    lappend rows [list [expr {1e9 * $instant}] $held]
}
table [file join $folder pulse_samples.txt] "sample_instant_after_hit_ns held_mv, whole channel at phase 3, typical" $rows

# time error and amplitude error of the transistors at typical
set reconstruct [figures [file join $folder reconstruct.log]]
set rows [lmap phase {0 1 2 3 4 5 6 7} {
    list [expr {($phase + 0.5) * 1e9 * $tick}] [lull::sim::pick $reconstruct time_error_p${phase}_ns]
}]
table [file join $folder time_transistors.txt] "delay_after_s1_ns time_error_ns, reconstruct bench, typical" $rows
set rows {}
foreach {label charge} {0p5 0.5 1 1 2 2 5 5 10 10} {
    foreach phase {1 5} {
        lappend rows [list $charge [lull::sim::pick $reconstruct amplitude_error_q${label}_p${phase}_pct]]
    }
}
table [file join $folder linearity_transistors.txt] "charge_fc error_pct, reconstruct bench, typical, phases 1 and 5" $rows

# noise estimate against phase
set noise_log [figures [file join $folder noise.log]]
set rows [lmap phase {0 1 2 3 4 5 6 7} {
    list [expr {($phase + 0.5) * 1e9 * $tick}] [lull::sim::pick $noise_log enc_p${phase}_e]
}]
table [file join $folder noise_phases.txt] "delay_after_s1_ns enc_e, noise bench, slow_cold and 85 C" $rows
puts "curves: tables written to $folder"
