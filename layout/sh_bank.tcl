# ---------------------------------------------------------------------------
# sh_bank.tcl   Magic layout of the sample-and-hold bank
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------------

# Seven columns under seven capacitors, left to right: dummy, cell 0,
# cell 1, reference, cell 2, cell 3, dummy. Neighbouring columns are
# mirrored about their centres. The pitch leaves room for a grounded
# TopMetal1 shield between neighbouring top plates.
set pitch     31.0
set columns   7
set width     [expr {$columns * $pitch}]

# Track heights of the horizontal Metal4 nets, from the NMOS row up. Each
# bus runs between two AC grounds of its own length. The grounded shield
# between the buses keeps the reference cell off the sample just read,
# which the 11.9 fF between bare neighbouring buses turned into a pedestal
# slope over the four slots.
set spacing    1.0
set track      {}
foreach net {amp vref bus shield refbus vss hold} {
    dict set track $net [expr {9.0 + [dict size $track] * $spacing}]
}
set band       [dict get $track hold]

# rails, gate jogs, transistor rows and capacitor row
set rail_vss   2.0
set jog_low    3.75
set row_n      6.0
set row_p      [expr {$band + 3.5}]
set jog_high   [list [expr {$row_p + 3.5}] [expr {$row_p + 4.5}]]
set rail_vdd   [expr {$row_p + 6.25}]
set well       [list [expr {$band + 0.5}] [expr {$row_p + 7.5}]]
set island     [list [expr {$row_p + 7.5}] [expr {$row_p + 10.7}]]
set cap_y      [expr {$row_p + 25.5}]
set cap_side   25.8
set plate      13.5
set base       [expr {$cap_y - $plate}]

# ---------------------------------------------------------------------------
# Column contents
# ---------------------------------------------------------------------------

# Pair: name, offset from the column centre, NMOS and PMOS width, the nets
# of the two diffusions (left, right, as unmirrored), NMOS gate, PMOS gate,
# and the jog level of the PMOS gate. Every pair is one NMOS under one PMOS
# with their diffusions strapped together.
proc cell_pairs {source hold track track_b read read_b bus spare} {
    set pairs [list \
        [list switch  1.5 2 4 $source $hold $track   $track_b 1] \
        [list dummy   4.5 1 2 $hold   $hold $track_b $track   0] \
        [list mux    -4.5 2 4 $hold   $bus  $read    $read_b  0]]
    if {$spare} {
        lappend pairs [list spare -7.5 2 4 vss refbus vss vdd 0]
    }
    return $pairs
}

# Clock line: net and offset from the column centre.
proc cell_lines {track track_b read read_b} {
    return [list $read -3.0 $read_b -1.5 $track 3.0 $track_b 6.0]
}

# column: mirror, hold net, pairs, clock lines
set layout {}
lappend layout [list -1 "" \
    [list [list reset_bus -3.0 2 4 bus vref rst rst_b 1] \
          [list reset_ref  1.5 2 4 refbus vref rst rst_b 0]] \
    [list rst -1.5 rst_b 3.0]]
# The reference bus takes the junctions of its three spare gates in the
# columns of cells 0, 1 and 2.
foreach {cell source hold spare} {0 amp h0 1  1 amp h1 1  r vref hr 0  2 amp h2 1  3 amp h3 0} {
    set bus [expr {$cell eq "r" ? "refbus" : "bus"}]
    set mirror [expr {[llength $layout] % 2 ? 1 : -1}]
    lappend layout [list $mirror $hold \
        [cell_pairs $source $hold trk$cell trk${cell}_b rd$cell rd${cell}_b $bus $spare] \
        [cell_lines trk$cell trk${cell}_b rd$cell rd${cell}_b]]
}
lappend layout [list -1 "" {} {}]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A square of half side size, painted in each layer given.
proc square {layers x y size} {
    foreach layer $layers {
        rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# Stack of vias from the lower to the upper metal at one point.
proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        square metal$level $x $y 0.4
        square via$level $x $y 0.15
    }
    square metal$upper $x $y 0.4
}

proc label_on {layer name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generated device cell, one a size. Each transistor has its gate contact
# on the side away from the other row.
proc device {type w} {
    global devices
    if {![info exists devices($type,$w)]} {
        switch $type {
            nmos    {set devices($type,$w) [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l 0.45 topc 0]}
            pmos    {set devices($type,$w) [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 0.45 botc 0]}
            cap     {set devices($type,$w) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]}
        }
    }
    return $devices($type,$w)
}

