# Transconductor layout

# The middle column holds, from the top, the vdd rail over the PMOS feed resistors, the PMOS feed
# array, the NMOS pair array, the degeneration resistors and the vss rail. Each array is two rows
# of units with a dummy at each row end: the pair's rows run ABBAABBA over BAABBAAB and the
# feed's ABBAAB over BAABBA, so that both halves share one centre. Both resistor rows run ABBAABBA
# about the same vertical line. Lines run on Metal4 in channels beside the rows, the drains in
# the channel between the two rows of each array, the sources and gates in the outer ones, and
# every unit reaches its line on a Metal3 riser. Metal5 joins the channels, with the drain trunks
# on the left and the gate trunks on the right. The output capacitors stand on the left edge,
# which faces the core's RF pins, and the input capacitors on the right, each pair mirrored about
# the block's centre line.
#
# Every line of pair current is 3.4 um wide on Metal4 or Metal5, for 6.8 mA at the kit's 2 mA/um,
# twice the 3.3 mA of one side. The rails are 8 um of Metal3, 16 mA against the block's 7 mA.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder gm]

# make the devices
# Units carry their gate bar on the outer side only, and Metal2 on each column only over the
# half that its strap covers, which keeps the drain away from the gate and the source. The
# generator's viasrc sets the even columns, which carry the source here, and viadrn the odd ones.
set pair_upper_unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 8 conn_gates 1 \
    topc 1 botc 0 viasrc +45 viadrn -45]
set pair_lower_unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 8 conn_gates 1 \
    topc 0 botc 1 viasrc -45 viadrn +45]
set pair_dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 2 conn_gates 1]
set replica_nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 1 conn_gates 1]
set feed_upper_unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.25 nf 18 conn_gates 1 \
    topc 1 botc 0 viasrc +45 viadrn -45]
set feed_lower_unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.25 nf 18 conn_gates 1 \
    topc 0 botc 1 viasrc -45 viadrn +45]
set feed_upper_dummy [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.25 nf 2 conn_gates 1 topc 0 botc 1]
set feed_lower_dummy [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.25 nf 2 conn_gates 1 topc 1 botc 0]
set reference_pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.25 nf 2 conn_gates 1]
set degeneration_unit [magic::gencell_makecell sg13g2::rppd w 8 l 3.28 bar 0]
set feed_resistor_unit [magic::gencell_makecell sg13g2::rppd w 6.75 l 5.44 bar 0]
set level_resistor [magic::gencell_makecell sg13g2::rppd w 1 l 5.06 bar 0]
set reference_resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 5.44 bar 0]
set replica_resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 3.28 bar 0]
set gate_resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 18.7 bar 0]
# The generator stops at 30 um; the kit allows 5625 um2 of MIM per device.
set input_cap [magic::gencell_makecell sg13g2::cap_cmim w 58 l 58 wmax 75 lmax 75]
set output_cap [magic::gencell_makecell sg13g2::cap_cmim w 73 l 73 wmax 75 lmax 75]

# start from an empty cell, never from an earlier run's file
file delete -force gm.mag
load gm -silent
units microns
snap internal

# place a generated cell centred on x, y
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# paint a via stack from metal low up to metal high over one rectangle
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Channel lines are collected first and drawn at the end, each as wide as its connections.
set lines [dict create]
proc line_reach {key x1 x2} {
    global lines
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    if {[dict exists $lines $key]} {
        lassign [dict get $lines $key] old_left old_right
        set left [expr {min($left, $old_left)}]
        set right [expr {max($right, $old_right)}]
    }
    dict set lines $key [list $left $right]
}

# Channels are lists of net and width, counted outward from a row edge, with 0.6 um gaps; a net
# named space only widens the gap. Each maps a net to its line's span in y.
proc channel {edge direction entries} {
    set spans [dict create]
    set y $edge
    foreach {net width} $entries {
        if {$net eq "space"} {
            set y [expr {$y + $direction * $width}]
            continue
        }
        set near [expr {$y + $direction * 0.6}]
        set far [expr {$near + $direction * $width}]
        dict set spans $net [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
        set y $far
    }
    return $spans
}

# run a Metal3 riser from y_from into its line and drop a via onto it
proc riser {channel_name net x half y_from} {
    global channels
    lassign [dict get $channels $channel_name $net] low high
    if {$y_from > $high} {
        set y_end $low
    } else {
        set y_end $high
    }
    rect metal3 [expr {$x - $half}] $y_from [expr {$x + $half}] $y_end
    rect via3 [expr {$x - $half + 0.05}] [expr {$low + 0.1}] [expr {$x + $half - 0.05}] [expr {$high - 0.1}]
    line_reach "$channel_name/$net" [expr {$x - $half}] [expr {$x + $half}]
}

# join two channel lines with a Metal5 strap
proc strap {net x half channel_a channel_b} {
    global channels
    set bottom 1e9
    set top -1e9
    foreach name [list $channel_a $channel_b] {
        lassign [dict get $channels $name $net] low high
        rect via4 [expr {$x - $half + 0.1}] [expr {$low + 0.1}] [expr {$x + $half - 0.1}] [expr {$high - 0.1}]
        line_reach "$name/$net" [expr {$x - $half}] [expr {$x + $half}]
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $high)}]
    }
    rect metal5 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# pair and feed sides
