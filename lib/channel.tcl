# ---------------------------------------------------------------------------
# channel.tcl   stimulus and sample readout of the whole channel
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require lull::sim
package require lull::shape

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

# START of acquisition n of a run is taken at E(9 n), the first CLK2 edge
# after the readout of the one before.
proc lull::channel::start_edge {n} {
    return [expr {9 * $n}]
}

proc lull::channel::stop_time {{count 1}} {
    return [edge [expr {[start_edge [expr {$count - 1}]] + 8}]]
}

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

# Deck body of one run of one or more acquisitions. Options:
#   charge   sensor charge in fC, electrons (0: no hit)
#   phase    hit phase 0 to 7
#   then     further acquisitions of the same run, a list of dicts with
#            charge and phase, each START taken at E(9 n) with no reset
#            in between, as in steady operation
#   stray    hits that no acquisition takes, a list of charge (fC) and
#            time after E0 (s) pairs, such as a hit during a readout
#   test     1: the sequencer fires the injection instead of the sensor
#   ripple   square ripple on VDD, volts peak to peak, 20 MHz, no DC part
#   delay    delay of the ripple's first edge, seconds
#   leak     sensor leakage, amperes
#   top      channel or channel_readout
#   save     extra nodes to keep
#   levels   channel_readout only: amp_out above its rest level while each
#            cell tracks, volts
proc lull::channel::body {args} {
    variable cinj
    variable vtph
    variable width
    variable droop_span
    set options [dict merge {charge 0 phase 3 then {} stray {} test 0 ripple 0 delay 0
                             leak 1e-9 top channel save {} levels {0 0 0 0}} $args]
    dict with options {}
    set hits [list [dict create charge $charge phase $phase]]
    foreach later $then {
        lappend hits [dict merge {charge 0 phase 3} $later]
    }
    set count [llength $hits]
    if {$test && $count > 1} {
        error "a test-mode run holds one acquisition"
    }

    set lines {}
    lappend lines "* supplies, ripple through 1 Ohm"
    lappend lines "vvdd     vdd_src  vdd_rip  dc \{vdd\}"
    lappend lines "vripple  vdd_rip  0  [ripple_wave $ripple $delay $count]"
    lappend lines "rvdd     vdd_src  vdd  1"
    lappend lines "vdvdd    dvdd  0  dc \{dvdd\}"
    lappend lines "iibias   0  ibias  dc 10u"
    lappend lines "ribias   ibias  0  100meg"

    lappend lines "* clocks and controls, digital events at the middle of 1 ns edges"
    controls [file join [lull::sim::folder] controls.txt] $test $phase $count
    lappend lines "asource  \[clk2 clk16 rst start test auto ph2 ph1 ph0\]  controls"
    lappend lines {.model controls d_source(input_file="controls.txt")}

    if {$top eq "channel"} {
        set vtpl [expr {$test ? $vtph - $charge * 1e-15 / $cinj : $vtph}]
        lappend lines "* test-pulse levels"
        lappend lines "vtph     vtph  0  dc $vtph"
        lappend lines "vtpl     vtpl  0  dc $vtpl"
        lappend lines "* sensor and its charge, a 2 ns pulse centred on each hit"
        lappend lines [format "xsensor  in  0  sensor  leak=%g" $leak]
        set pulses {}
        set index 0
        foreach hit $hits {
            set amount [dict get $hit charge]
            if {!$test && $amount > 0} {
                set offset [expr {[edge [start_edge $index]] - [edge 0]}]
                lappend pulses $index $amount [expr {$offset + [hit_time [dict get $hit phase]]}]
            }
            incr index
        }
        foreach {amount time} [join $stray] {
            lappend pulses $index $amount [expr {[edge 0] + $time}]
            incr index
        }
        foreach {index amount centre} $pulses {
            lappend lines [format "iq%d  in  0  pulse(0 %g %g 0.1n 0.1n %g 1)" \
                $index [expr {$amount * 1e-15 / $width}] [expr {$centre - $width / 2}] \
                [expr {$width - 0.1e-9}]]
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
    # wander off, and is then let go. The cells start from the idle level
    # that an idle acquisition leaves on them, inner plates included, and
    # the reference cell from VREF.
    set state [settled $top $leak]
    set amp [node $top amp]
    lassign [idle $top $leak] baseline reference
    set preset [dict create]
    dict for {cell plate} [plates $top $state] {
        set level [expr {$cell eq "hr" ? $reference : $baseline}]
        dict set preset [node $top bank].$cell $level
        dict set preset $plate $level
    }
    dict for {node level} $state {
        if {[dict exists $preset $node]} {
            set level [dict get $preset $node]
        }
        lappend lines [format ".ic v(%s)=%.9g" $node $level]
    }

    lappend lines ".control"
    lappend lines "save outp outn vvdd#branch vdvdd#branch $amp [join $save]"
    # A 5 ns step limit, because with the 10 ns default 2 of 20 mismatch
    # samples of the pedestal bench stalled at a level shifter's edge.
    lappend lines [format "tran 10n %g 0 5n" [stop_time $count]]
    lappend lines "let out = v(outp) - v(outn)"
    for {set index 0} {$index < $count} {incr index} {
        set prefix [expr {$index ? "a${index}" : ""}]
        set shift [expr {[edge [start_edge $index]] - [edge 0]}]
        foreach k {0 1 2 3} {
            set read [expr {$shift + [read_time $k]}]
            lappend lines [format "meas tran %ssample%d find out at=%g" $prefix $k $read]
            lappend lines [format "meas tran %searly%d find out at=%g" $prefix $k [expr {$read - $droop_span}]]
            lappend lines [format "meas tran %samp%d find v(%s) at=%g" $prefix $k $amp \
                [expr {$shift + [sample_time $k]}]]
        }
    }
    lappend lines [format "meas tran common find v(outn) at=%g" [read_time 0]]
    lappend lines [format "meas tran ivdd avg vvdd#branch from=%g to=%g" [edge 0] [stop_time]]
    lappend lines [format "meas tran idvdd avg vdvdd#branch from=%g to=%g" [edge 0] [stop_time]]
    lappend lines ".endc"
    return [join $lines \n]
}

# Instance lines of channel_readout, the readout path alone, with its
# drive at amp_out.
proc lull::channel::stand_in {top levels} {
    switch -- $top {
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
proc lull::channel::ripple_wave {level delay {count 1}} {
    if {$level == 0} {
        return "dc 0"
    }
    set half [expr {$level / 2.0}]
    set points [list 0 0 [format %.6g $delay] 0]
    set sign 1
    for {set edge $delay} {$edge < [stop_time $count]} {set edge [expr {$edge + 25e-9}]} {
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
proc lull::channel::controls {path test phase {count 1}} {
    variable period
    variable tick
    variable release
    variable lead
    variable first
    set stop [expr {round([stop_time $count] * 1e12)}]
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
    for {set index 0} {$index < $count} {incr index} {
        set taken [expr {$e0 + [start_edge $index] * $slow}]
        lappend events [list [expr {$taken - 225000 + 500}] start 1] [list [expr {$taken + 175000 + 500}] start 0]
    }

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

# One run: returns a dict with the four samples (V), the same droop_span
# before their read (V), the amplifier output at the four sample instants
# (V), OUTN at the first read (V) and the power (W) of its first
# acquisition, and under "later" a dict of samples, early and amplifier for
# each further acquisition given by the option then.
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
    set later {}
    set count [expr {[llength [dict get [dict merge {then {}} $args] then]] + 1}]
    for {set index 1} {$index < $count} {incr index} {
        set values {}
        foreach key {sample early amp} label {samples early amplifier} {
            dict set values $label [lull::sim::pick $found [lmap k {0 1 2 3} {string cat a$index $key $k}]]
        }
        lappend later $values
    }
    return [dict create samples $samples early $early amplifier $amplifier \
        common $common power $power later $later]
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
proc lull::channel::settled {top {leak 1e-9}} {
    variable state
    variable settle
    variable ramp
    variable step
    variable vtph
    set name [format "settled_%s_%gna" $top [expr {$leak * 1e9}]]
    if {[info exists state($name)]} {
        return $state($name)
    }
    set dir [lull::sim::folder]
    set handle [open [file join $dir controls_idle.txt] w]
    puts $handle "0.000n 0s 0s 0s 0s 0s 0s 0s 0s 0s"
    puts $handle [format "%.3fn 0s 0s 1s 0s 0s 0s 0s 0s 0s" [expr {3e9 * $ramp}]]
    close $handle

    # The supply feeds the macro through the 1 Ohm of the acquisitions, so
    # that VDD starts from its loaded level there. Without it VDD stepped
    # down 0.8 mV as each acquisition began, and the CSA output took a step
    # of 0.4 mV that decayed over the first samples.
    set lines {}
    lappend lines "vvdd     vdd_src  0  pwl(0 0 $ramp \{vdd\})"
    lappend lines "rvdd     vdd_src  vdd  1"
    lappend lines "vdvdd    dvdd  0  pwl(0 0 $ramp \{dvdd\})"
    lappend lines [format "iibias   0  ibias  pwl(0 0 %g 0 %g 10u)" $ramp [expr {2 * $ramp}]]
    lappend lines "ribias   ibias  0  100meg"
    lappend lines "asource  \[clk2 clk16 rst start test auto ph2 ph1 ph0\]  controls"
    lappend lines {.model controls d_source(input_file="controls_idle.txt")}
    if {$top eq "channel"} {
        lappend lines "vtph     vtph  0  pwl(0 0 $ramp $vtph)"
        lappend lines [format "xsensor  in  0  sensor  leak=%g" $leak]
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
    lappend lines "wrnodev $name.ic"
    lappend lines ".endc"
    lull::sim::run $name [lull::sim::deck "power-up of $top" [join $lines \n]]
    set state($name) [lull::sim::node_levels [file join $dir $name.ic]]
    return $state($name)
}

# Idle amplifier output and VREF of a top level, from its power-up.
proc lull::channel::idle {top {leak 1e-9}} {
    set state [settled $top $leak]
    set levels {}
    foreach node [list [node $top amp] [node $top vref]] {
        if {![dict exists $state $node]} {
            error "the power-up of $top has no level for $node"
        }
        lappend levels [dict get $state $node]
    }
    return $levels
}

# The hold nodes h0 to h3 and hr of the bank, each with the inner plate of
# its cap_cmim, the node behind the plate resistance. A preset of the hold
# node alone leaves the plate at its power-up level, and the capacitor then
# holds that level once the operating point is let go. The plates are found
# in the bench's own netlist, drawn or schematic, through any level of
# subcircuits, and each must be a node of the power-up.
proc lull::channel::plates {top state} {
    variable netlists
    set path [lull::sim::setting netlist]
    if {![info exists netlists($path)]} {
        set netlists($path) [subcircuits $path]
    }
    set circuits $netlists($path)
    set bank [node $top bank]
    set found [dict create]
    foreach cell {h0 h1 h2 h3 hr} {
        set paths [capacitor_plates $circuits sh_bank $cell]
        if {[llength $paths] != 1} {
            error "hold node $cell of sh_bank has [llength $paths] cap_cmim plates, not one"
        }
        set plate $bank.[lindex $paths 0].1
        if {![dict exists $state $plate]} {
            error "the power-up has no level for the inner plate $plate"
        }
        dict set found $cell $plate
    }
    return $found
}

# Ports and instance lines of every subcircuit of a netlist file, in lower
# case, continuation lines joined.
proc lull::channel::subcircuits {path} {
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set circuits [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} continue
                set word
            }]
            dict set circuits $name [dict create ports $ports lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index [lindex $words 0] 0] eq "x"} {
            dict with circuits $name {
                lappend lines $words
            }
        }
    }
    return $circuits
}

# Instance paths of the cap_cmim devices whose first plate is the given net
# of a subcircuit.
proc lull::channel::capacitor_plates {circuits circuit net} {
    if {![dict exists $circuits $circuit]} {
        error "the netlist has no subcircuit $circuit"
    }
    set paths {}
    foreach words [dict get $circuits $circuit lines] {
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set instance [lindex $words 0]
        if {$model eq "cap_cmim"} {
            if {[lindex $nodes 0] eq $net} {
                lappend paths $instance
            }
        } elseif {[dict exists $circuits $model]} {
            foreach node $nodes port [dict get $circuits $model ports] {
                if {$node eq $net} {
                    foreach path [capacitor_plates $circuits $model $port] {
                        lappend paths $instance.$path
                    }
                }
            }
        }
    }
    return $paths
}

# ---------------------------------------------------------------------------
# Shaper time constant
# ---------------------------------------------------------------------------

# Peaking time of the CSA and shaper for a 4 fC hit, on the channel's own
# front end with the amplifier as its load. The signal is the shaper output
# less VREF, which is what the amplifier amplifies. The derivative of the
# linearised signal crosses zero at the peak, which is found to well under
# 1 ns on the flat top. Options: leak, the sensor leakage (A), and waves,
# 1 to run on over 8.5 us and write the shaper and amplifier outputs as
# files NAME.shaper and NAME.output for the residue of the pulse shape.
# The step is held to 2 ns either way, so the peak does not move with the
# length of the run. A 20 ns limit put the peak 7 ns late at fast_hot.
proc lull::channel::tau {name args} {
    set options [dict merge {leak 1e-9 waves 0} $args]
    set leak [dict get $options leak]
    set waves [dict get $options waves]
    set hit 1e-6
    set span [expr {$waves ? 8.5e-6 : 2.1e-6}]
    set dir [lull::sim::folder]
    set lines {}
    lappend lines "vvdd    vdd  0  dc \{vdd\}"
    lappend lines "iibias  0  ibias  dc 10u"
    lappend lines "ribias  ibias  0  100meg"
    lappend lines [format "xsensor in  0  sensor  leak=%g" $leak]
    lappend lines [format "iq      in  0  pulse(0 2u %g 0.1n 0.1n 1.9n 1)" [expr {$hit - 1e-9}]]
    lappend lines "xbias   ibias  vref  0  ib_csa  ib_amp  ib_buf  vdd  0  bias"
    lappend lines "xfront  in  csa_out  sh_out  vref  0  vdd  vdd  vref  vref  ib_csa  vdd  0  front"
    lappend lines "xamp    sh_out  amp_out  vref  ib_amp  vdd  0  amp"
    lappend lines "camp    amp_out  0  1p"
    lappend lines "* the buffer's share of the bias"
    lappend lines "rbuf    ib_buf  vdd  230k"
    lappend lines ".control"
    lappend lines "save sh_out amp_out vref"
    lappend lines [format "tran 0.5n %g 0 2n" [expr {$hit + $span}]]
    lappend lines "linearize sh_out amp_out vref"
    lappend lines "let signal = v(sh_out) - v(vref)"
    lappend lines "let output = v(amp_out) - v(vref)"
    lappend lines [format "meas tran base find signal at=%g" [expr {$hit - 10e-9}]]
    lappend lines [format "meas tran top max signal from=%g to=%g" $hit [expr {$hit + 2e-6}]]
    lappend lines "let slope = deriv(signal)"
    lappend lines [format "meas tran peak when slope=0 fall=1 from=%g" [expr {$hit + 50e-9}]]
    if {$waves} {
        lappend lines "wrdata $name.shaper signal"
        lappend lines "wrdata $name.output output"
    }
    lappend lines ".endc"
    set text [lull::sim::deck "shaper peaking time $name" [join $lines \n]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    lassign [lull::sim::pick $found {base top peak}] base top peak
    set result [dict create tau [expr {$peak - $hit}] gain [expr {($top - $base) / 4.0}] \
        hit $hit base $base]
    if {$waves} {
        dict set result shaper [file join $dir $name.shaper]
        dict set result output [file join $dir $name.output]
    }
    return $result
}

# The pulse that the reconstruction takes: the tau run with its waves, and
# the two-pole pulse fitted to the amplifier output over 8 us, because the
# next acquisition reads the tail that far out. Returns the tau run's dict
# with taus (slow and fast constant), latency (the fitted pulse's start
# after the hit) and fit (the whole fit).
proc lull::channel::pulse {name args} {
    set run [tau $name {*}$args waves 1]
    set wave [lull::shape::read_wave [dict get $run output]]
    set fit [lull::shape::fit $wave [dict get $run hit] 8e-6]
    dict set run taus [list [dict get $fit slow] [dict get $fit fast]]
    dict set run latency [dict get $fit latency]
    dict set run fit $fit
    return $run
}

# ---------------------------------------------------------------------------
# Noise spectra
# ---------------------------------------------------------------------------

# .noise of the signal path to the amplifier output, written to a spectrum
# file and, device by device, to a binary raw file, and the integrated
# output noise of the buffer pair with its inputs held (V rms). The sensor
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
    return [dict create spectrum $file devices $devices buffer_total $total]
}

package provide lull::channel 1.0
