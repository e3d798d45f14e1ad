# LO buffer layout

# Each column of the buffer is one NMOS under one PMOS with their gate bars facing, between a vss
# rail below and a vdd rail above. Sources on a rail reach it on Metal1. Every other terminal
# reaches a Metal3 track on the far side of its device, and a Metal3 riser at the right of a
# column joins the NMOS and PMOS tracks of its output. The gates of a column share one Metal2
# bridge, fed from the riser on its left. The output riser ends on the right edge, where the
# buffer meets the core's LO pin.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder lo_buffer]

# Columns from input to output. Each device is: name, finger width, fingers, and the nets of its
# gate, even columns and odd columns. Output is the net that the column's riser carries.
set columns_list {
    {enable {XNE 1.0 1 en vss enable_bar} {XPE 1.0 1 en vdd enable_bar} enable_bar}
    {hold {XN1E 1.0 1 enable_bar vss first} {XP1E 3.4 8 enable_bar vdd head} ""}
    {first {XN1 2.2 4 in vss first} {XP1 1.375 8 in head first} first}
    {second {XN2 1.7 6 first vss second} {XP2 2.05 12 first vdd second} second}
    {output {XN3 3.3 4 second vss out} {XP3 4.8 8 second vdd out} out}
}

# tracks beyond each row, 0 nearest the devices
set nmos_tracks {enable_bar 0 first 0 second 0 out 0}
set pmos_tracks {enable_bar 0 first 0 second 0 out 0 head 1}

# start from an empty cell, never from an earlier run's file
file delete -force lo_buffer.mag
load lo_buffer -silent
units microns
snap internal

# generator geometry
# A device with its gate contact on one side only has its diffusion 0.095 um off centre,
# toward the open side.
set pitch 0.51
set offset 0.095
set rail_half 0.4
set gate_gap 1.0
set nmos_bottom 2.3

# align every NMOS on one bottom and every PMOS on one bottom
set widest_nmos 0.0
set widest_pmos 0.0
foreach column $columns_list {
    set widest_nmos [expr {max($widest_nmos, [lindex $column 1 1])}]
    set widest_pmos [expr {max($widest_pmos, [lindex $column 2 1])}]
}
set pmos_bottom [expr {$nmos_bottom + $widest_nmos + $gate_gap}]
set pmos_top [expr {$pmos_bottom + $widest_pmos}]
set gate_mid [expr {$pmos_bottom - $gate_gap / 2.0}]
set vdd_rail [expr {$pmos_top + 2.6}]

# track centre lines
proc track_y {side index} {
    global nmos_bottom pmos_top
    if {$side eq "n"} {
        return [expr {$nmos_bottom - 0.65 - 0.7 * $index}]
    }
    return [expr {$pmos_top + 0.65 + 0.7 * $index}]
}