# Pair side p is XMNP, gated from rf_p; feed side p is XMPP, which feeds drain_p.
set pair_nets {
    p {gate gate_p drain drain_n source source_p}
    n {gate gate_n drain drain_p source source_n}
}
set feed_nets {
    p {drain drain_p source feed_p}
    n {drain drain_n source feed_n}
}
set upper_pattern {p n n p p n n p}
set lower_pattern {n p p n n p p n}
set upper_feed_pattern {p n n p p n}
set lower_feed_pattern {n p p n n p}

# pair geometry from the generator, about the diffusion's centre
# Columns sit every 0.51 um; even columns carry the source, odd ones the drain. A unit with its
# gate bar on one side only has its diffusion 0.095 um off the cell's centre, toward the open side.
set pair_pitch 4.98
set pair_half 2.19
set pair_columns 9
set pair_column_first -2.04
set pair_column_top 1.865
set pair_bar_low 2.075
set pair_bar_high 2.365
set pair_row_half 2.37
set pair_dummy_half 0.66
set pair_dummy_x [expr {4 * $pair_pitch - $pair_pitch / 2 + $pair_half + 0.6 + $pair_dummy_half}]
set pair_tap_x [expr {$pair_dummy_x + $pair_dummy_half + 1.26}]
set bar_offset 0.095

# feed geometry from the generator, about the diffusion's centre
# Columns sit every 0.63 um; even columns carry the source, odd ones the drain.
set feed_pitch 12.24
set feed_half 5.82
set feed_columns 19
set feed_column_first -5.67
set feed_column_top 1.365
set feed_bar_low 1.575
set feed_bar_high 1.865
set feed_row_half 1.87
set feed_dummy_half 0.78
set feed_dummy_x [expr {3 * $feed_pitch - $feed_pitch / 2 + $feed_half + 0.6 + $feed_dummy_half}]
set feed_tap_x [expr {$feed_dummy_x + $feed_dummy_half + 1.22}]

# floorplan in y
# The pair's middle channel is centred on y = 0. Drains run in the middle channels, 2 um apart,
# sources and gates in the outer ones. A channel of two 3.4 um lines is 8.6 um, 10 um with the
# drains' wider gap; the degeneration and feed resistor units are 6.18 and 8.34 um tall.
set channels [dict create]
set pair_middle_half 5.0
set pair_upper_y [expr {$pair_middle_half + $pair_row_half}]
set pair_lower_y [expr {-$pair_upper_y}]
dict set channels pair_middle [channel $pair_middle_half -1 {drain_n 3.4 space 0.8 drain_p 3.4}]
dict set channels pair_upper [channel [expr {$pair_upper_y + $pair_row_half}] 1 \
    {gate_p 0.6 gate_n 0.6 source_p 3.4 source_n 3.4}]
dict set channels pair_lower [channel [expr {$pair_lower_y - $pair_row_half}] -1 \
    {gate_n 0.6 gate_p 0.6 source_n 3.4 source_p 3.4}]
set pair_upper_top [expr {[lindex [dict get $channels pair_upper source_n] 1] + 0.6}]
set pair_lower_bottom [expr {[lindex [dict get $channels pair_lower source_p] 0] - 0.6}]
set degeneration_y [expr {$pair_lower_bottom - 0.3 - 3.09}]

set feed_lower_y [expr {$pair_upper_top + 1.0 + 8.6 + $feed_row_half}]
dict set channels feed_lower [channel [expr {$feed_lower_y - $feed_row_half}] -1 {feed_n 3.4 feed_p 3.4}]
set feed_upper_y [expr {$feed_lower_y + 2 * $feed_row_half + 10.0}]
dict set channels feed_middle [channel [expr {$feed_upper_y - $feed_row_half}] -1 \
    {drain_p 3.4 space 0.8 drain_n 3.4}]
dict set channels feed_upper [channel [expr {$feed_upper_y + $feed_row_half}] 1 {feed_p 3.4 feed_n 3.4}]
set feed_resistor_y [expr {[lindex [dict get $channels feed_upper feed_n] 1] + 0.6 + 4.17}]

# rails cover the outer heads of the resistor rows
set vdd_low [expr {$feed_resistor_y + 2.775}]
set vdd_high [expr {$vdd_low + 8.0}]
set vss_high [expr {$degeneration_y - 1.695 + 0.04}]
set vss_low [expr {$vss_high - 8.45}]
set centre_y [expr {round(50 * ($vdd_high + $vss_low)) / 100.0}]

# x of unit k (1 to count) in a row of that pitch, centred on x = 0
proc unit_x {k count pitch} {
    return [expr {($k - ($count + 1) / 2.0) * $pitch}]
}

