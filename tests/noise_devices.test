# ---------------------------------------------------------------------------
# noise_devices.test   .noise of the sensor leakage, rhigh and an RC
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require lull::reconstruct 1.0
package require lull::noise 1.0

set boltzmann 1.380649e-23
set charge 1.602176634e-19

# A run folder with the kit's start-up file: the resistor model is compiled.
proc noise_run {name body {also {}}} {
    global root
    set dir [file join $root build tests $name]
    file mkdir $dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach file {psp103.osdi r3_cmc.osdi} {
        puts $handle "osdi [file join $osdi $file]"
    }
    close $handle
    set handle [open [file join $dir $name.sp] w]
    puts $handle "* $name"
    puts $handle ".lib [file join $models cornerRES.lib] res_typ"
    puts $handle ".temp 27"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set here [pwd]
    cd $dir
    catch {exec ngspice -b $name.sp 2>@1} log
    cd $here
    set values {}
    foreach quantity [list density {*}$also] {
        if {![regexp -line "^\\s*$quantity\\s*=\\s*(\\S+)" $log -> value]
                || ![string is double -strict $value]} {
            error "no $quantity in the log of $name:\n$log"
        }
        lappend values $value
    }
    return $values
}

# ---------------------------------------------------------------------------
# Sensor leakage
# ---------------------------------------------------------------------------

# The 1 nA leakage of the sensor model must give the shot noise 2qI at the
# CSA's input level, as a current into a noiseless 1 MOhm load.
test sensor-shot {the sensor leakage gives 2qI} -body {
    set body [string map [list @root $root] {
.include @root/bench/sensor.spice
vin    bias  0  dc 0.7 ac 1
rload  bias  in  1meg noisy=0
xs     in  0  sensor
.control
noise v(in) vin lin 3 1k 3k
setplot previous
let density = onoise_spectrum[1] / 1meg
print density
.endc
}]
    set density [noise_run sensor $body]
    set expected [expr {sqrt(2 * $charge * 1e-9)}]
    expr {abs($density / $expected - 1) < 0.02}
} -result 1

# ---------------------------------------------------------------------------
# rhigh thermal noise
# ---------------------------------------------------------------------------

# A lone rhigh must give 4kT/R, so the Rf line's noise is in every estimate.
test rhigh-thermal {a lone rhigh gives 4kT/R} -body {
    set body {
vin    a  0  dc 0 ac 1
xr     a  b  0  rhigh  w=0.5u  l=100u
rload  b  0  1e12 noisy=0
vdc    c  0  dc 1
xrdc   c  0  0  rhigh  w=0.5u  l=100u
.control
op
let resistance = -1 / vdc#branch
print resistance
noise v(b) vin lin 3 1k 3k
setplot previous
let density = onoise_spectrum[1]
print density
.endc
}
    lassign [noise_run rhigh $body resistance] density resistance
    set expected [expr {sqrt(4 * $boltzmann * 300.15 * $resistance)}]
    expr {abs($density / $expected - 1) < 0.02}
} -result 1

# ---------------------------------------------------------------------------
# Spectrum file through the estimate
# ---------------------------------------------------------------------------

# 10 kOhm into 1 nF: the file that wrdata writes, read as the noise bench
# reads it, must give the lags kT/C exp(-kT/RC) and the electrons of those
# lags through the weights of a 4 fC pulse.
test rc-estimate {an ngspice RC spectrum gives kT/C through the estimate} -body {
    set body {
vin    a  0  dc 0 ac 1
r1     a  b  10k
c1     b  0  1n
.control
noise v(b) vin dec 20 1 10g
setplot previous
wrdata rc.spectrum onoise_spectrum
let density = onoise_spectrum[0]
print density
.endc
}
    set path [file join $root build tests rc rc.spectrum]
    file delete $path
    noise_run rc $body
    set period 500e-9
    set sampled [expr {$boltzmann * 300.15 / 1e-9}]
    set lags [::lull::noise::covariance [::lull::noise::read_spectrum $path] $period]
    set result [lmap lag $lags k {0 1 2 3} {
        expr {abs($lag / ($sampled * exp(-$k * $period / 1e-5)) - 1) < 2e-3}
    }]

    set samples {0.0 0.0 0.2383 0.1917}
    set gain [::lull::noise::gain_per_electron 0.24 4.0]
    set weights [::lull::noise::weights $samples 530e-9 $period]
    set variance 0.0
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            set variance [expr {$variance + [lindex $weights $i] * [lindex $weights $j]
                * $sampled * exp(-abs($i - $j) * $period / 1e-5)}]
        }
    }
    set enc [::lull::noise::enc $path -samples $samples -tau 530e-9 \
        -period $period -gain $gain]
    lappend result [expr {abs($enc / (sqrt($variance) / $gain) - 1) < 1e-3}]
} -result {1 1 1 1 1}

cleanupTests
