# Switch core layout

# The 16 switches stand in two rows, RF+ paths above and RF- paths below, with a dummy at each
# row end. Window order is W0 W1 W3 W2 in the upper row and W2 W3 W1 W0 in the lower one, so
# the I windows (W0, W2) and the Q windows (W1, W3) share one centre in both directions.
# Every path is an RF-side switch and a baseband-side switch side by side, joined by one strap.
# The four LO lines run in a channel above the upper row and below the lower row, all of one
# length, and the RF and baseband lines share the channel between the rows.
# Every LO line runs between two grounded shield lines, in both channels and on its Metal5 join,
# so that all four see the same neighbours and the same load. The lower channel holds the lines
# in the reverse order of the upper one, which gives every line the same total riser length.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder switch_core]

# make the devices
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l 0.13 nf 16 conn_gates 1]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l 0.13 nf 4 conn_gates 1]

# start from an empty cell, never from an earlier run's file
file delete -force switch_core.mag
load switch_core -silent
units microns
snap internal

# device geometry from the generator
# Columns sit every 0.51 um; even columns are one terminal, odd columns the other.
set half_width 4.23
set column_first -4.08
set column_pitch 0.51
set columns 17
set dummy_half_width 1.17
set dummy_column_first -1.02
set dummy_columns 5
set gate_bar_low 1.575
set gate_bar_high 1.865

# floorplan
set device_gap 0.6
set device_pitch [expr {2 * $half_width + $device_gap}]
set row_upper 0.0
set row_lower -9.2
set channel_middle -4.6
set track_width 0.3
# An LO line 0.8 um from each shield carries 64 fF of wiring; 0.4 um gave it 85 fF.
set track_pitch 1.1
set join_width 0.4
set join_pitch 1.2
set line_width 0.4
set line_pitch 0.8

# x centre of device slot n (0 and 9 are the dummies)
proc slot_x {n} {
    global half_width dummy_half_width device_gap device_pitch
    if {$n == 0} {
        return 0.0
    }
    set first [expr {$dummy_half_width + $device_gap + $half_width}]
    if {$n == 9} {
        return [expr {$first + 7 * $device_pitch + $half_width + $device_gap + $dummy_half_width}]
    }
    return [expr {$first + ($n - 1) * $device_pitch}]
}
set x_left [expr {-$dummy_half_width - 0.4}]
set x_right [expr {[slot_x 9] + $dummy_half_width + 0.4}]

# Rows list, per slot, the window, side, gate clock and terminal net. Side rf has the RF line on
# its outer columns; side bb has the baseband line there. The inner columns carry the stack.
set upper_row {
    {p0 rf gate_ip rf_p} {p0 bb gate_qn bb_ip}
    {p1 rf gate_qp rf_p} {p1 bb gate_ip bb_qn}
    {p3 rf gate_qn rf_p} {p3 bb gate_in bb_qp}
    {p2 rf gate_in rf_p} {p2 bb gate_qp bb_in}
}
set lower_row {
    {n2 rf gate_in rf_n} {n2 bb gate_qp bb_ip}
    {n3 rf gate_qn rf_n} {n3 bb gate_in bb_qn}
    {n1 rf gate_qp rf_n} {n1 bb gate_ip bb_qp}
    {n0 rf gate_ip rf_n} {n0 bb gate_qn bb_in}
}

# LO tracks counted outward from each row, shields on the even tracks, and lines of the middle
# channel from the upper row down
set join_index {gate_ip 0 gate_qp 1 gate_in 2 gate_qn 3}
set track_index {
    upper {gate_ip 1 gate_qp 3 gate_in 5 gate_qn 7}
    lower {gate_ip 7 gate_qp 5 gate_in 3 gate_qn 1}
}
set shield_tracks {0 2 4 6 8}
set line_index {rf_p 0 bb_ip 1 bb_qn 2 bb_qp 3 bb_in 4 rf_n 5}

proc track_y {row k} {
    global row_upper row_lower track_pitch
    set offset [expr {2.6 + $k * $track_pitch}]
    if {$row eq "upper"} {
        return [expr {$row_upper + $offset}]
    }
    return [expr {$row_lower - $offset}]
}
proc line_y {j} {
    global row_upper line_pitch
    return [expr {$row_upper - 2.6 - $j * $line_pitch}]
}