# place the pair rows
# Sign is 1 for the upper row, whose outer side is up, and -1 for the lower one.
foreach row {upper lower} y [list $pair_upper_y $pair_lower_y] pattern [list $upper_pattern $lower_pattern] \
    cell [list $pair_upper_unit $pair_lower_unit] {
    set sign [expr {$row eq "upper" ? 1 : -1}]
    set outer_channel pair_$row
    set k 1
    foreach side $pattern {
        set x [unit_x $k 8 $pair_pitch]
        place $cell pair_${row}_$k $x [expr {$y + $sign * $bar_offset}]
        set nets [dict get $pair_nets $side]

        # strap the source on the outer half and the drain on the inner half
        set source_low [expr {$y + $sign * 0.5}]
        set source_high [expr {$y + $sign * 1.75}]
        set drain_low [expr {$y - $sign * 0.5}]
        set drain_high [expr {$y - $sign * 1.75}]
        set strap_left [expr {$x + $pair_column_first - 0.1}]
        set strap_right [expr {$x - $pair_column_first + 0.1}]
        rect metal3 $strap_left $source_low $strap_right $source_high
        rect metal3 $strap_left $drain_low $strap_right $drain_high
        for {set c 0} {$c < $pair_columns} {incr c} {
            set cx [expr {$x + $pair_column_first + $c * 0.51}]
            if {$c % 2} {
                rect via2 [expr {$cx - 0.1}] [expr {$y - $sign * 0.6}] [expr {$cx + 0.1}] [expr {$y - $sign * 1.65}]
            } else {
                rect via2 [expr {$cx - 0.1}] [expr {$y + $sign * 0.6}] [expr {$cx + 0.1}] [expr {$y + $sign * 1.65}]
            }
        }

        # raise the source and the gate to the outer channel, the drain to the middle one
        # The two rows' drain risers stand apart, since they share the middle channel. Each is
        # 0.5 um wide, 1 mA against the unit's 0.41 mA, so that it crosses the other drain line
        # on little area.
        riser $outer_channel [dict get $nets source] $x 0.5 $source_high
        riser pair_middle [dict get $nets drain] [expr {$x - $sign * 1.6}] 0.25 $drain_high
        set gate_x [expr {$x + 1.53}]
        set bar_low [expr {$y + $sign * $pair_bar_low}]
        set bar_high [expr {$y + $sign * $pair_bar_high}]
        rect metal2 [expr {$gate_x - 0.4}] $bar_low [expr {$gate_x + 0.4}] $bar_high
        rect via2 [expr {$gate_x - 0.15}] $bar_low [expr {$gate_x + 0.15}] $bar_high
        riser $outer_channel [dict get $nets gate] $gate_x 0.2 $bar_low
        incr k
    }
}

# join the upper row's source lines to the lower row's over the array
set k 1
foreach side $upper_pattern {
    strap [dict get $pair_nets $side source] [unit_x $k 8 $pair_pitch] 0.6 pair_upper pair_lower
    incr k
}

# The feed resistors' stubs come down into the upper feed channel, so each upper source riser
# moves along its strap until it clears every stub of the other net.
set feed_resistor_pitch 8.79
set feed_stub_half 0.8
proc source_offset {row side x} {
    global upper_pattern feed_resistor_pitch feed_stub_half
    if {$row ne "upper"} {
        return 0.0
    }
    foreach offset {0.0 -2.0 2.0 -4.0 4.0} {
        set clear 1
        set k 1
        foreach other $upper_pattern {
            set stub_x [unit_x $k 8 $feed_resistor_pitch]
            if {$other ne $side && abs($x + $offset - $stub_x) < $feed_stub_half + 0.5 + 0.4} {
                set clear 0
            }
            incr k
        }
        if {$clear} {
            return $offset
        }
    }
    error "no clear place for the source riser at $x"
}

# place the feed rows
foreach row {upper lower} y [list $feed_upper_y $feed_lower_y] pattern [list $upper_feed_pattern $lower_feed_pattern] \
    cell [list $feed_upper_unit $feed_lower_unit] {
    set sign [expr {$row eq "upper" ? 1 : -1}]
    set k 1
    foreach side $pattern {
        set x [unit_x $k 6 $feed_pitch]
        place $cell feed_${row}_$k $x [expr {$y + $sign * $bar_offset}]
        set nets [dict get $feed_nets $side]

        # strap the source on the outer half and the drain on the inner half
        set source_low [expr {$y + $sign * 0.4}]
        set source_high [expr {$y + $sign * 1.15}]
        set drain_low [expr {$y - $sign * 0.4}]
        set drain_high [expr {$y - $sign * 1.15}]
        set strap_left [expr {$x + $feed_column_first - 0.1}]
        set strap_right [expr {$x - $feed_column_first + 0.1}]
        rect metal3 $strap_left $source_low $strap_right $source_high
        rect metal3 $strap_left $drain_low $strap_right $drain_high
        for {set c 0} {$c < $feed_columns} {incr c} {
            set cx [expr {$x + $feed_column_first + $c * 0.63}]
            if {$c % 2} {
                rect via2 [expr {$cx - 0.1}] [expr {$y - $sign * 0.5}] [expr {$cx + 0.1}] [expr {$y - $sign * 1.05}]
            } else {
                rect via2 [expr {$cx - 0.1}] [expr {$y + $sign * 0.5}] [expr {$cx + 0.1}] [expr {$y + $sign * 1.05}]
            }
        }

        # raise the source to the outer channel and the drain to the middle one, the drain on
        # 0.5 um, 1 mA against the unit's 0.48 mA
        riser feed_$row [dict get $nets source] [expr {$x + [source_offset $row $side $x]}] 0.5 $source_high
        riser feed_middle [dict get $nets drain] [expr {$x - $sign * 3.0}] 0.25 $drain_high
        incr k
    }
}

