# ---------------------------------------------------------------------------
# channel.tcl   stimulus and sample readout of the whole channel
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require lull::sim

namespace eval lull::channel {
    # Reset release, the first CLK2 rising edge and E0, at which START is
    # taken. The sequencer locks to the first CLK2 edge after reset, and only
    # if it has seen CLK2 low on a CLK16 falling edge before, so reset ends
    # before the CLK16 falling edge at 31 ns and START is taken one CLK2
    # period after the edge at 125 ns.
    variable release 20e-9
    variable lead    125e-9
    variable first   625e-9
    variable period  500e-9
    variable tick    62.5e-9
    # length and ramp of the power-up that every acquisition starts from
    variable settle  40e-6
    variable ramp    2e-6
    variable step    20e-9
    # injection capacitor of the CSA
    variable cinj   10e-15
    # upper test-pulse level
    variable vtph   1.2
    # settling time left before the end of a readout slot
    variable early  10e-9
    # span before the read over which the held sample's droop is taken
    variable droop_span 200e-9
    # sensor pulse width
    variable width  2e-9
    # amplifier output, VREF and hold-cell prefix of each top level
    variable nodes {
        channel         {amp xdut.xback.amp_out  vref xdut.vref  bank xdut.xback.xread.xbank}
        channel_quiet   {amp xdut.xback.amp_out  vref xdut.vref  bank xdut.xback.xread.xbank}
        channel_readout {amp amp_out             vref vref       bank xdut.xread.xbank}
    }
    # level of amp_out above VREF while channel_readout idles, set by its bench
    variable rest   0
}

# Node name of a top level: amp, vref or bank.
proc lull::channel::node {top name} {
    variable nodes
    if {![dict exists $nodes $top $name]} {
        error "unknown top level $top or node $name"
    }
    return [dict get $nodes $top $name]
}

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

# CLK2 rising edge n after START was taken.
proc lull::channel::edge {n} {
    variable first
    variable period
    return [expr {$first + $n * $period}]
}

# Instant of sample k (S0 to S3 at E1 to E4).
proc lull::channel::sample_time {k} {
    return [edge [expr {$k + 1}]]
}

# Sample k is read at the end of readout slot k, just before E(5 + k).
proc lull::channel::read_time {k} {
    variable early
    return [expr {[edge [expr {$k + 5}]] - $early}]
}

# Hit of phase k, (k + 1/2) CLK16 periods after S1.
proc lull::channel::hit_time {phase} {
    variable tick
    return [expr {[sample_time 1] + ($phase + 0.5) * $tick}]
}

proc lull::channel::stop_time {} {
    return [edge 8]
}

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