# Places a device with its channel centred at x, y. The generator centres a
# cell on its bounding box, which lies off the channel when one gate contact
# is left out, so the instance is moved by the edge without a contact: the
# poly end of an NMOS, the n-well of a PMOS.
proc place {type w x y} {
    box values $x $y $x $y
    getcell [device $type $w] child 0 0 parent $x $y
    lassign [box values] x1 y1 x2 y2
    if {$type eq "nmos"} {
        set shift [expr {$y + $w / 2.0 + 0.18 - $y2}]
    } else {
        set shift [expr {$y - $w / 2.0 - 0.62 - $y1}]
    }
    move n $shift
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

cellname create sh_bank
load sh_bank
box values 0 0 0 0

set tracks [dict create]
proc junction {net x} {
    global tracks
    dict lappend tracks $net $x
}

for {set index 0} {$index < $columns} {incr index} {
    lassign [lindex $layout $index] mirror hold pairs lines
    set centre [expr {($index + 0.5) * $pitch}]
    set line_x [dict create]
    foreach {net offset} $lines {
        dict set line_x $net [expr {$centre + $mirror * $offset}]
    }

    # pairs and straps
    foreach pair $pairs {
        lassign $pair name offset width_n width_p left right gate_n gate_p level
        set x [expr {$centre + $mirror * $offset}]
        place nmos $width_n $x $row_n
        place pmos $width_p $x $row_p
        foreach net [list $left $right] side {-1 1} {
            set strap [expr {$x + $mirror * $side * 0.415}]
            set low [expr {$row_n + $width_n / 2.0 - 0.13}]
            set high [expr {$row_p - $width_p / 2.0 + 0.13}]
            rect metal2 [expr {$strap - 0.1}] $low [expr {$strap + 0.1}] $high
            set key [expr {$net eq $hold ? "hold" : $net}]
            set y [dict get $track $key]
            rect metal3 [expr {$strap - 0.1}] [expr {$y - 0.4}] [expr {$strap + 0.1}] [expr {$y + 0.4}]
            square {via2 via3} $strap $y 0.1
            junction $net $strap
        }

        # NMOS gate down
        set pad [expr {$row_n - $width_n / 2.0 - 0.075}]
        if {$gate_n eq "vss"} {
            rect metal2 [expr {$x - 0.115}] [expr {$rail_vss - 0.3}] [expr {$x + 0.115}] $pad
            rect via1 [expr {$x - 0.1}] [expr {$rail_vss - 0.15}] [expr {$x + 0.1}] [expr {$rail_vss + 0.15}]
        } else {
            set to [dict get $line_x $gate_n]
            rect metal2 [expr {$x - 0.115}] [expr {$jog_low - 0.15}] [expr {$x + 0.115}] $pad
            rect metal2 $x [expr {$jog_low - 0.15}] $to [expr {$jog_low + 0.15}]
            square {metal2 via2} $to $jog_low 0.15
        }

        # PMOS gate up
        set pad [expr {$row_p + $width_p / 2.0 + 0.075}]
        if {$gate_p eq "vdd"} {
            rect metal2 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] [expr {$rail_vdd + 0.3}]
            rect via1 [expr {$x - 0.1}] [expr {$rail_vdd - 0.15}] [expr {$x + 0.1}] [expr {$rail_vdd + 0.15}]
        } else {
            set to [dict get $line_x $gate_p]
            set y [lindex $jog_high $level]
            rect metal2 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] [expr {$y + 0.15}]
            rect metal2 $x [expr {$y - 0.15}] $to [expr {$y + 0.15}]
            square {metal2 via2} $to $y 0.15
        }
    }

    # Clock lines from the lower edge. Every line runs to the top jog and
    # crosses the hold track, so both phases of a switch couple alike to
    # its hold node.
    foreach {net offset} $lines {
        set x [dict get $line_x $net]
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {[lindex $jog_high 1] + 0.35}]
        label_on metal3 $net [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }

    # drop from the spare gates' track and the bus shield to the ground rail
    foreach pair $pairs {
        if {[lindex $pair 0] eq "spare"} {
            set x [expr {$centre - $mirror * 9.0}]
            set y [dict get $track vss]
            rect metal3 [expr {$x - 0.15}] [expr {$rail_vss - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
            square via3 $x $y 0.15
            square via3 $x [dict get $track shield] 0.15
            stack $x $rail_vss 1 3
            junction vss $x
        }
    }

    # hold capacitor, or a dummy with both plates on ground
    box values $centre $cap_y $centre $cap_y
    getcell [device cap $cap_side] child 0 0 parent $centre $cap_y
    rect metal6 [expr {$centre - 0.9}] [expr {[lindex $island 0] + 1.2}] [expr {$centre + 0.9}] [expr {$base + 1.0}]
    square via5 $centre [expr {[lindex $island 0] + 2.05}] 0.45
    if {$hold eq ""} {
        rect metal5 [expr {$centre - 1.0}] [expr {[lindex $island 0] + 1.0}] [expr {$centre + 1.0}] [expr {$base + 0.5}]
    } else {
        rect metal5 [expr {$centre - 1.0}] [lindex $island 0] [expr {$centre + 1.0}] [lindex $island 1]
        square via4 $centre [expr {[lindex $island 0] + 0.4}] 0.2
        set y [dict get $track hold]
        rect metal4 [expr {$centre - 0.2}] [expr {$y - 0.15}] [expr {$centre + 0.2}] [expr {[lindex $island 0] + 0.8}]
        set xs [concat $centre [dict get $tracks $hold] [dict values $line_x]]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
        label_on metal4 $hold [expr {$centre - 0.2}] [expr {$y - 0.15}] [expr {$centre + 0.2}] [expr {$y + 0.15}]
    }

    # ground drop from the bottom plate
    set x [expr {$centre + $mirror * 9.5}]
    rect metal5 [expr {$x - 0.5}] [expr {$rail_vss - 0.4}] [expr {$x + 0.5}] [expr {$base + 0.5}]
    stack $x $rail_vss 1 5
}

# Grounded shields between neighbouring top plates. Without them a cell
# that starts to track couples 0.12% of its step onto the held sample
# beside it.
for {set index 1} {$index < $columns} {incr index} {
    set x [expr {$index * $pitch}]
    rect metal6 [expr {$x - 0.9}] [expr {$base - 3.4}] [expr {$x + 0.9}] [expr {$base + 2 * $plate}]
    square via5 $x [expr {$base - 2.5}] 0.45
    rect metal5 [expr {$x - 0.5}] [expr {$rail_vss - 0.4}] [expr {$x + 0.5}] [expr {$base - 1.5}]
    rect metal5 [expr {$x - 1.0}] [expr {$base - 3.5}] [expr {$x + 1.0}] [expr {$base - 1.5}]
    stack $x $rail_vss 1 5
}

# ---------------------------------------------------------------------------
# Tracks, rails and ports
# ---------------------------------------------------------------------------

# The buses and VREF enter from the reset end, and the amplifier's track is
# centred on its entry at mid-row.
set reach [tcl::mathfunc::max {*}[dict get $tracks bus] {*}[dict get $tracks refbus]]
set centre [expr {$width / 2.0}]
set spread [expr {max($centre - [tcl::mathfunc::min {*}[dict get $tracks amp]],
                      [tcl::mathfunc::max {*}[dict get $tracks amp]] - $centre)}]
set ends [dict create \
    bus    [list 0.3 $reach] \
    refbus [list 0.3 $reach] \
    vref   [list 0.3 $reach] \
    vss    [list 0.3 $reach] \
    shield [list 0.3 $reach] \
    amp    [list [expr {$centre - $spread}] [expr {$centre + $spread}]]]
dict for {net span} $ends {
    lassign $span x1 x2
    set y [dict get $track $net]
    rect metal4 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
}
foreach net {bus refbus vref} {
    set y [dict get $track $net]
    label_on metal4 $net 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}

# amplifier entry
set y [dict get $track amp]
rect metal3 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] [expr {$y + 0.4}]
square via3 $centre $y 0.15
label_on metal3 amp [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] 0.3