# join the lower feed channel to the upper one over the rows
set k 1
foreach side $upper_feed_pattern {
    strap [dict get $feed_nets $side source] [unit_x $k 6 $feed_pitch] 0.6 feed_lower feed_upper
    incr k
}

# tie the dummies to their tap columns
# A feed dummy has its gate bar on the inner side only, so that the bias line passes outside it;
# sign moves such a cell by the bar offset, as for the units.
foreach {cell half y sign tap_x row_half bar_low bar_high column_top pitch bars name} [list \
    $pair_dummy $pair_dummy_half $pair_upper_y 0 $pair_tap_x $pair_row_half $pair_bar_low $pair_bar_high $pair_column_top 0.51 {-1 1} pair_upper \
    $pair_dummy $pair_dummy_half $pair_lower_y 0 $pair_tap_x $pair_row_half $pair_bar_low $pair_bar_high $pair_column_top 0.51 {-1 1} pair_lower \
    $feed_upper_dummy $feed_dummy_half $feed_upper_y -1 $feed_tap_x $feed_row_half $feed_bar_low $feed_bar_high $feed_column_top 0.63 {-1} feed_upper \
    $feed_lower_dummy $feed_dummy_half $feed_lower_y 1 $feed_tap_x $feed_row_half $feed_bar_low $feed_bar_high $feed_column_top 0.63 {1} feed_lower] {
    set dummy_x [expr {$pitch == 0.51 ? $pair_dummy_x : $feed_dummy_x}]
    foreach side {-1 1} {
        set x [expr {$side * $dummy_x}]
        place $cell dummy_${name}_$side $x [expr {$y + $sign * $bar_offset}]

        # cover the dummy and reach the tap
        rect metal3 [expr {$x - $half}] [expr {$y - $row_half}] [expr {$x + $half}] [expr {$y + $row_half}]
        foreach c {-1 0 1} {
            set cx [expr {$x + $c * $pitch}]
            rect via2 [expr {$cx - 0.1}] [expr {$y - $column_top + 0.15}] [expr {$cx + 0.1}] [expr {$y + $column_top - 0.15}]
        }
        foreach bar $bars {
            set low [expr {$y + $bar * $bar_low}]
            set high [expr {$y + $bar * $bar_high}]
            rect metal2 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
            rect via2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        }
        set tx [expr {$side * $tap_x}]
        rect metal3 $x [expr {$y - 0.4}] [expr {$tx + $side * 0.3}] [expr {$y + 0.4}]
        rect metal2 [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
        stack [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}] 1 3
    }
}

# substrate taps of the pair: a column at each row end and a strip in the middle channel
set pair_tap_low [expr {$pair_lower_y - $pair_row_half}]
set pair_tap_high [expr {$pair_upper_y + $pair_row_half}]
set spine_x -43.0
foreach side {-1 1} {
    set tx [expr {$side * $pair_tap_x}]
    rect ptap [expr {$tx - 0.5}] $pair_tap_low [expr {$tx + 0.5}] $pair_tap_high
    rect ptapc [expr {$tx - 0.3}] [expr {$pair_tap_low + 0.2}] [expr {$tx + 0.3}] [expr {$pair_tap_high - 0.2}]
    rect metal1 [expr {$tx - 0.45}] $pair_tap_low [expr {$tx + 0.45}] $pair_tap_high
}
rect ptap [expr {-$pair_tap_x}] -0.5 $pair_tap_x 0.5
rect ptapc [expr {-$pair_tap_x + 0.2}] -0.3 [expr {$pair_tap_x - 0.2}] 0.3
rect metal1 [expr {$spine_x - 1.0}] -0.4 $pair_tap_x 0.4

# well taps of the feed: a column at each row end, up to the vdd rail, and a strip in the middle
# channel between the drain lines
set feed_tap_low [expr {$feed_lower_y - $feed_row_half - 0.5}]
set feed_tap_high [expr {$vdd_low + 2.0}]
set feed_strip_y [expr {([lindex [dict get $channels feed_middle drain_p] 0] + [lindex [dict get $channels feed_middle drain_n] 1]) / 2.0}]
foreach side {-1 1} {
    set tx [expr {$side * $feed_tap_x}]
    rect ntap [expr {$tx - 0.5}] $feed_tap_low [expr {$tx + 0.5}] $feed_tap_high
    rect ntapc [expr {$tx - 0.3}] [expr {$feed_tap_low + 0.2}] [expr {$tx + 0.3}] [expr {$feed_tap_high - 0.2}]
    rect metal1 [expr {$tx - 0.45}] $feed_tap_low [expr {$tx + 0.45}] $feed_tap_high
    rect metal2 [expr {$tx - 0.45}] [expr {$vdd_low + 0.5}] [expr {$tx + 0.45}] [expr {$vdd_low + 1.5}]
    stack [expr {$tx - 0.35}] [expr {$vdd_low + 0.6}] [expr {$tx + 0.35}] [expr {$vdd_low + 1.4}] 1 3
    rect nwell [expr {$tx - 1.4}] [expr {$feed_tap_low - 1.0}] [expr {$tx + 1.4}] [expr {$feed_tap_high + 0.5}]
}
rect ntap [expr {-$feed_tap_x}] [expr {$feed_strip_y - 0.5}] $feed_tap_x [expr {$feed_strip_y + 0.5}]
rect ntapc [expr {-$feed_tap_x + 0.2}] [expr {$feed_strip_y - 0.3}] [expr {$feed_tap_x - 0.2}] [expr {$feed_strip_y + 0.3}]
rect metal1 [expr {-$feed_tap_x}] [expr {$feed_strip_y - 0.4}] $feed_tap_x [expr {$feed_strip_y + 0.4}]
set well_right 48.8
rect nwell [expr {-$feed_tap_x - 1.4}] [expr {$feed_tap_low - 1.0}] $well_right \
    [expr {[lindex [dict get $channels feed_upper feed_p] 0] - 0.2}]