# Deck body of one acquisition. Options:
#   charge   sensor charge in fC, electrons (0: no hit)
#   phase    hit phase 0 to 7
#   test     1: the sequencer fires the injection instead of the sensor
#   ripple   square ripple on VDD, volts peak to peak, 20 MHz, no DC part
#   delay    delay of the ripple's first edge, seconds
#   top      channel, channel_quiet or channel_readout
#   save     extra nodes to keep
#   held     the levels left on the four hold cells by the last acquisition
#   levels   channel_readout only: amp_out above its rest level while each
#            cell tracks, volts
proc lull::channel::body {args} {
    variable cinj
    variable vtph
    variable width
    variable droop_span
    set options [dict merge {charge 0 phase 3 test 0 ripple 0 delay 0 top channel save {}
                             held {} levels {0 0 0 0}} $args]
    dict with options {}

    set lines {}
    lappend lines "* supplies, ripple through 1 Ohm"
    lappend lines "vvdd     vdd_src  vdd_rip  dc \{vdd\}"
    lappend lines "vripple  vdd_rip  0  [ripple_wave $ripple $delay]"
    lappend lines "rvdd     vdd_src  vdd  1"
    lappend lines "vdvdd    dvdd  0  dc \{dvdd\}"
    lappend lines "iibias   0  ibias  dc 10u"
    lappend lines "ribias   ibias  0  100meg"

    lappend lines "* clocks and controls, digital events at the middle of 1 ns edges"
    controls [file join [lull::sim::folder] controls.txt] $test $phase
    lappend lines "asource  \[clk2 clk16 rst start test auto ph2 ph1 ph0\]  controls"
    lappend lines {.model controls d_source(input_file="controls.txt")}

    if {$top eq "channel"} {
        set vtpl [expr {$test ? $vtph - $charge * 1e-15 / $cinj : $vtph}]
        lappend lines "* test-pulse levels"
        lappend lines "vtph     vtph  0  dc $vtph"
        lappend lines "vtpl     vtpl  0  dc $vtpl"
        lappend lines "* sensor and its charge, a 2 ns pulse centred on the hit"
        lappend lines "xsensor  in  0  sensor"
        if {!$test && $charge > 0} {
            set start [expr {[hit_time $phase] - $width / 2}]
            set current [expr {$charge * 1e-15 / $width}]
            lappend lines [format "iq  in  0  pulse(0 %g %g 0.1n 0.1n %g 1)" $current $start [expr {$width - 0.1e-9}]]
        }
        lappend lines "xdut  in vtph vtpl ibias clk2 clk16 rst start test auto ph0 ph1 ph2"
        lappend lines "+     busy slot0 slot1 outp outn vdd 0 dvdd 0 channel"
    } else {
        lappend lines {*}[stand_in $top $levels]
    }
    lappend lines "* output pins"
    lappend lines "coutp  outp  0  1p"
    lappend lines "coutn  outn  0  1p"

    lappend lines "* The open hold cells float at DC. 1 TOhm to ground from every node"
    lappend lines "* gives them a path and 2 uV of droop in 2 us."
    lappend lines ".option rshunt=1e12"

    # The run starts from the settled power-up. Every node is held at its
    # level there while the operating point is found, so the point can't
    # wander off, and is then let go. The cells start from the level that the
    # last acquisition left on them, the idle baseline unless told, and the
    # reference cell from VREF.
    set state [settled $top]
    set bank [node $top bank]
    set amp [node $top amp]
    dict for {node level} $state {
        if {![string match *xbank.h* $node]} {
            lappend lines [format ".ic v(%s)=%.9g" $node $level]
        }
    }
    lassign [idle $top] baseline reference
    if {$held eq ""} {
        set held [lrepeat 4 $baseline]
    }
    foreach k {0 1 2 3} level $held {
        lappend lines [format ".ic v(%s.h%d)=%.6g" $bank $k $level]
    }
    lappend lines [format ".ic v(%s.hr)=%.6g" $bank $reference]

    lappend lines ".control"
    lappend lines "save outp outn vvdd#branch vdvdd#branch $amp [join $save]"
    # A 5 ns step limit, because with the 10 ns default 2 of 20 mismatch
    # samples of the pedestal bench stalled at a level shifter's edge.
    lappend lines [format "tran 10n %g 0 5n" [stop_time]]
    lappend lines "let out = v(outp) - v(outn)"
    foreach k {0 1 2 3} {
        lappend lines [format "meas tran sample%d find out at=%g" $k [read_time $k]]
        lappend lines [format "meas tran early%d find out at=%g" $k [expr {[read_time $k] - $droop_span}]]
        lappend lines [format "meas tran amp%d find v(%s) at=%g" $k $amp [sample_time $k]]
    }
    lappend lines [format "meas tran common find v(outn) at=%g" [read_time 0]]
    lappend lines [format "meas tran ivdd avg vvdd#branch from=%g to=%g" [edge 0] [stop_time]]
    lappend lines [format "meas tran idvdd avg vdvdd#branch from=%g to=%g" [edge 0] [stop_time]]
    lappend lines ".endc"
    return [join $lines \n]
}

# Instance lines of the tops without a CSA, channel_quiet and
# channel_readout, the latter with its drive at amp_out.
proc lull::channel::stand_in {top levels} {
    switch -- $top {
        channel_quiet {
            return [list "xdut  ibias clk2 clk16 rst start test auto ph0 ph1 ph2" \
                         "+     busy slot0 slot1 outp outn vdd 0 dvdd 0 channel_quiet"]
        }
        channel_readout {
            return [list {*}[readout_drive $levels] \
                         "xdut  ibias amp_out clk2 clk16 rst start test auto ph0 ph1 ph2" \
                         "+     busy slot0 slot1 outp outn vref vdd 0 dvdd 0 channel_readout"]
        }
        default {
            error "unknown top level $top"
        }
    }
}

