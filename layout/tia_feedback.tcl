# TIA feedback network layout

# Each feedback capacitor is 108 units of 28.82 um, since the kit's generator draws at most 30 um.
# The 216 units stand in 9 rows of 24. A unit takes XCf_p or XCf_n by the parity of its row plus
# its column's distance from the nearer side, so every row is a mirror image of itself with 12
# units of each, and both capacitors share the array's centre in both directions.
# A routing channel runs under and over every row. Odd channels carry in_p on TopMetal1 and out_n
# on TopMetal2, even channels in_n and out_p, and every unit reaches the channel of its own
# capacitor. Top plates (inputs) join spines on TopMetal2 at the left edge and bottom plates
# (outputs) join spines on TopMetal1 at the right edge.
# The resistors and CIN stand left of the input spines. RF_p and RF_n sit on channels 7 and 2,
# RCM_p and RCM_n on channels 9 and 0, mirror images about the centre line, where CIN sits.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder tia_feedback]

# make the devices
set unit [magic::gencell_makecell sg13g2::cap_cmim w 28.82 l 28.82]
set filter [magic::gencell_makecell sg13g2::cap_cmim w 73 l 73]
set feedback_resistor [magic::gencell_makecell sg13g2::rppd w 4 l 13.73 bar 0]
set return_resistor [magic::gencell_makecell sg13g2::rppd w 4 l 20.74 bar 0]

# start from an empty cell, never from an earlier run's file
file delete -force tia_feedback.mag
load tia_feedback -silent
units microns
snap internal

# device geometry from the generator
# A unit's Metal5 plate reaches 15.01 um from its centre and its TopMetal1 plate 14.21 um. A
# resistor placed on its side has its end contacts 0.24 um beyond half its length, and its guard
# ring's Metal1, 0.16 um wide, ends 1.07 um beyond it.
set unit_plate 15.01
set unit_top 14.21
set filter_plate 37.1
set filter_top 36.3
set contact_beyond 0.24
set ring_beyond 1.07

# floorplan
set rows 9
set columns 24
set column_pitch 31.0
set row_pitch 44.0
set left_edge -126.0
set right_edge 754.0
set bottom_edge -28.0
set top_edge 380.0
set centre_y [expr {($rows - 1) * $row_pitch / 2.0}]
set array_right [expr {($columns - 1) * $column_pitch + $unit_plate}]

# spines: inputs on TopMetal2 at the left, outputs on TopMetal1 at the right
set spine_x {in_n -28.5 in_p -38.5 out_p 736.0 out_n 748.0}
set input_spine_half 2.5
set output_spine_half 3.0

# devices left of the input spines
set drop_x -20.0
set device_right -44.0
set feedback_x [expr {$device_right - 13.73 / 2 - $ring_beyond - 1.0}]
set return_x [expr {$device_right - 20.74 / 2 - $ring_beyond - 1.0}]
set filter_x [expr {$device_right - $filter_plate - 1.0}]
set ground_x -122.5

# centre of channel k, which runs under row k
proc channel_y {k} {
    global row_pitch
    return [expr {$k * $row_pitch - $row_pitch / 2.0}]
}

# capacitor of a unit, p or n
proc unit_side {row column} {
    global columns
    set distance [expr {min($column, $columns - 1 - $column)}]
    return [expr {($distance + $row) % 2 ? "n" : "p"}]
}

# Via stacks are staggered so that no two cuts of neighbouring levels are drawn on one spot.
# climb from a resistor's Metal2 contact at (x, y) to Metal5 or TopMetal1
proc climb {x y top} {
    rect metal2 [expr {$x - 0.5}] [expr {$y - 1.93}] [expr {$x + 0.5}] [expr {$y + 1.93}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 1.7}] [expr {$x + 0.3}] [expr {$y - 0.9}]
    rect metal3 [expr {$x - 0.5}] [expr {$y - 1.93}] [expr {$x + 0.5}] [expr {$y + 1.93}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 1.93}] [expr {$x + 0.5}] [expr {$y + 1.93}]
    rect via4 [expr {$x - 0.3}] [expr {$y + 0.9}] [expr {$x + 0.3}] [expr {$y + 1.7}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 1.93}] [expr {$x + 0.5}] [expr {$y + 1.93}]
    if {$top eq "metal6"} {
        rect via5 [expr {$x - 0.35}] [expr {$y - 1.7}] [expr {$x + 0.35}] [expr {$y - 0.9}]
        rect metal6 [expr {$x - 0.85}] [expr {$y - 2.2}] [expr {$x + 0.85}] [expr {$y + 1.93}]
    }
}