# place the degeneration row and join its heads to the lower channel and the vss rail
# Each stub is 2 um wide, clear of the lower row's source risers of the other net.
set degeneration_pitch 10.04
set k 1
foreach side $upper_pattern {
    set x [unit_x $k 8 $degeneration_pitch]
    set y $degeneration_y
    place $degeneration_unit degeneration_$k $x $y
    set net [dict get $pair_nets $side source]
    rect via2 [expr {$x - 3.8}] [expr {$y + 1.74}] [expr {$x + 3.8}] [expr {$y + 2.02}]
    rect metal3 [expr {$x - 3.9}] [expr {$y + 1.695}] [expr {$x + 3.9}] [expr {$y + 2.065}]
    riser pair_lower $net $x 1.0 [expr {$y + 1.695}]
    rect via2 [expr {$x - 3.8}] [expr {$y - 2.02}] [expr {$x + 3.8}] [expr {$y - 1.74}]
    incr k
}
set degeneration_half [expr {4 * $degeneration_pitch + 0.2}]
rect metal3 [expr {$spine_x - 2.0}] $vss_low [expr {$degeneration_half + 1.0}] $vss_high

# place the feed resistor row and join its heads to the upper feed channel and the vdd rail
set k 1
foreach side $upper_pattern {
    set x [unit_x $k 8 $feed_resistor_pitch]
    set y $feed_resistor_y
    place $feed_resistor_unit feed_resistor_$k $x $y
    set net [dict get $feed_nets $side source]
    rect via2 [expr {$x - 3.2}] [expr {$y - 3.1}] [expr {$x + 3.2}] [expr {$y - 2.82}]
    rect metal3 [expr {$x - 3.3}] [expr {$y - 3.145}] [expr {$x + 3.3}] [expr {$y - 2.775}]
    riser feed_upper $net $x $feed_stub_half [expr {$y - 2.775}]
    rect via2 [expr {$x - 3.2}] [expr {$y + 2.82}] [expr {$x + 3.2}] [expr {$y + 3.1}]
    incr k
}

# vss spine on the left, from the rail up to the tap strip
rect metal3 [expr {$spine_x - 1.0}] $vss_low [expr {$spine_x + 1.0}] 0.5
stack [expr {$spine_x - 0.8}] -0.3 [expr {$spine_x + 0.8}] 0.3 1 3

# level resistors beside the feed resistors, under the vdd rail
set level_y [expr {$feed_resistor_y + 0.19}]
set drain_p_x -52.0
set drain_n_x -57.5
set trunk_half 1.7
set trunk_top [dict create]
foreach {name x trunk_x stub_y net} [list XRLP -44.5 $drain_p_x [expr {$level_y - 3.9}] drain_p \
    XRLN -48.0 $drain_n_x [expr {$level_y - 5.3}] drain_n] {
    place $level_resistor $name $x $level_y
    rect via2 [expr {$x - 0.38}] [expr {$level_y + 2.63}] [expr {$x + 0.38}] [expr {$level_y + 2.91}]
    rect via2 [expr {$x - 0.38}] [expr {$level_y - 2.91}] [expr {$x + 0.38}] [expr {$level_y - 2.63}]
    rect metal3 [expr {$x - 0.43}] [expr {$stub_y - 0.4}] [expr {$x + 0.43}] [expr {$level_y - 2.585}]
    rect via3 [expr {$x - 0.33}] [expr {$stub_y - 0.3}] [expr {$x + 0.33}] [expr {$stub_y + 0.3}]
    rect metal4 [expr {$trunk_x - $trunk_half}] [expr {$stub_y - 0.4}] [expr {$x + 0.43}] [expr {$stub_y + 0.4}]
    rect via4 [expr {$trunk_x - $trunk_half + 0.1}] [expr {$stub_y - 0.3}] [expr {$trunk_x + $trunk_half - 0.1}] [expr {$stub_y + 0.3}]
    dict set trunk_top $net [expr {$stub_y + 0.4}]
}

# vdd rail
set rail_left -50.0
set rail_right 48.5
rect metal3 $rail_left $vdd_low $rail_right $vdd_high