# place one row of switches
proc place_row {row entries y} {
    global switch dummy half_width column_first column_pitch columns
    global gate_bar_low gate_bar_high track_index line_index track_width line_width
    set sign [expr {$row eq "upper" ? 1 : -1}]

    # place the dummies
    foreach n {0 9} {
        set x [slot_x $n]
        box values 0 0 0 0
        getcell $::dummy child 0 0 parent ${x}um ${y}um
        identify dummy_${row}_$n
    }

    set n 1
    foreach entry $entries {
        lassign $entry window side gate net
        set x [slot_x $n]
        box values 0 0 0 0
        getcell $switch child 0 0 parent ${x}um ${y}um
        identify ${window}_${side}

        # strap the stack on the inner half and the line on the outer half
        set stack_low [expr {$y + $sign * 0.15}]
        set stack_high [expr {$y + $sign * 1.15}]
        set line_low [expr {$y - $sign * 0.15}]
        set line_high [expr {$y - $sign * 1.15}]
        rect metal3 [expr {$x - $half_width}] $stack_low [expr {$x + $half_width}] $stack_high
        rect metal3 [expr {$x - $half_width}] $line_low [expr {$x + $half_width}] $line_high
        for {set c 0} {$c < $columns} {incr c} {
            set cx [expr {$x + $column_first + $c * $column_pitch}]
            if {$c % 2} {
                rect via2 [expr {$cx - 0.1}] [expr {$y + $sign * 0.25}] [expr {$cx + 0.1}] [expr {$y + $sign * 1.05}]
            } else {
                rect via2 [expr {$cx - 0.1}] [expr {$y - $sign * 0.25}] [expr {$cx + 0.1}] [expr {$y - $sign * 1.05}]
            }
        }

        # join the stack of the path across the gap
        if {$side eq "rf"} {
            rect metal3 [expr {$x + $half_width}] $stack_low [expr {$x + $half_width + $::device_gap}] $stack_high
        }

        # drop the line to the middle channel
        set line_target [line_y [dict get $line_index $net]]
        foreach offset {-3.0 0.0 3.0} {
            set sx [expr {$x + $offset}]
            rect metal3 [expr {$sx - 0.2}] $line_high [expr {$sx + 0.2}] [expr {$line_target - $sign * 0.2}]
            rect via3 [expr {$sx - 0.15}] [expr {$line_target - 0.15}] [expr {$sx + 0.15}] [expr {$line_target + 0.15}]
        }

        # lift the gate to its LO track
        set bar_low [expr {$y + $sign * $gate_bar_low}]
        set bar_high [expr {$y + $sign * $gate_bar_high}]
        set track_target [track_y $row [dict get $track_index $row $gate]]
        foreach offset {-2.0 2.0} {
            set sx [expr {$x + $offset}]
            rect metal2 [expr {$sx - 0.4}] $bar_low [expr {$sx + 0.4}] $bar_high
            rect via2 [expr {$sx - 0.15}] $bar_low [expr {$sx + 0.15}] $bar_high
            rect metal3 [expr {$sx - 0.2}] [expr {$bar_low - $sign * 0.1}] [expr {$sx + 0.2}] [expr {$track_target + $sign * 0.2}]
            rect via3 [expr {$sx - 0.15}] [expr {$track_target - 0.15}] [expr {$sx + 0.15}] [expr {$track_target + 0.15}]
        }
        incr n
    }
}

place_row upper $upper_row $row_upper
place_row lower $lower_row $row_lower

# run the middle channel lines
dict for {net j} $line_index {
    set ly [line_y $j]
    rect metal4 $x_left [expr {$ly - $line_width / 2}] $x_right [expr {$ly + $line_width / 2}]
    pin $net metal4 [expr {$x_right - 0.4}] [expr {$ly - $line_width / 2}] $x_right [expr {$ly + $line_width / 2}]
}

# run the LO tracks and their shields
# Joins and shields alternate on Metal5 at the left edge, a shield first and last.
set join_columns [expr {2 * [dict size $join_index] + 1}]
proc join_x {column} {
    global x_left join_pitch join_columns
    return [expr {$x_left - 0.6 - ($join_columns - 1 - $column) * $join_pitch}]
}
set x_lo_left [expr {[join_x 0] - 0.4}]
foreach row {upper lower} {
    foreach k [concat $shield_tracks [dict values [dict get $track_index $row]]] {
        set y [track_y $row $k]
        rect metal4 $x_lo_left [expr {$y - $track_width / 2}] $x_right [expr {$y + $track_width / 2}]
    }
}