# climb from Metal5 to TopMetal2 beside a point, TopVia1 on the left and TopVia2 on the right
proc climb_top {x y} {
    rect metal5 [expr {$x - 3.5}] [expr {$y - 1.5}] [expr {$x + 0.5}] [expr {$y + 1.5}]
    rect via5 [expr {$x - 3.0}] [expr {$y - 1.0}] [expr {$x - 1.0}] [expr {$y + 1.0}]
    rect metal6 [expr {$x - 3.5}] [expr {$y - 1.5}] [expr {$x + 3.5}] [expr {$y + 1.5}]
    rect via6 [expr {$x + 0.5}] [expr {$y - 1.0}] [expr {$x + 2.5}] [expr {$y + 1.0}]
    rect metal7 [expr {$x}] [expr {$y - 1.5}] [expr {$x + 3.5}] [expr {$y + 1.5}]
}

# channel lines
# Each channel holds its output line on TopMetal2 below its centre and its input line on
# TopMetal1 above it.
proc output_line_y {k} {
    return [expr {[channel_y $k] - 3.0}]
}
proc input_line_y {k} {
    return [expr {[channel_y $k] + 2.5}]
}

# place the units and reach their channels
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        set side [unit_side $row $column]
        box values 0 0 0 0
        getcell $unit child 0 0 parent ${x}um ${y}um
        identify cf_${side}_${row}_$column

        # odd channels serve XCf_p, even ones XCf_n
        set k [expr {$row + (($row % 2 == 1) == ($side eq "p") ? 0 : 1)}]
        set up [expr {$k > $row}]
        set output_y [output_line_y $k]
        set input_y [input_line_y $k]

        # bottom plate to the output line
        if {$up} {
            rect metal5 [expr {$x - 10.0}] [expr {$y + $unit_plate - 0.3}] [expr {$x - 4.0}] [expr {$output_y + 1.5}]
        } else {
            rect metal5 [expr {$x - 10.0}] [expr {$output_y - 1.5}] [expr {$x - 4.0}] [expr {$y - $unit_plate + 0.3}]
        }
        climb_top [expr {$x - 6.5}] $output_y

        # top plate to the input line
        if {$up} {
            rect metal6 [expr {$x + 4.0}] [expr {$y + $unit_top - 0.7}] [expr {$x + 8.0}] [expr {$input_y + 1.5}]
        } else {
            rect metal6 [expr {$x + 4.0}] [expr {$input_y - 1.5}] [expr {$x + 8.0}] [expr {$y - $unit_top + 0.7}]
        }
    }
}

# run the channel lines
for {set k 0} {$k <= $rows} {incr k} {
    set p_side [expr {$k % 2}]
    set input_net [expr {$p_side ? "in_p" : "in_n"}]
    set output_net [expr {$p_side ? "out_n" : "out_p"}]
    set output_y [output_line_y $k]
    set input_y [input_line_y $k]

    # input line from its spine, or from the devices, to the array's right end
    set input_left [expr {[dict get $spine_x $input_net] - 1.5}]
    if {$k == 2 || $k == 7} {
        set input_left [expr {$feedback_x - 13.73 / 2 - $contact_beyond - 1.0}]
    } elseif {$k == 0 || $k == $rows} {
        set input_left $left_edge
    }
    rect metal6 $input_left [expr {$input_y - 1.5}] [expr {$array_right - 4.0}] [expr {$input_y + 1.5}]
    set sx [dict get $spine_x $input_net]
    rect via6 [expr {$sx - 1.0}] [expr {$input_y - 1.0}] [expr {$sx + 1.0}] [expr {$input_y + 1.0}]

    # output line from the array's left end to its spine, or to the right edge
    set output_left -12.0
    set output_right [expr {[dict get $spine_x $output_net] + 1.5}]
    if {$k == 2 || $k == 7} {
        set output_left [expr {$drop_x - 1.0}]
        set output_right $right_edge
    }
    rect metal7 $output_left [expr {$output_y - 2.0}] $output_right [expr {$output_y + 2.0}]
    set sx [dict get $spine_x $output_net]
    rect via6 [expr {$sx - 1.0}] [expr {$output_y - 1.0}] [expr {$sx + 1.0}] [expr {$output_y + 1.0}]
}

# draw the spines
foreach net {in_p in_n} {
    set sx [dict get $spine_x $net]
    rect metal7 [expr {$sx - $input_spine_half}] $bottom_edge [expr {$sx + $input_spine_half}] $top_edge
}
foreach net {out_p out_n} {
    set sx [dict get $spine_x $net]
    rect metal6 [expr {$sx - $output_spine_half}] $bottom_edge [expr {$sx + $output_spine_half}] $top_edge
}