# drain trunks on the left, each with a TopMetal1 strap to its output capacitor's upper plate
# The drain_p strap passes above the drain_n trunk's end, so that it does not cross it.
set output_cap_half 37.1
set output_cap_x [expr {-61.5 - $output_cap_half}]
set plate_edge [expr {$output_cap_x + $output_cap_half - 0.8}]
set drain_n_strap [expr {$centre_y - 9.5}]
set drain_p_strap [expr {[dict get $trunk_top drain_n] + 2.6}]
dict set trunk_top drain_p [expr {$drain_p_strap + 1.5}]
foreach {net trunk_x strap_y} [list drain_p $drain_p_x $drain_p_strap drain_n $drain_n_x $drain_n_strap] {
    set bottom [dict get $trunk_top $net]
    foreach name {pair_middle feed_middle} {
        lassign [dict get $channels $name $net] low high
        rect via4 [expr {$trunk_x - $trunk_half + 0.1}] [expr {$low + 0.1}] [expr {$trunk_x + $trunk_half - 0.1}] [expr {$high - 0.1}]
        line_reach $name/$net [expr {$trunk_x - $trunk_half}] [expr {$trunk_x + $trunk_half}]
        set bottom [expr {min($bottom, $low)}]
    }
    rect metal5 [expr {$trunk_x - $trunk_half}] $bottom [expr {$trunk_x + $trunk_half}] [dict get $trunk_top $net]
    rect via5 [expr {$trunk_x - 1.2}] [expr {$strap_y - 1.0}] [expr {$trunk_x + 1.2}] [expr {$strap_y + 1.0}]
    rect metal6 [expr {$plate_edge - 1.0}] [expr {$strap_y - 1.5}] [expr {$trunk_x + $trunk_half}] [expr {$strap_y + 1.5}]
}

# widen a narrow resistor's head to the least Metal2 area
proc head_pad {x low high} {
    rect metal2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# replica branch on the right
# XMPR and XMPB stand in the feed's well beside its upper row, their source resistors under
# the vdd rail; XMNB stands beside the pair's upper row and XRNB under it.
set reference_x 43.0
set replica_x 46.5
set y $feed_upper_y
place $reference_pmos XMPR $reference_x $y
place $reference_pmos XMPB $replica_x $y
place $reference_resistor XRPR $reference_x $feed_resistor_y
place $reference_resistor XRPB $replica_x $feed_resistor_y
foreach x [list $reference_x $replica_x] {
    # raise the centre column, the source, to the resistor's lower head
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.35}] [expr {$x + 0.1}] [expr {$y + 1.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y + 0.35}] [expr {$x + 0.2}] [expr {$feed_resistor_y - 2.775}]
    rect via2 [expr {$x - 0.15}] [expr {$feed_resistor_y - 3.1}] [expr {$x + 0.15}] [expr {$feed_resistor_y - 2.82}]
    rect via2 [expr {$x - 0.15}] [expr {$feed_resistor_y + 2.82}] [expr {$x + 0.15}] [expr {$feed_resistor_y + 3.1}]
    head_pad $x [expr {$feed_resistor_y - 3.145}] [expr {$feed_resistor_y - 2.775}]
    head_pad $x [expr {$feed_resistor_y + 2.775}] [expr {$feed_resistor_y + 3.145}]
}

# tie XMPR's outer columns, its drain, to its upper gate bar
# Each tie fills out to the bar's contact pad, so that no notch is left beside it.
foreach c {-1 1} {
    set cx [expr {$reference_x + $c * 0.63}]
    rect metal2 [expr {$cx - 0.1}] [expr {$y + 1.3}] [expr {$cx + 0.1}] [expr {$y + 1.82}]
    rect metal2 $cx [expr {$y + 1.575}] [expr {$reference_x + $c * 0.215}] [expr {$y + 1.82}]
}

# bias runs along the outer gate bars of both feed rows, into XMPR's and XMPB's upper bars, and
# up a riser at the right end to its pin above the vdd rail
set bias_x 41.5
set row_left [expr {[unit_x 1 6 $feed_pitch] + $feed_column_first}]
rect metal2 $row_left [expr {$feed_upper_y + 1.62}] [expr {$replica_x + 0.63}] [expr {$feed_upper_y + 1.82}]
rect metal2 $row_left [expr {$feed_lower_y - 1.82}] [expr {$bias_x + 0.2}] [expr {$feed_lower_y - 1.62}]
set riser_top [expr {$feed_upper_y + 3.0}]
foreach bar_y [list [expr {$feed_upper_y + 1.72}] [expr {$feed_lower_y - 1.72}]] {
    rect metal2 [expr {$bias_x - 0.2}] [expr {$bar_y - 0.2}] [expr {$bias_x + 0.2}] [expr {$bar_y + 0.2}]
    rect via2 [expr {$bias_x - 0.15}] [expr {$bar_y - 0.15}] [expr {$bias_x + 0.15}] [expr {$bar_y + 0.15}]
}
rect metal3 [expr {$bias_x - 0.2}] [expr {$feed_lower_y - 1.92}] [expr {$bias_x + 0.2}] [expr {$riser_top + 0.3}]
rect via3 [expr {$bias_x - 0.15}] [expr {$riser_top - 0.15}] [expr {$bias_x + 0.15}] [expr {$riser_top + 0.15}]
set pin_top [expr {$vdd_high + 2.0}]
rect metal4 [expr {$bias_x - 0.3}] [expr {$riser_top - 0.3}] [expr {$bias_x + 0.3}] $pin_top
pin bias metal4 [expr {$bias_x - 0.3}] [expr {$pin_top - 0.6}] [expr {$bias_x + 0.3}] $pin_top