# The bench's drive of channel_readout: VREF plus the rest level, and while
# cell k tracks, from 30 ns after the edge that opens cell k - 1, the level
# of cell k above it, with 5 ns ramps. The source stands for the
# amplifier's output, so it is stiff.
proc lull::channel::readout_drive {levels} {
    variable rest
    if {[llength $levels] != 4} {
        error "channel_readout needs four levels, got \"$levels\""
    }
    set points [list 0 $rest]
    set last $rest
    foreach k {0 1 2 3} level $levels {
        set level [expr {$rest + $level}]
        set move [expr {[edge $k] + 30e-9}]
        lappend points [format %.6g $move] $last [format %.6g [expr {$move + 5e-9}]] $level
        set last $level
    }
    set move [expr {[edge 4] + 30e-9}]
    lappend points [format %.6g $move] $last [format %.6g [expr {$move + 5e-9}]] $rest
    return [list "eamp  amp_ref  0  vref  0  1" \
                 "vamp  amp_src  amp_ref  pwl([join $points])" \
                 "ramp  amp_src  amp_out  10"]
}

# A square ripple of the given peak-to-peak level with 1 ns edges, 20 MHz,
# whose first edge is at delay. It stands at 0 V before that edge, so the
# operating point is taken at the ripple's mean and the run sees no step of
# the supply's mean level, which the CSA and the Rf line would take
# microseconds to follow.
proc lull::channel::ripple_wave {level delay} {
    if {$level == 0} {
        return "dc 0"
    }
    set half [expr {$level / 2.0}]
    set points [list 0 0 [format %.6g $delay] 0]
    set sign 1
    for {set edge $delay} {$edge < [stop_time]} {set edge [expr {$edge + 25e-9}]} {
        lappend points [format %.6g [expr {$edge + 1e-9}]] [expr {$sign * $half}]
        lappend points [format %.6g [expr {$edge + 25e-9}]] [expr {$sign * $half}]
        set sign [expr {-$sign}]
    }
    return "pwl([join $points])"
}

# ---------------------------------------------------------------------------
# Digital controls
# ---------------------------------------------------------------------------