# place the resistors on their sides
foreach {name cell x k} [list \
        rf_p $feedback_resistor $feedback_x 7 \
        rf_n $feedback_resistor $feedback_x 2 \
        rcm_p $return_resistor $return_x $rows \
        rcm_n $return_resistor $return_x 0] {
    set y [channel_y $k]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent ${x}um ${y}um
    identify $name
}

# join each feedback resistor to its channel
# The left end climbs to the input line. The output line drops to Metal5 beside the array and
# runs under the input spines to the right end.
set half [expr {13.73 / 2 + $contact_beyond}]
foreach k {7 2} {
    set y [channel_y $k]
    set output_y [output_line_y $k]
    climb [expr {$feedback_x - $half}] $y metal6
    climb [expr {$feedback_x + $half}] $y metal5
    rect metal6 [expr {$drop_x - 3.5}] [expr {$output_y - 1.5}] [expr {$drop_x + 3.5}] [expr {$output_y + 1.5}]
    rect via6 [expr {$drop_x + 0.5}] [expr {$output_y - 1.0}] [expr {$drop_x + 2.5}] [expr {$output_y + 1.0}]
    rect via5 [expr {$drop_x - 3.0}] [expr {$output_y - 1.0}] [expr {$drop_x - 1.0}] [expr {$output_y + 1.0}]
    rect metal5 [expr {$drop_x - 3.5}] [expr {$output_y - 1.5}] [expr {$drop_x + 0.5}] [expr {$y + 1.5}]
    rect metal5 [expr {$feedback_x + $half - 0.5}] [expr {$y - 1.5}] [expr {$drop_x - 3.5}] [expr {$y + 1.5}]
}

# join each return resistor to its input line and to vss
set half [expr {20.74 / 2 + $contact_beyond}]
foreach k [list $rows 0] {
    set y [channel_y $k]
    climb [expr {$return_x + $half}] $y metal6
    rect metal2 $ground_x [expr {$y - 0.5}] [expr {$return_x - $half + 0.5}] [expr {$y + 0.5}]
}

# tie every guard ring to the vss line
foreach {x k ring} [list \
        $feedback_x 7 [expr {13.73 / 2 + $ring_beyond}] \
        $feedback_x 2 [expr {13.73 / 2 + $ring_beyond}] \
        $return_x $rows [expr {20.74 / 2 + $ring_beyond}] \
        $return_x 0 [expr {20.74 / 2 + $ring_beyond}]] {
    set y [channel_y $k]
    rect metal1 [expr {$ground_x - 1.5}] [expr {$y - 2.4}] [expr {$x - $ring + 0.16}] [expr {$y - 1.4}]
    rect via1 [expr {$ground_x - 0.5}] [expr {$y - 2.2}] [expr {$ground_x + 0.5}] [expr {$y - 1.6}]
}
rect metal2 [expr {$ground_x - 1.5}] $bottom_edge [expr {$ground_x + 1.5}] $top_edge

# place CIN on the centre line and join its plates to the input spines
box values 0 0 0 0
getcell $filter child 0 0 parent ${filter_x}um ${centre_y}um
identify cin
set in_p_x [dict get $spine_x in_p]
set in_n_x [dict get $spine_x in_n]
rect metal6 [expr {$filter_x + $filter_top - 1.0}] [expr {$centre_y + 1.0}] [expr {$in_p_x + 1.5}] [expr {$centre_y + 5.0}]
rect via6 [expr {$in_p_x - 1.0}] [expr {$centre_y + 2.0}] [expr {$in_p_x + 1.0}] [expr {$centre_y + 4.0}]
rect metal5 [expr {$filter_x + $filter_plate - 0.6}] [expr {$centre_y - 5.0}] [expr {$in_n_x - 3.5}] [expr {$centre_y - 1.0}]
climb_top [expr {$in_n_x - 1.5}] [expr {$centre_y - 3.0}]

# label the ports
pin in_p metal6 $left_edge [expr {[input_line_y $rows] - 1.5}] [expr {$left_edge + 1.0}] [expr {[input_line_y $rows] + 1.5}]
pin in_n metal6 $left_edge [expr {[input_line_y 0] - 1.5}] [expr {$left_edge + 1.0}] [expr {[input_line_y 0] + 1.5}]
pin out_n metal7 [expr {$right_edge - 1.0}] [expr {[output_line_y 7] - 2.0}] $right_edge [expr {[output_line_y 7] + 2.0}]
pin out_p metal7 [expr {$right_edge - 1.0}] [expr {[output_line_y 2] - 2.0}] $right_edge [expr {[output_line_y 2] + 2.0}]
pin vss metal2 [expr {$ground_x - 1.5}] [expr {$top_edge - 1.0}] [expr {$ground_x + 1.5}] $top_edge

# write the layout
save tia_feedback
gds write $output

add_extblock $output
puts "tia_feedback: wrote $output"
quit -noprompt