# join XMPB's outer columns, its drain, into gate_bias and run it down the right side
set gate_bias_x 48.0
foreach c {-1 1} {
    set cx [expr {$replica_x + $c * 0.63}]
    rect via2 [expr {$cx - 0.1}] [expr {$y - 1.1}] [expr {$cx + 0.1}] [expr {$y - 0.35}]
}
rect metal3 [expr {$replica_x - 0.83}] [expr {$y - 1.2}] [expr {$gate_bias_x + 0.2}] [expr {$y - 0.25}]
set replica_y $pair_upper_y
rect metal3 [expr {$gate_bias_x - 0.2}] [expr {$replica_y - 0.3}] [expr {$gate_bias_x + 0.2}] [expr {$y - 0.25}]

# feed gate_bias to the gate resistors' upper heads
set gate_resistor_y 6.0
set gate_p_resistor_x 51.0
set gate_n_resistor_x 53.6
set gate_head_low [expr {$gate_resistor_y + 9.35}]
set gate_head_high [expr {$gate_resistor_y + 9.775}]
rect metal2 [expr {$gate_bias_x - 0.2}] $gate_head_low [expr {$gate_n_resistor_x + 0.25}] $gate_head_high
rect via2 [expr {$gate_bias_x - 0.15}] [expr {$gate_head_low + 0.05}] [expr {$gate_bias_x + 0.15}] [expr {$gate_head_high - 0.05}]

# feed gate_bias to XMNB on Metal4, clear of the channels
set replica_nmos_x [expr {$pair_tap_x + 2.955}]
set replica_link_x [expr {$pair_tap_x + 1.2}]
rect via3 [expr {$gate_bias_x - 0.15}] [expr {$replica_y - 0.2}] [expr {$gate_bias_x + 0.15}] [expr {$replica_y + 0.2}]
rect metal4 [expr {$replica_link_x - 0.25}] [expr {$replica_y - 0.3}] [expr {$gate_bias_x + 0.2}] [expr {$replica_y + 0.3}]
stack [expr {$replica_link_x - 0.15}] [expr {$replica_y - 0.2}] [expr {$replica_link_x + 0.15}] [expr {$replica_y + 0.2}] 2 4
rect metal3 [expr {$replica_link_x - 0.25}] [expr {$replica_y - 0.3}] [expr {$replica_link_x + 0.25}] [expr {$replica_y + 0.3}]
rect metal2 [expr {$replica_link_x - 0.25}] [expr {$replica_y - 0.3}] [expr {$replica_nmos_x - 0.155}] [expr {$replica_y + 0.3}]

# XMNB: left column drain, tied to both gate bars, which also brings each bar to the least
# Metal2 area; right column source, down to XRNB
place $replica_nmos XMNB $replica_nmos_x $replica_y
foreach sign {1 -1} {
    rect metal2 [expr {$replica_nmos_x - 0.355}] [expr {$replica_y + $sign * 1.8}] [expr {$replica_nmos_x - 0.155}] [expr {$replica_y + $sign * 2.32}]
    rect metal2 [expr {$replica_nmos_x - 0.355}] [expr {$replica_y + $sign * 2.075}] [expr {$replica_nmos_x + 0.1}] [expr {$replica_y + $sign * 2.32}]
}
set source_x [expr {$replica_nmos_x + 0.255}]
set replica_resistor_y $pair_lower_y
place $replica_resistor XRNB $source_x $replica_resistor_y
rect via2 [expr {$source_x - 0.1}] [expr {$replica_y - 1.2}] [expr {$source_x + 0.1}] [expr {$replica_y - 0.5}]
rect metal3 [expr {$source_x - 0.2}] [expr {$replica_resistor_y + 1.695}] [expr {$source_x + 0.2}] [expr {$replica_y - 0.5}]
rect via2 [expr {$source_x - 0.15}] [expr {$replica_resistor_y + 1.74}] [expr {$source_x + 0.15}] [expr {$replica_resistor_y + 2.02}]
head_pad $source_x [expr {$replica_resistor_y + 1.695}] [expr {$replica_resistor_y + 2.065}]

# return XRNB's lower head to the tap column
set tail_low [expr {$replica_resistor_y - 2.065}]
set tail_high [expr {$replica_resistor_y - 1.695}]
rect metal2 [expr {$pair_tap_x - 0.3}] $tail_low [expr {$source_x + 0.18}] $tail_high
rect via1 [expr {$pair_tap_x - 0.2}] [expr {$tail_low + 0.05}] [expr {$pair_tap_x + 0.2}] [expr {$tail_high - 0.05}]