# substrate and well taps
rect metal1 0 [expr {$rail_vss - 0.5}] $width [expr {$rail_vss + 0.5}]
rect hvpsd 0.2 [expr {$rail_vss - 0.5}] [expr {$width - 0.2}] [expr {$rail_vss + 0.5}]
rect hvpsc 0.4 [expr {$rail_vss - 0.3}] [expr {$width - 0.4}] [expr {$rail_vss + 0.3}]
rect nwell 0 [lindex $well 0] $width [lindex $well 1]
rect metal1 0 [expr {$rail_vdd - 0.5}] $width [expr {$rail_vdd + 0.5}]
rect hvnsd 0.8 [expr {$rail_vdd - 0.5}] [expr {$width - 0.8}] [expr {$rail_vdd + 0.5}]
rect hvnsc 1.0 [expr {$rail_vdd - 0.3}] [expr {$width - 1.0}] [expr {$rail_vdd + 0.3}]
label_on metal1 vss 0 [expr {$rail_vss - 0.5}] 1.0 [expr {$rail_vss + 0.5}]
label_on metal1 vdd 0 [expr {$rail_vdd - 0.5}] 1.0 [expr {$rail_vdd + 0.5}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "sh_bank [box width] x [box height]"
gds write build/layout/sh_bank.gds
quit -noprompt