# place the columns
set x 0.6
set extents [dict create]
set risers [dict create]
foreach column $columns_list {
    lassign $column name nmos_device pmos_device riser_net
    set nmos_fingers [lindex $nmos_device 2]
    set pmos_fingers [lindex $pmos_device 2]
    set half [expr {$pitch * max($nmos_fingers, $pmos_fingers) / 2.0 + 0.15}]
    set centre [expr {$x + $half}]

    foreach side {n p} device [list $nmos_device $pmos_device] {
        lassign $device device_name width fingers gate even_net odd_net

        # place the device
        if {$side eq "n"} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l 0.13 nf $fingers conn_gates 1 topc 1 botc 0]
            set bottom $nmos_bottom
            set device_centre [expr {$bottom + $width / 2.0 + $offset}]
        } else {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $width l 0.13 nf $fingers conn_gates 1 topc 0 botc 1]
            set bottom $pmos_bottom
            set device_centre [expr {$bottom + $width / 2.0 - $offset}]
        }
        set top [expr {$bottom + $width}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${centre}um ${device_centre}um
        identify $device_name

        # route each source and drain column
        # Each run stops inside the column, clear of the gate bar on the far side. A rail column
        # also gets a short Metal2 tail, which brings the column of a narrow device to the
        # least Metal2 area.
        set inner_low [expr {min($bottom + 0.3, $top - 0.15)}]
        set inner_high [expr {max($top - 0.3, $bottom + 0.15)}]
        for {set c 0} {$c <= $fingers} {incr c} {
            set cx [expr {$centre - $pitch * $fingers / 2.0 + $c * $pitch}]
            set net [expr {$c % 2 ? $odd_net : $even_net}]
            if {$net eq "vss"} {
                rect metal1 [expr {$cx - 0.13}] $rail_half [expr {$cx + 0.13}] $inner_low
                rect metal2 [expr {$cx - 0.1}] [expr {$bottom - 0.5}] [expr {$cx + 0.1}] $inner_low
            } elseif {$net eq "vdd"} {
                rect metal1 [expr {$cx - 0.13}] $inner_high [expr {$cx + 0.13}] [expr {$vdd_rail - $rail_half + 0.1}]
                rect metal2 [expr {$cx - 0.1}] $inner_high [expr {$cx + 0.1}] [expr {$top + 0.5}]
            } else {
                set tracks [expr {$side eq "n" ? $nmos_tracks : $pmos_tracks}]
                set ty [track_y $side [dict get $tracks $net]]
                if {$side eq "n"} {
                    rect metal2 [expr {$cx - 0.1}] [expr {$ty - 0.2}] [expr {$cx + 0.1}] $inner_low
                } else {
                    rect metal2 [expr {$cx - 0.1}] $inner_high [expr {$cx + 0.1}] [expr {$ty + 0.2}]
                }
                rect via2 [expr {$cx - 0.1}] [expr {$ty - 0.15}] [expr {$cx + 0.1}] [expr {$ty + 0.15}]
                set key "$side/$net"
                set left [expr {$cx - 0.2}]
                set right [expr {$cx + 0.2}]
                if {[dict exists $extents $key]} {
                    lassign [dict get $extents $key] old_left old_right
                    set left [expr {min($left, $old_left)}]
                    set right [expr {max($right, $old_right)}]
                }
                dict set extents $key [list $left $right]
            }
        }
    }

    # join the gate bars
    # The bridge covers both bars whole, so that no step in its outline makes a notch.
    set bar_half [expr {max($pitch * max($nmos_fingers, $pmos_fingers) / 2.0, 0.3)}]
    rect metal2 [expr {$centre - $bar_half}] [expr {$nmos_bottom + [lindex $nmos_device 1] + 0.075}] \
        [expr {$centre + $bar_half}] [expr {$pmos_bottom - 0.075}]

    # feed the gates
    set gate [lindex $nmos_device 3]
    if {$gate eq "en"} {
        rect metal2 0.0 [expr {$gate_mid - 0.2}] $centre [expr {$gate_mid + 0.2}]
        pin en metal2 0.0 [expr {$gate_mid - 0.2}] 0.4 [expr {$gate_mid + 0.2}]
    } elseif {$gate eq "in"} {
        # The input passes over the columns before it on Metal4.
        rect metal4 0.0 [expr {$gate_mid - 0.2}] $centre [expr {$gate_mid + 0.2}]
        rect via3 [expr {$centre - 0.15}] [expr {$gate_mid - 0.15}] [expr {$centre + 0.15}] [expr {$gate_mid + 0.15}]
        rect metal3 [expr {$centre - 0.25}] [expr {$gate_mid - 0.25}] [expr {$centre + 0.25}] [expr {$gate_mid + 0.25}]
        rect via2 [expr {$centre - 0.15}] [expr {$gate_mid - 0.15}] [expr {$centre + 0.15}] [expr {$gate_mid + 0.15}]
        pin in metal4 0.0 [expr {$gate_mid - 0.2}] 0.4 [expr {$gate_mid + 0.2}]
    } else {
        set source_riser [dict get $risers $gate]
        rect metal2 [expr {$source_riser - 0.3}] [expr {$gate_mid - 0.2}] $centre [expr {$gate_mid + 0.2}]
        rect via2 [expr {$source_riser - 0.15}] [expr {$gate_mid - 0.15}] [expr {$source_riser + 0.15}] [expr {$gate_mid + 0.15}]
    }

    # raise the output riser
    set right_edge [expr {$centre + $half}]
    if {$riser_net ne ""} {
        set riser [expr {$right_edge + 0.45}]
        set low [track_y n [dict get $nmos_tracks $riser_net]]
        set high [track_y p [dict get $pmos_tracks $riser_net]]
        rect metal3 [expr {$riser - 0.2}] [expr {$low - 0.2}] [expr {$riser + 0.2}] [expr {$high + 0.2}]
        dict set risers $riser_net $riser
        foreach side {n p} {
            set key "$side/$riser_net"
            lassign [dict get $extents $key] left right
            dict set extents $key [list $left [expr {$riser + 0.2}]]
        }
        set x [expr {$riser + 0.6}]
    } else {
        set x [expr {$right_edge + 0.6}]
    }
}
set width [expr {$x + 0.6}]

# draw the tracks
dict for {key span} $extents {
    lassign [split $key /] side net
    set tracks [expr {$side eq "n" ? $nmos_tracks : $pmos_tracks}]
    set ty [track_y $side [dict get $tracks $net]]
    lassign $span left right
    rect metal3 $left [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
}

# rails with their taps
rect ptap 0.0 [expr {-$rail_half}] $width $rail_half
rect ptapc 0.2 -0.2 [expr {$width - 0.2}] 0.2
rect metal1 0.0 [expr {-$rail_half}] $width $rail_half
rect nwell -0.3 [expr {$pmos_bottom - 0.31}] [expr {$width + 0.3}] [expr {$vdd_rail + 0.8}]
rect ntap 0.0 [expr {$vdd_rail - 0.5}] $width [expr {$vdd_rail + 0.5}]
rect ntapc 0.2 [expr {$vdd_rail - 0.2}] [expr {$width - 0.2}] [expr {$vdd_rail + 0.2}]
rect metal1 0.0 [expr {$vdd_rail - $rail_half}] $width [expr {$vdd_rail + $rail_half}]
pin vss metal1 0.0 [expr {-$rail_half}] 0.8 $rail_half
pin vdd metal1 0.0 [expr {$vdd_rail - $rail_half}] 0.8 [expr {$vdd_rail + $rail_half}]

# bring the output to the right edge
set riser [dict get $risers out]
rect metal3 [expr {$riser - 0.2}] [expr {$gate_mid - 0.3}] $width [expr {$gate_mid + 0.3}]
pin out metal3 [expr {$width - 0.4}] [expr {$gate_mid - 0.3}] $width [expr {$gate_mid + 0.3}]

# write the layout
save lo_buffer
gds write $output
puts "lo_buffer: wrote $output"
quit -noprompt