# join the two channels of each LO line at the left edge
dict for {gate k} $join_index {
    set upper_y [track_y upper [dict get $track_index upper $gate]]
    set lower_y [track_y lower [dict get $track_index lower $gate]]
    set vx [join_x [expr {2 * $k + 1}]]
    rect metal5 [expr {$vx - $join_width / 2}] [expr {$lower_y - 0.2}] [expr {$vx + $join_width / 2}] [expr {$upper_y + 0.2}]
    rect via4 [expr {$vx - 0.15}] [expr {$upper_y - 0.15}] [expr {$vx + 0.15}] [expr {$upper_y + 0.15}]
    rect via4 [expr {$vx - 0.15}] [expr {$lower_y - 0.15}] [expr {$vx + 0.15}] [expr {$lower_y + 0.15}]
    pin $gate metal5 [expr {$vx - 0.2}] [expr {$channel_middle - 0.2}] [expr {$vx + 0.2}] [expr {$channel_middle + 0.2}]
}

# shield the joins and tie them to every shield track they cross
set shield_outer [lindex $shield_tracks end]
for {set column 0} {$column < $join_columns} {incr column 2} {
    set vx [join_x $column]
    rect metal5 [expr {$vx - $join_width / 2}] [expr {[track_y lower $shield_outer] - 0.2}] \
        [expr {$vx + $join_width / 2}] [expr {[track_y upper $shield_outer] + 0.2}]
    foreach row {upper lower} {
        foreach k $shield_tracks {
            set y [track_y $row $k]
            rect via4 [expr {$vx - 0.15}] [expr {$y - 0.15}] [expr {$vx + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# tie the substrate and the dummies to vss
set tap_upper [expr {[track_y upper $shield_outer] + 1.0}]
set tap_lower [expr {[track_y lower $shield_outer] - 1.0}]
foreach {row y tap sign} [list upper $row_upper $tap_upper 1 lower $row_lower $tap_lower -1] {
    rect ptap $x_lo_left [expr {$tap - 0.5}] $x_right [expr {$tap + 0.5}]
    rect ptapc [expr {$x_lo_left + 0.2}] [expr {$tap - 0.2}] [expr {$x_right - 0.2}] [expr {$tap + 0.2}]
    rect metal1 $x_lo_left [expr {$tap - 0.4}] $x_right [expr {$tap + 0.4}]
    foreach n {0 9} {
        set x [slot_x $n]

        # cover the dummy and reach the tap
        rect metal3 [expr {$x - $dummy_half_width}] [expr {$y - 1.97}] [expr {$x + $dummy_half_width}] [expr {$y + 1.97}]
        for {set c 0} {$c < $dummy_columns} {incr c} {
            set cx [expr {$x + $dummy_column_first + $c * $column_pitch}]
            rect via2 [expr {$cx - 0.1}] [expr {$y - 1.25}] [expr {$cx + 0.1}] [expr {$y + 1.25}]
        }
        foreach side {1 -1} {
            rect metal2 [expr {$x - 0.4}] [expr {$y + $side * $gate_bar_low}] [expr {$x + 0.4}] [expr {$y + $side * $gate_bar_high}]
            rect via2 [expr {$x - 0.15}] [expr {$y + $side * $gate_bar_low}] [expr {$x + 0.15}] [expr {$y + $side * $gate_bar_high}]
        }
        rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$tap - $sign * 0.3 + $sign * 0.6}]
        rect metal2 [expr {$x - 0.3}] [expr {$tap - 0.3}] [expr {$x + 0.3}] [expr {$tap + 0.3}]
        rect via2 [expr {$x - 0.15}] [expr {$tap - 0.15}] [expr {$x + 0.15}] [expr {$tap + 0.15}]
        rect via1 [expr {$x - 0.15}] [expr {$tap - 0.15}] [expr {$x + 0.15}] [expr {$tap + 0.15}]

        # tie the shield tracks to the dummy's strap
        foreach k $shield_tracks {
            set sy [track_y $row $k]
            rect via3 [expr {$x - 0.15}] [expr {$sy - 0.15}] [expr {$x + 0.15}] [expr {$sy + 0.15}]
        }
    }
}
pin vss metal1 $x_lo_left [expr {$tap_upper - 0.4}] [expr {$x_lo_left + 0.8}] [expr {$tap_upper + 0.4}]

# write the layout
save switch_core
gds write $output
puts "switch_core: wrote $output"
quit -noprompt