# gate resistors, their lower heads to the gate trunks on Metal4 stubs below the middle channel
set gate_p_x 57.5
set gate_n_x 60.5
set gate_trunk_half 0.75
place $gate_resistor XRGP $gate_p_resistor_x $gate_resistor_y
place $gate_resistor XRGN $gate_n_resistor_x $gate_resistor_y
head_pad $gate_p_resistor_x $gate_head_low $gate_head_high
head_pad $gate_n_resistor_x $gate_head_low $gate_head_high
set head_low [expr {$gate_resistor_y - 9.775}]
set head_high [expr {$gate_resistor_y - 9.35}]
foreach {x trunk_x stub_y} [list $gate_p_resistor_x $gate_p_x [expr {$head_low + 0.2}] \
    $gate_n_resistor_x $gate_n_x [expr {$head_low - 1.15}]] {
    rect via2 [expr {$x - 0.15}] [expr {$head_low + 0.05}] [expr {$x + 0.15}] [expr {$head_high - 0.05}]
    head_pad $x $head_low $head_high
    rect metal3 [expr {$x - 0.25}] [expr {$stub_y - 0.3}] [expr {$x + 0.25}] $head_high
    rect via3 [expr {$x - 0.15}] [expr {$stub_y - 0.2}] [expr {$x + 0.15}] [expr {$stub_y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$stub_y - 0.3}] [expr {$trunk_x + $gate_trunk_half}] [expr {$stub_y + 0.3}]
    rect via4 [expr {$trunk_x - 0.55}] [expr {$stub_y - 0.2}] [expr {$trunk_x + 0.55}] [expr {$stub_y + 0.2}]
}

# gate trunks on the right, each with a stub into its input capacitor's lower plate
# The gate_p stub runs above the gate_n trunk's end, so the two never cross.
set input_cap_half 29.6
set input_cap_left 63.0
set cap_gap 1.4
set gate_stub [dict create gate_p [expr {$centre_y + $cap_gap + 2.5}] gate_n [expr {$head_low - 3.0}]]
foreach {net trunk_x} [list gate_p $gate_p_x gate_n $gate_n_x] {
    set stub_y [dict get $gate_stub $net]
    set bottom $stub_y
    set top $stub_y
    foreach name {pair_upper pair_lower} {
        lassign [dict get $channels $name $net] low high
        rect via4 [expr {$trunk_x - 0.55}] [expr {$low + 0.1}] [expr {$trunk_x + 0.55}] [expr {$high - 0.1}]
        line_reach $name/$net [expr {$trunk_x - $gate_trunk_half}] [expr {$trunk_x + $gate_trunk_half}]
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $high)}]
    }
    rect metal5 [expr {$trunk_x - $gate_trunk_half}] [expr {$bottom - 0.5}] [expr {$trunk_x + $gate_trunk_half}] [expr {$top + 0.5}]
    rect metal5 [expr {$trunk_x - $gate_trunk_half}] [expr {$stub_y - 0.5}] [expr {$input_cap_left + 0.5}] [expr {$stub_y + 0.5}]
}

# draw the channel lines
dict for {key span} $lines {
    lassign [split $key /] name net
    lassign [dict get $channels $name $net] low high
    lassign $span left right
    rect metal4 $left $low $right $high
}

# capacitors, each pair mirrored about the centre line
set input_cap_x [expr {$input_cap_left + $input_cap_half}]
place $output_cap XCCP $output_cap_x [expr {$centre_y + $cap_gap + $output_cap_half}]
place $output_cap XCCN $output_cap_x [expr {$centre_y - $cap_gap - $output_cap_half}]
place $input_cap XCIP $input_cap_x [expr {$centre_y + $cap_gap + $input_cap_half}]
place $input_cap XCIN $input_cap_x [expr {$centre_y - $cap_gap - $input_cap_half}]

# ports
set output_left [expr {$output_cap_x - $output_cap_half}]
pin out_p metal5 $output_left [expr {$centre_y + $cap_gap}] [expr {$output_left + 1.0}] [expr {$centre_y + $cap_gap + 1.0}]
pin out_n metal5 $output_left [expr {$centre_y - $cap_gap - 1.0}] [expr {$output_left + 1.0}] [expr {$centre_y - $cap_gap}]
set input_plate_right [expr {$input_cap_x + $input_cap_half - 0.8}]
foreach {net sign} {rf_p 1 rf_n -1} {
    set near [expr {$centre_y + $sign * ($cap_gap + 0.8)}]
    set far [expr {$near + $sign * 2.0}]
    set tab_right [expr {$input_cap_x + $input_cap_half + 1.5}]
    rect metal6 [expr {$input_plate_right - 1.0}] $near $tab_right $far
    pin $net metal6 [expr {$tab_right - 1.0}] [expr {min($near, $far)}] $tab_right [expr {max($near, $far)}]
}
pin vdd metal3 $rail_left [expr {$vdd_low + 2.0}] [expr {$rail_left + 1.0}] [expr {$vdd_high - 2.0}]
pin vss metal3 [expr {$spine_x - 2.0}] [expr {$vss_low + 2.0}] [expr {$spine_x - 1.0}] [expr {$vss_high - 2.0}]

# write the layout
save gm
gds write $output

add_extblock $output
puts "gm: wrote $output"
quit -noprompt