# Writes the clocks and controls of one acquisition as a d_source file. The
# pins reach only the logic, which takes each edge where a 1 ns analog edge
# would cross the middle of its swing. Times are whole picoseconds so that
# aligned edges fall on one line.
proc lull::channel::controls {path test phase} {
    variable period
    variable tick
    variable release
    variable lead
    variable first
    set stop [expr {round([stop_time] * 1e12)}]
    set half [expr {round($tick * 0.5e12)}]
    set slow [expr {round($period * 1e12)}]
    set fast [expr {round($tick * 1e12)}]
    set e0 [expr {round($first * 1e12)}]

    # events as time, signal, level
    set events {}
    for {set t 0} {$t < $stop} {incr t $fast} {
        lappend events [list [expr {$t + 500}] clk16 1] [list [expr {$t + $half + 500}] clk16 0]
    }
    for {set t [expr {round($lead * 1e12)}]} {$t < $stop} {incr t $slow} {
        lappend events [list [expr {$t + 500}] clk2 1] [list [expr {$t + $slow / 2 + 500}] clk2 0]
    }
    lappend events [list [expr {round($release * 1e12) + 500}] rst 1]
    lappend events [list [expr {$e0 - 225000 + 500}] start 1] [list [expr {$e0 + 175000 + 500}] start 0]

    set state [dict create clk2 0 clk16 0 rst 0 start 0 test $test auto 0 \
        ph2 [expr {($phase >> 2) & 1}] ph1 [expr {($phase >> 1) & 1}] ph0 [expr {$phase & 1}]]
    set order {clk2 clk16 rst start test auto ph2 ph1 ph0}
    set lines [list "* time [join $order]"]
    set times [dict create 0 {}]
    foreach event $events {
        dict lappend times [lindex $event 0] [lrange $event 1 2]
    }
    foreach time [lsort -integer [dict keys $times]] {
        foreach change [dict get $times $time] {
            dict set state {*}$change
        }
        set levels [lmap name $order {string cat [dict get $state $name] s}]
        lappend lines [format "%.3fn %s" [expr {$time / 1000.0}] [join $levels]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# One acquisition: returns a dict with the four samples (V), the same
# droop_span before their read (V), the amplifier output at the four sample
# instants (V), OUTN at the first read (V) and the power (W).
proc lull::channel::acquire {name args} {
    set text [lull::sim::deck "acquisition $name" [body {*}$args]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    set samples [lull::sim::pick $found {sample0 sample1 sample2 sample3}]
    set amplifier [lull::sim::pick $found {amp0 amp1 amp2 amp3}]
    set early [lull::sim::pick $found {early0 early1 early2 early3}]
    set common [lull::sim::pick $found common]
    lassign [lull::sim::pick $found {ivdd idvdd}] ivdd idvdd
    set vdd [lull::sim::setting vdd]
    set dvdd [lull::sim::setting dvdd]
    set power [expr {-$ivdd * $vdd - $idvdd * $dvdd}]
    return [dict create samples $samples early $early amplifier $amplifier \
        common $common power $power]
}

# Node voltages of a top level after a power-up with no clock, found once a
# bench. The supply ramps in 2 us and the bias current in the 2 us after it.
# The bias source has 100 MOhm of output resistance, as a real one has,
# because with an ideal source the ibias node floated while the supply was
# low and stalled the run. RST_N is held low until 6 us, so the CSA's reset
# engages and the Rf line is shorted through the ramp, and the run goes on
# for 34 us after its release, four times the slowest start-up of the
# powerup bench. The step is held to 20 ns as in that bench, because longer
# steps stalled on the ramp in some corners and mismatch samples. Every
# acquisition starts from the last point, which ngspice writes as .ic lines.
proc lull::channel::settled {top} {
    variable state
    variable settle
    variable ramp
    variable step
    variable vtph
    if {[info exists state($top)]} {
        return $state($top)
    }
    set dir [lull::sim::folder]
    set handle [open [file join $dir controls_idle.txt] w]
    puts $handle "0.000n 0s 0s 0s 0s 0s 0s 0s 0s 0s"
    puts $handle [format "%.3fn 0s 0s 1s 0s 0s 0s 0s 0s 0s" [expr {3e9 * $ramp}]]
    close $handle

    set lines {}
    lappend lines "vvdd     vdd  0  pwl(0 0 $ramp \{vdd\})"
    lappend lines "vdvdd    dvdd  0  pwl(0 0 $ramp \{dvdd\})"
    lappend lines [format "iibias   0  ibias  pwl(0 0 %g 0 %g 10u)" $ramp [expr {2 * $ramp}]]
    lappend lines "ribias   ibias  0  100meg"
    lappend lines "asource  \[clk2 clk16 rst start test auto ph2 ph1 ph0\]  controls"
    lappend lines {.model controls d_source(input_file="controls_idle.txt")}
    if {$top eq "channel"} {
        lappend lines "vtph     vtph  0  pwl(0 0 $ramp $vtph)"
        lappend lines "xsensor  in  0  sensor"
        lappend lines "xdut  in vtph vtph ibias clk2 clk16 rst start test auto ph0 ph1 ph2"
        lappend lines "+     busy slot0 slot1 outp outn vdd 0 dvdd 0 channel"
    } else {
        lappend lines {*}[stand_in $top {0 0 0 0}]
    }
    lappend lines "coutp  outp  0  1p"
    lappend lines "coutn  outn  0  1p"
    lappend lines ".option rshunt=1e12"
    lappend lines ".control"
    lappend lines "save outp"
    lappend lines [format "tran %g %g %g %g uic" $step $settle [expr {$settle - $ramp}] $step]
    lappend lines "wrnodev settled_$top.ic"
    lappend lines ".endc"
    lull::sim::run settled_$top [lull::sim::deck "power-up of $top" [join $lines \n]]
    set state($top) [lull::sim::node_levels [file join $dir settled_$top.ic]]
    return $state($top)
}

# Idle amplifier output and VREF of a top level, from its power-up.
proc lull::channel::idle {top} {
    set state [settled $top]
    set levels {}
    foreach node [list [node $top amp] [node $top vref]] {
        if {![dict exists $state $node]} {
            error "the power-up of $top has no level for $node"
        }
        lappend levels [dict get $state $node]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Shaper time constant
# ---------------------------------------------------------------------------

# Peaking time of the CSA and shaper for a 4 fC hit, on the channel's own
# front end with the amplifier as its load. The signal is the shaper output
# less VREF, which is what the amplifier amplifies. The derivative of the
# linearised signal crosses zero at the peak, which is found to well under
# 1 ns on the flat top. The shaper and amplifier outputs are written as
# files NAME.shaper and NAME.output for the residue of the pulse shape.
proc lull::channel::tau {name} {
    set hit 1e-6
    set dir [lull::sim::folder]
    set lines {}
    lappend lines "vvdd    vdd  0  dc \{vdd\}"
    lappend lines "iibias  0  ibias  dc 10u"
    lappend lines "ribias  ibias  0  100meg"
    lappend lines "xsensor in  0  sensor"
    lappend lines [format "iq      in  0  pulse(0 2u %g 0.1n 0.1n 1.9n 1)" [expr {$hit - 1e-9}]]
    lappend lines "xbias   ibias  vref  0  ib_csa  ib_amp  ib_buf  vdd  0  bias"
    lappend lines "xfront  in  csa_out  sh_out  vref  0  vdd  vdd  vref  vref  ib_csa  vdd  0  front"
    lappend lines "xamp    sh_out  amp_out  vref  ib_amp  vdd  0  amp"
    lappend lines "camp    amp_out  0  1p"
    lappend lines "* the buffer's share of the bias"
    lappend lines "rbuf    ib_buf  vdd  230k"
    lappend lines ".control"
    lappend lines "save sh_out amp_out vref"
    lappend lines [format "tran 0.5n %g" [expr {$hit + 5.5e-6}]]
    lappend lines "linearize sh_out amp_out vref"
    lappend lines "let signal = v(sh_out) - v(vref)"
    lappend lines "let output = v(amp_out) - v(vref)"
    lappend lines [format "meas tran base find signal at=%g" [expr {$hit - 10e-9}]]
    lappend lines [format "meas tran top max signal from=%g to=%g" $hit [expr {$hit + 2e-6}]]
    lappend lines "let slope = deriv(signal)"
    lappend lines [format "meas tran peak when slope=0 fall=1 from=%g" [expr {$hit + 50e-9}]]
    lappend lines "wrdata $name.shaper signal"
    lappend lines "wrdata $name.output output"
    lappend lines ".endc"
    set text [lull::sim::deck "shaper peaking time $name" [join $lines \n]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    lassign [lull::sim::pick $found {base top peak}] base top peak
    dict create tau [expr {$peak - $hit}] gain [expr {($top - $base) / 4.0}] hit $hit base $base \
        shaper [file join $dir $name.shaper] output [file join $dir $name.output]
}

# ---------------------------------------------------------------------------
# Noise spectra
# ---------------------------------------------------------------------------

# .noise of the signal path to the amplifier output, written to a spectrum
# file and, device by device, to a binary raw file, and the integrated
# output noise of the buffer pair with its inputs held (V^2). The sensor
# leakage is a diode, so its shot noise is in.
proc lull::channel::spectra {name} {
    set file [file join [lull::sim::folder] $name.spectrum]
    set devices [file join [lull::sim::folder] $name.devices.raw]
    set lines {}
    lappend lines "vvdd    vdd  0  dc \{vdd\}"
    lappend lines "iibias  0  ibias  dc 10u"
    lappend lines "ribias  ibias  0  100meg"
    lappend lines "xsensor in  0  sensor"
    lappend lines "iin     in  0  dc 0 ac 1"
    lappend lines "xbias   ibias  vref  0  ib_csa  ib_amp  ib_buf  vdd  0  bias"
    lappend lines "xfront  in  csa_out  sh_out  vref  0  vdd  vdd  vref  vref  ib_csa  vdd  0  front"
    lappend lines "xamp    sh_out  amp_out  vref  ib_amp  vdd  0  amp"
    lappend lines "camp    amp_out  0  1p"
    lappend lines "* buffer pair with its inputs at a held level"
    lappend lines "vbp     bufp  0  dc 1.0 ac 1"
    lappend lines "vbn     bufn  0  dc 1.0"
    lappend lines "xbuf    bufp  bufn  outp  outn  ib_buf  vdd  0  buffer"
    lappend lines "coutp   outp  0  1p"
    lappend lines "coutn   outn  0  1p"
    lappend lines ".control"
    lappend lines "noise v(amp_out) iin dec 20 10 2G 1"
    lappend lines "setplot previous"
    lappend lines "wrdata $file onoise_spectrum"
    lappend lines "set filetype=binary"
    lappend lines "write $devices"
    lappend lines "noise v(outp,outn) vbp dec 20 10 2G"
    lappend lines "let buffer_total = onoise_total"
    lappend lines "print buffer_total"
    lappend lines ".endc"
    set text [lull::sim::deck "noise spectra $name" [join $lines \n]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    set total [lull::sim::pick $found buffer_total]
    return [dict create spectrum $file devices $devices buffer [expr {$total ** 2}]]
}

package provide lull::channel 1.0
