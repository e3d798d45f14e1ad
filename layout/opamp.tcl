# Op-amp layout

# The p side of the op-amp lies left of the centre line x = 0 and the n side right of it, each a
# mirror of the other. From the bottom edge up: the input pair between the tail halves, the
# steering devices and the bias mirrors, the first-stage loads and trims, the output stages with
# the common-mode amplifier between them, then the capacitors with the common-mode dividers in
# the middle. The enable resistor stands beside the tail on the p side. The inputs enter at the
# bottom edge, where the core's baseband lines arrive, and the outputs leave at the top edge,
# where the feedback network sits.
#
# Every wire is drawn with its net. Metal3 runs left to right and Metal4 bottom to top, and a via
# goes in wherever two wires of one net cross on adjacent layers, so a strap laid over a row of
# devices picks up exactly the columns of its own net.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder opamp]

# start from an empty cell, never from an earlier run's file
file delete -force opamp.mag
load opamp -silent
units microns
snap internal

# record every wire with its net
# Terminals of the kit's devices are recorded unpainted, so that vias reach them and the spacing
# check sees them.
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] 1]
}

proc terminal {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] 0]
}

# draw a horizontal wire
proc hwire {layer net y width x1 x2} {
    wire $layer $net $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# draw a vertical wire
proc vwire {layer net x width y1 y2} {
    wire $layer $net [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# step from Metal1 to Metal2
proc step {net x y} {
    wire metal2 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# make a transistor cell
# Columns of a long device are cut back so that they keep 0.21 um of Metal2 from the gate bar.
proc device_cell {model w l nf gate_side} {
    global device_cells
    set key "$model $w $l $nf $gate_side"
    if {![info exists device_cells($key)]} {
        set top [expr {$gate_side eq "top" ? 1 : 0}]
        set cover 100
        if {$l >= 0.42} {
            set cover [expr {int(100 * (1 - 0.26 / ($w - 0.06)))}]
        }
        set device_cells($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
            conn_gates 1 topc $top botc [expr {1 - $top}] viasrc $cover viadrn $cover]
    }
    return $device_cells($key)
}

# place a transistor
# Its diffusion runs from bottom to bottom + w, 0.095 um off the cell centre away from the bar.
proc mos {name model w l nf x bottom gate_side gate even odd} {
    global devices
    set cell [device_cell $model $w $l $nf $gate_side]
    set shift [expr {$gate_side eq "top" ? 0.095 : -0.095}]
    set centre [expr {$bottom + $w / 2.0 + $shift}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${centre}um
    identify $name
    set pitch [expr {$l + 0.38}]
    set top [expr {$bottom + $w}]
    set half [expr {$pitch * $nf / 2.0}]
    dict set devices $name [dict create x $x bottom $bottom top $top pitch $pitch nf $nf \
        half $half gate_side $gate_side gate $gate even $even odd $odd]
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [expr {$x - $half + $c * $pitch}]
        set net [expr {$c % 2 ? $odd : $even}]
        terminal metal2 $net [expr {$cx - 0.1}] [expr {$bottom + 0.35}] [expr {$cx + 0.1}] [expr {$top - 0.35}]
    }

    # fill the gate bar
    # The generator draws the bar as a thin strip with wider pads at its contacts, and anything
    # laid on it would leave notches beside them.
    if {$gate_side eq "top"} {
        wire metal2 $gate [expr {$x - $half}] [expr {$top + 0.075}] [expr {$x + $half}] [expr {$top + 0.365}]
    } else {
        wire metal2 $gate [expr {$x - $half}] [expr {$bottom - 0.365}] [expr {$x + $half}] [expr {$bottom - 0.075}]
    }
}

proc device {name key} {
    global devices
    return [dict get $devices $name $key]
}

# find a column's x
proc column_x {name c} {
    return [expr {[device $name x] - [device $name half] + $c * [device $name pitch]}]
}

# find a gate bar's centre line
proc bar_y {name} {
    if {[device $name gate_side] eq "top"} {
        return [expr {[device $name top] + 0.22}]
    }
    return [expr {[device $name bottom] - 0.22}]
}

# strap devices on Metal3
proc strap {net first low high x1 x2} {
    set bottom [device $first bottom]
    wire metal3 $net $x1 [expr {$bottom + $low}] $x2 [expr {$bottom + $high}]
}

# run a gate stub to a track
proc gate_stub {name x track} {
    set bar [bar_y $name]
    set net [device $name gate]
    if {$track > $bar} {
        wire metal2 $net [expr {$x - 0.15}] [expr {$bar - 0.145}] [expr {$x + 0.15}] [expr {$track + 0.3}]
    } else {
        wire metal2 $net [expr {$x - 0.15}] [expr {$track - 0.3}] [expr {$x + 0.15}] [expr {$bar + 0.145}]
    }
}

# join columns to a rail
proc to_rail {name parity rail} {
    set nf [device $name nf]
    set bottom [device $name bottom]
    set top [expr {[device $name top]}]
    for {set c $parity} {$c <= $nf} {incr c 2} {
        set cx [column_x $name $c]
        if {$rail < $bottom} {
            rect metal1 [expr {$cx - 0.13}] $rail [expr {$cx + 0.13}] [expr {$bottom + 0.3}]
        } else {
            rect metal1 [expr {$cx - 0.13}] [expr {$top - 0.3}] [expr {$cx + 0.13}] $rail
        }
    }
}

# tie a drain to its gate
proc diode {name c} {
    set cx [column_x $name $c]
    set net [device $name gate]
    if {[device $name gate_side] eq "top"} {
        wire metal2 $net [expr {$cx - 0.1}] [expr {[device $name top] - 1.0}] [expr {$cx + 0.1}] [expr {[device $name top] + 0.365}]
    } else {
        wire metal2 $net [expr {$cx - 0.1}] [expr {[device $name bottom] - 0.365}] [expr {$cx + 0.1}] [expr {[device $name bottom] + 1.0}]
    }
}

# tie a dummy
proc tie_dummy {name} {
    set x [device $name x]
    set half [expr {[device $name half] + 0.1}]
    set net [device $name even]
    if {[device $name gate_side] eq "top"} {
        wire metal2 $net [expr {$x - $half}] [expr {[device $name top] - 1.0}] [expr {$x + $half}] [expr {[device $name top] + 0.365}]
    } else {
        wire metal2 $net [expr {$x - $half}] [expr {[device $name bottom] - 0.365}] [expr {$x + $half}] [expr {[device $name bottom] + 1.0}]
    }
}

# draw tap strips
proc ptap_strip {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc ntap_strip {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect ntap $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# place a resistor segment
proc resistor {name w l x y low_net high_net} {
    global resistor_cells
    set key "$w $l"
    if {![info exists resistor_cells($key)]} {
        set resistor_cells($key) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    }
    box values 0 0 0 0
    getcell $resistor_cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
    set half [expr {$w / 2.0 - 0.07}]
    foreach end {-1 1} net [list $low_net $high_net] {
        set head [expr {$y + $end * ($l / 2.0 + 0.24)}]
        terminal metal2 $net [expr {$x - $half}] [expr {$head - 0.185}] [expr {$x + $half}] [expr {$head + 0.185}]
    }
}

# run a head stub to a track
proc head_stub {net x head_y track half} {
    if {$track > $head_y} {
        wire metal2 $net [expr {$x - $half}] [expr {$head_y - 0.185}] [expr {$x + $half}] [expr {$track + 0.3}]
    } else {
        wire metal2 $net [expr {$x - $half}] [expr {$track - 0.3}] [expr {$x + $half}] [expr {$head_y + 0.185}]
    }
}

# place a MIM capacitor
proc mim {name w l x y top_net bottom_net} {
    global mim_cells
    set key "$w $l"
    if {![info exists mim_cells($key)]} {
        set mim_cells($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    }
    box values 0 0 0 0
    getcell $mim_cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    terminal metal5 $bottom_net [expr {$x - $half_w - 0.6}] [expr {$y - $half_l - 0.6}] [expr {$x + $half_w + 0.6}] [expr {$y + $half_l + 0.6}]
    terminal metal6 $top_net [expr {$x - $half_w + 0.2}] [expr {$y - $half_l + 0.2}] [expr {$x + $half_w - 0.2}] [expr {$y + $half_l - 0.2}]
}

# run a top plate tab
proc top_tab {net x1 y x2} {
    wire metal6 $net $x1 [expr {$y - 0.9}] $x2 [expr {$y + 0.9}]
    set pad [expr {$x2 > $x1 ? $x2 - 1.5 : $x2 + 1.5}]
    wire metal5 $net $pad [expr {$y - 0.9}] $x2 [expr {$y + 0.9}]
}

# add vias where wires of one net cross
# A crossing wider than 0.8 um both ways takes vias over 0.8 um of its height only, so that no
# array is more than two cuts deep. TopVia1 keeps 0.35 um inside the crossing, which gives the
# TopMetal1 its 0.42 um enclosure.
proc join_wires {} {
    global wires
    foreach {lower upper via margin} {metal2 metal3 via2 0 metal3 metal4 via3 0 metal4 metal5 via4 0 metal5 metal6 via5 0.35} {
        set below [lsearch -all -inline -index 0 $wires $lower]
        set above [lsearch -all -inline -index 0 $wires $upper]
        set least [expr {$via eq "via5" ? 0.62 : 0.2}]
        foreach a $below {
            lassign $a layer net ax1 ay1 ax2 ay2 a_painted
            foreach b $above {
                lassign $b layer b_net bx1 by1 bx2 by2 b_painted
                if {$net ne $b_net || !($a_painted || $b_painted)} {
                    continue
                }
                set x1 [expr {max($ax1, $bx1) + $margin}]
                set x2 [expr {min($ax2, $bx2) - $margin}]
                set y1 [expr {max($ay1, $by1) + $margin}]
                set y2 [expr {min($ay2, $by2) - $margin}]
                if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
                    continue
                }
                if {$via ne "via5" && $x2 - $x1 > 0.8 && $y2 - $y1 > 0.8} {
                    set middle [expr {($y1 + $y2) / 2.0}]
                    set y1 [expr {$middle - 0.4}]
                    set y2 [expr {$middle + 0.4}]
                }
                rect $via $x1 $y1 $x2 $y2
            }
        }
    }
}

# check the spacing
# A narrow gap between wires of one net is a notch, so it counts too.
proc check_spacing {} {
    global wires
    set faults {}
    foreach {layer least wide_least} {metal1 0.22 0.6 metal2 0.24 0.6 metal3 0.24 0.6 metal4 0.24 0.6 metal5 0.24 0.6 metal6 1.64 1.64} {
        set on_layer [lsearch -all -inline -index 0 $wires $layer]
        set count [llength $on_layer]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $on_layer $i] - net ax1 ay1 ax2 ay2 a_painted
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $on_layer $j] - other bx1 by1 bx2 by2 b_painted
                if {!($a_painted || $b_painted)} {
                    continue
                }
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
                set need $least
                if {min($ax2 - $ax1, $ay2 - $ay1) > 10 || min($bx2 - $bx1, $by2 - $by1) > 10} {
                    set need $wide_least
                }
                set gap [expr {hypot($dx, $dy)}]
                if {$net eq $other && $gap == 0} {
                    continue
                }
                if {$gap < $need - 1e-6} {
                    lappend faults "$layer $net at [format {%.2f %.2f} $ax1 $ay1] and $other at [format {%.2f %.2f} $bx1 $by1]"
                }
            }
        }
    }
    return $faults
}

# lay the supply buses
# Buses and the straps that join the sides are 3 um wide, so either side alone carries the whole
# 2.8 mA at under 1 mA per um.
set vss_bus 84.5
set vdd_bus 79.75
set bus_width 3.0
set bus_top 118.0
foreach side {-1 1} {
    vwire metal4 vss [expr {$side * $vss_bus}] $bus_width 0.0 $bus_top
    vwire metal4 vdd [expr {$side * $vdd_bus}] $bus_width 0.0 $bus_top
}

# join the two sides' buses
hwire metal5 vss 2.1 3.0 -86.0 86.0
hwire metal5 vdd 5.7 3.0 -81.25 81.25

# place the input pair
# Units of ten 20 um fingers stand ABBA over BAAB about one centre, with a tied dummy at each row
# end. The gate bars face each other across the channel of the input lines.
set unit_pitch 10.2
set pair_rows {
    {lower 4.0 top {p n n p p n n p p n}}
    {upper 28.0 bottom {n p p n n p p n n p}}
}
set input_track {p 25.1 n 26.9}
set dummy_x 52.58
foreach row $pair_rows {
    lassign $row row_name bottom gate_side pattern
    set k 0
    foreach half $pattern {
        set x [expr {($k - 4.5) * $unit_pitch}]
        set name XPin_${half}_${row_name}_$k
        mos $name sg13_lv_pmos 20 0.5 10 $x $bottom $gate_side in_$half tail first_$half
        set stub_x [expr {$half eq "p" ? $x - 2.0 : $x + 2.0}]
        gate_stub $name $stub_x [dict get $input_track $half]
        incr k
    }
    foreach side {-1 1} {
        set name dummy_pair_${row_name}_[expr {$side < 0 ? "left" : "right"}]
        mos $name sg13_lv_pmos 20 0.5 2 [expr {$side * $dummy_x}] $bottom $gate_side tail tail tail
        tie_dummy $name
    }

    # strap the row
    set first XPin_[lindex $pattern 0]_${row_name}_0
    strap tail $first 1.0 2.2 -58.5 58.5
    strap first_p $first 6.5 7.5 -56.5 51.0
    strap first_n $first 11.5 12.5 -51.0 56.5
    strap tail $first 17.0 18.2 -58.5 58.5
}
dict for {half y} $input_track {
    hwire metal3 in_$half $y 0.6 -48.5 48.5
}

# tap the pair's well at the tail
rect nwell -54.6 1.2 54.6 50.6
foreach {y1 y2} {2.0 2.8 25.7 26.3 49.0 49.8} {
    ntap_strip -53.7 $y1 53.7 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach side {-1 1} {
        rect metal1 [expr {$side * 53.7}] $y1 [expr {$side * 58.3}] $y2
        step tail [expr {$side * 58.0}] $y
        wire metal3 tail [expr {$side * 58.0 - 0.5}] [expr {$y - 0.4}] [expr {$side * 58.0 + 0.5}] [expr {$y + 0.4}]
    }
}

# bring the inputs to the bottom edge
vwire metal4 in_p -2.5 1.0 0.0 25.4
vwire metal4 in_n 2.5 1.0 0.0 27.2

# place the tail columns
set tail_x 68.0
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    for {set j 0} {$j < 5} {incr j} {
        set bottom [expr {3.4 + 9.6 * $j}]
        set name XPtail_[expr {$side < 0 ? "left" : "right"}]_$j
        mos $name sg13_lv_pmos 8 1 11 $x $bottom bottom bias vdd tail
        strap vdd $name 1.0 2.2 [expr {$side * 81.0}] [expr {$side * 59.9}]
        strap tail $name 4.2 5.4 [expr {$side * 76.0}] [expr {$side * 57.5}]
        wire metal3 bias [expr {$x - 0.5}] [expr {$bottom - 0.5}] [expr {$x + 0.5}] [expr {$bottom - 0.05}]
        step vdd [expr {$side * 78.9}] [expr {$bottom + 1.6}]
    }
    vwire metal4 bias $x 1.0 2.5 52.9
    vwire metal4 tail [expr {$side * 58.0}] 1.0 1.8 66.5
    rect nwell [expr {$side * 79.7}] 1.5 [expr {$side * 59.4}] 51.5
    ntap_strip [expr {$side * 79.3}] 2.5 [expr {$side * 78.5}] 50.5
}

# tap a rail to a bus
proc bus_tap {net x y} {
    step $net $x $y
    wire metal3 $net [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
}

# feed the bias from the left edge
hwire metal3 bias 52.7 0.6 -122.6 68.5

# place the steering devices and bias mirrors
rect nwell -82.7 53.6 82.7 68.0
foreach side {-1 1} half {p n} {
    set name XPsteer_$half
    mos $name sg13_lv_pmos 10 0.5 32 [expr {$side * $tail_x}] 56.0 top ref_tap tail first_$half
    strap tail $name 1.5 2.7 [expr {$side * 82.5}] [expr {$side * 53.6}]
    strap first_$half $name 6.0 7.2 [expr {$side * 82.5}] [expr {$side * 53.6}]
    ntap_strip [expr {$side * 82.2}] 54.2 [expr {$side * 53.8}] 55.0
    rect metal1 [expr {$side * 82.2}] 54.2 [expr {$side * 81.2}] 55.0
    bus_tap vdd [expr {$side * $vdd_bus}] 54.6
}
hwire metal3 ref_tap 66.2 0.45 -82.5 82.5
foreach {name x drain} {XPnbias -6.0 nbias XPbias 0.0 bias XPload_bias 6.0 load_bias} {
    mos $name sg13_lv_pmos 8 1 2 $x 57.0 bottom bias vdd $drain
    strap $drain $name 3.4 4.6 [expr {$x - 1.6}] [expr {$x + 1.6}]
    to_rail $name 0 66.2
}
wire metal3 bias -8.0 56.55 8.0 57.0
ntap_strip -8.0 65.8 8.0 66.6
foreach side {-1 1} {
    step vdd [expr {$side * 7.6}] 66.2
    vwire metal2 vdd [expr {$side * 7.6}] 0.6 65.9 67.6
}
hwire metal3 vdd 67.3 0.6 -81.25 81.25
vwire metal4 bias 0.0 1.0 52.4 61.6
vwire metal4 nbias -6.0 1.0 60.4 102.9
vwire metal4 load_bias 6.0 1.0 60.4 76.6

# place the first-stage loads
# The load mirror's input sits at the centre of the lower row, with a dummy of its size over it.
set load_rows {
    {lower 71.0 top 69.4 {p n ref n p}}
    {upper 76.6 bottom 82.2 {n p dummy p n}}
}
foreach row $load_rows {
    lassign $row row_name bottom gate_side rail pattern
    set k 0
    foreach entry $pattern x {-37.64 -14.44 0.0 14.44 37.64} {
        if {$entry eq "ref"} {
            set name XNload_bias
            mos $name sg13_lv_nmos 4 4 1 $x $bottom $gate_side load_bias vss load_bias
            diode $name 1
        } elseif {$entry eq "dummy"} {
            set name dummy_load
            mos $name sg13_lv_nmos 4 4 1 $x $bottom $gate_side vss vss vss
            tie_dummy $name
            to_rail $name 1 $rail
        } else {
            set name XNload_${entry}_${row_name}_$k
            mos $name sg13_lv_nmos 4 4 5 $x $bottom $gate_side load_bias vss first_$entry
        }
        to_rail $name 0 $rail
        incr k
    }
    set first XNload_[lindex $pattern 0]_${row_name}_0
    strap first_p $first 0.7 1.5 -56.5 48.8
    strap first_n $first 2.5 3.3 -48.8 56.5
    ptap_strip -86.0 [expr {$rail - 0.4}] 86.0 [expr {$rail + 0.4}]
    foreach side {-1 1} {
        bus_tap vss [expr {$side * $vss_bus}] $rail
    }
}
wire metal3 load_bias -49.0 75.0 49.0 76.6

# place the trim loads
foreach entry {p n cmfb n p} x {-19.26 -8.44 0.0 8.44 19.26} k {0 1 2 3 4} {
    if {$entry eq "cmfb"} {
        set name XNcmfb
        mos $name sg13_lv_nmos 2.4 2 2 $x 83.6 top cmfb vss cmfb
        diode $name 1
    } else {
        set name XNtrim_${entry}_$k
        mos $name sg13_lv_nmos 2.4 2 4 $x 83.6 top cmfb vss first_$entry
    }
    to_rail $name 0 82.2
}
strap first_p XNtrim_p_0 0.5 1.0 -56.5 24.5
strap first_n XNtrim_p_0 1.4 1.9 -24.5 56.5
wire metal3 cmfb -24.5 86.0 24.5 86.45
foreach side {-1 1} half {p n} {
    vwire metal4 first_$half [expr {$side * 56.0}] 1.0 1.8 166.5
}

# place the output stages
set nmos_bottom 90.0
set top_edge 300.0
set track_y {nbias 102.6 sense 103.4 ref 104.2 enable_n 105.0}
foreach side {-1 1} half {p n} other {n p} {

    # place the NMOS row
    set offsets {26.0 33.5 41.0 44.5}
    lassign [lmap value $offsets {expr {$side * $value}}] clamp_x out_x replica_x sink_x
    mos XNclamp_$half sg13_lv_nmos 10 0.13 4 $clamp_x $nmos_bottom top in_$other vss out_$half
    mos XNout_$half sg13_lv_nmos 6 0.5 12 $out_x $nmos_bottom top first_$half vss out_$half
    mos XNreplica_$half sg13_lv_nmos 6 0.5 2 $replica_x $nmos_bottom top first_$half vss replica_$half
    mos XNgate_$half sg13_lv_nmos 10 1 1 $sink_x $nmos_bottom top nbias vss gate_$half
    foreach name [list XNclamp_$half XNout_$half XNreplica_$half XNgate_$half] {
        to_rail $name 0 88.4
    }
    strap out_$half XNclamp_$half 1.2 3.4 [expr {$side * 24.6}] [expr {$side * 39.0}]
    strap replica_$half XNreplica_$half 1.0 2.0 [expr {$side * 39.8}] [expr {$side * 42.2}]
    strap gate_$half XNgate_$half 3.5 4.5 [expr {$side * 43.5}] [expr {$side * 45.5}]
    hwire metal3 first_$half 96.22 0.45 [expr {$side * 28.0}] [expr {$side * 56.5}]
    wire metal3 in_$other [expr {$clamp_x - 0.6}] 99.9 [expr {$clamp_x + 0.6}] 100.5
    vwire metal4 in_$other $clamp_x 0.6 [expr {$half eq "p" ? 26.6 : 24.8}] 100.5
    gate_stub XNgate_$half $sink_x [dict get $track_y nbias]

    # place the PMOS row
    set offsets {33.5 40.2 42.6 45.6}
    lassign [lmap value $offsets {expr {$side * $value}}] out_x diode_x return_x mirror_x
    mos XPout_$half sg13_lv_pmos 2 0.13 20 $out_x 113.0 bottom gate_$half vdd out_$half
    mos XPgate_$half sg13_lv_pmos 2 0.13 1 $diode_x 113.0 bottom gate_$half vdd gate_$half
    mos XPreturn_$half sg13_lv_pmos 4 1 1 $return_x 111.0 bottom replica_$half vdd gate_$half
    mos XPreplica_$half sg13_lv_pmos 4 1 1 $mirror_x 111.0 bottom replica_$half vdd replica_$half
    diode XPgate_$half 1
    diode XPreplica_$half 1
    foreach name [list XPout_$half XPgate_$half XPreturn_$half XPreplica_$half] {
        to_rail $name 0 116.4
    }
    strap out_$half XPout_$half 0.35 1.65 [expr {$side * 28.1}] [expr {$side * 39.0}]
    wire metal3 gate_$half [expr {$side * 28.2}] 112.55 [expr {$side * 45.0}] 113.0
    wire metal3 replica_$half [expr {$side * 40.6}] 110.55 [expr {$side * 46.5}] 111.0

    # join the output stage
    vwire metal4 out_$half [expr {$side * 38.0}] 2.0 92.0 $top_edge
    vwire metal4 replica_$half $replica_x 0.6 91.0 111.0
    vwire metal4 gate_$half $sink_x 0.6 93.5 136.5
}
hwire metal3 nbias [dict get $track_y nbias] 0.5 -45.0 45.0

# place the common-mode amplifier
foreach {name w l nf x gate even odd} {
    XNen 2 1 1 -14.8 nbias vss enable_n
    XNnbias 4 1 1 -12.0 nbias vss nbias
    XNcm_tail 4 1 4 -7.0 nbias vss cmfb_tail
    XNsense_a 8 0.5 1 -2.7 sense sense_drain cmfb_tail
    XNref_a 8 0.5 1 -0.9 ref cmfb_tail ref_drain
    XNref_b 8 0.5 1 0.9 ref ref_drain cmfb_tail
    XNsense_b 8 0.5 1 2.7 sense cmfb_tail sense_drain
} {
    mos $name sg13_lv_nmos $w $l $nf $x $nmos_bottom top $gate $even $odd
    if {$even eq "vss"} {
        to_rail $name 0 88.4
    }
    gate_stub $name $x [dict get $track_y $gate]
}
diode XNnbias 1
strap enable_n XNen 0.5 1.5 -15.7 -13.9
strap cmfb_tail XNcm_tail 1.0 2.0 -9.95 3.3
strap sense_drain XNsense_a 3.5 4.5 -3.3 3.3
strap ref_drain XNsense_a 6.0 7.0 -3.3 3.3
hwire metal3 sense [dict get $track_y sense] 0.5 -5.0 3.2
hwire metal3 ref [dict get $track_y ref] 0.5 -1.4 5.0
hwire metal3 enable_n [dict get $track_y enable_n] 0.5 -89.8 -14.5

foreach {name w l x bottom gate even odd} {
    XPsupply 4 0.13 -14.8 111.0 enable_n vdd cmfb_supply
    XPsense 8 0.5 -2.7 107.0 sense_drain vdd sense_drain
    XPref 8 0.5 -0.9 107.0 ref_drain vdd ref_drain
    XPcmfb 8 0.5 0.9 107.0 ref_drain vdd cmfb
} {
    mos $name sg13_lv_pmos $w $l 1 $x $bottom bottom $gate $even $odd
    to_rail $name 0 116.4
}
diode XPsense 1
diode XPref 1
wire metal3 sense_drain -3.4 106.55 -2.0 107.0
wire metal3 ref_drain -1.6 106.55 1.6 107.0
wire metal3 enable_n -15.4 110.55 -14.2 111.0
strap cmfb XPcmfb 3.0 4.0 0.9 1.7
strap cmfb_supply XPsupply 2.5 3.5 -15.3 -14.2
vwire metal4 sense_drain -2.7 0.6 93.5 107.0
vwire metal4 ref_drain 0.0 0.6 96.0 107.0
vwire metal4 cmfb 1.3 0.6 86.0 111.0
vwire metal4 enable_n -14.8 0.6 90.5 111.0
vwire metal4 cmfb_supply -14.8 0.6 113.5 204.2
vwire metal4 sense -4.5 0.6 103.1 121.2
vwire metal4 ref 4.5 0.6 103.9 122.2
vwire metal4 vss 7.5 0.6 88.0 120.4
bus_tap vss 7.5 88.4
vwire metal4 ref_tap -17.5 0.6 66.0 263.0

# lay the output rows' rails
# They carry up to 1 mA a side, so each is doubled on Metal2.
ptap_strip -86.0 88.0 86.0 88.8
rect nwell -83.0 106.0 83.0 117.6
ntap_strip -82.5 116.0 82.5 116.8
foreach {net low high} {vss 87.6 89.2 vdd 115.8 117.6} {
    set x_end [expr {$net eq "vss" ? 86.0 : 82.5}]
    rect metal1 -$x_end $low $x_end $high
    wire metal2 $net -$x_end $low $x_end $high
    set middle [expr {($low + $high) / 2.0}]
    rect via1 [expr {-$x_end + 0.3}] [expr {$middle - 0.3}] [expr {$x_end - 0.3}] [expr {$middle + 0.3}]
}
foreach side {-1 1} {
    bus_tap vss [expr {$side * $vss_bus}] 88.4
    bus_tap vdd [expr {$side * $vdd_bus}] 116.4
}

# place the enable resistor
# Segment k meets segment k + 1 at the joint ren_k, at the bottom for even k and at the top for
# odd k, so both ends of the chain are at the top.
set segments 20
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {-89.5 - 1.6 * $k}]
    set before [expr {$k == 0 ? "enable_n" : "ren_[expr {$k - 1}]"}]
    set after [expr {$k == $segments - 1 ? "vdd" : "ren_$k"}]
    if {$k % 2} {
        resistor XRen_$k 0.5 97 $x 55.5 $before $after
    } else {
        resistor XRen_$k 0.5 97 $x 55.5 $after $before
    }
}
for {set k 0} {$k < $segments - 1} {incr k} {
    set x [expr {-89.5 - 1.6 * $k}]
    set head [expr {$k % 2 ? 104.24 : 6.76}]
    wire metal2 ren_$k [expr {$x - 1.6 - 0.18}] [expr {$head - 0.185}] [expr {$x + 0.18}] [expr {$head + 0.185}]
}
head_stub enable_n -89.5 104.24 [dict get $track_y enable_n] 0.18
set outer_x [expr {-89.5 - 1.6 * ($segments - 1)}]
head_stub vdd $outer_x 104.24 106.4 0.18
hwire metal3 vdd 106.4 0.45 [expr {$outer_x - 0.3}] -78.25

# place the replica filter capacitors
foreach side {-1 1} half {p n} {
    set x [expr {$side * 62.4}]
    mim XCreplica_$half 26 26 $x 102.2 replica_$half vdd
    top_tab replica_$half [expr {$side * 49.8}] 109.0 [expr {$side * 40.4}]
    wire metal5 vdd [expr {$side * 75.0}] 99.0 [expr {$side * 80.8}] 101.0
}

# place the coupling and Miller capacitors
# The Miller capacitor is two units, since the kit allows at most 5625 um2 in one MIM (MIM.g).
foreach side {-1 1} half {p n} {
    mim XCab_$half 52 52 [expr {$side * 96.0}] 147.6 first_$half gate_$half
    wire metal5 gate_$half [expr {$side * 69.4}] 134.0 [expr {$side * 44.0}] 136.5
    top_tab first_$half [expr {$side * 70.2}] 160.0 [expr {$side * 55.0}]

    set x [expr {$side * 56.0}]
    resistor XRz_$half 4 4.2 $x 168.4 first_$half zero_$half
    wire metal3 first_$half [expr {$x - 1.0}] 165.2 [expr {$x + 1.0}] 166.5
    wire metal3 zero_$half [expr {$x - 1.0}] 170.4 [expr {$x + 1.0}] 171.6
    vwire metal4 zero_$half $x 1.0 170.4 177.5
    wire metal5 zero_$half [expr {$x - 1.5}] 175.5 [expr {$x + 1.5}] 177.5
    wire metal6 zero_$half [expr {$x - 1.5}] 175.5 [expr {$x + 1.5}] 184.5

    foreach y {211.8 270.4} unit {a b} {
        mim XCc_${half}_$unit 80 56.4 [expr {$side * 82.0}] $y zero_$half out_$half
        wire metal5 out_$half [expr {$side * 41.4}] [expr {$y - 1.5}] [expr {$side * 36.8}] [expr {$y + 1.5}]
    }
    wire metal6 zero_$half [expr {$side * 121.0}] 235.0 [expr {$side * 118.0}] 246.0
}

# place the common-mode dividers
set body_bottom 124.0
foreach {name w l x low high} {
    XRlo_p 0.5 78 -6.4 sense out_p
    XRhi_p 0.5 78 -4.8 sense cmfb_supply
    XRlo_ref_p 0.5 78 -3.2 ref ref_tap
    XRhi_ref_p 0.5 78 -1.6 ref cmfb_supply
    XRbot 1 65.5 0.0 vss ref_tap
    XRhi_ref_n 0.5 78 1.6 ref cmfb_supply
    XRlo_ref_n 0.5 78 3.2 ref ref_tap
    XRhi_n 0.5 78 4.8 sense cmfb_supply
    XRlo_n 0.5 78 6.4 sense out_n
} {
    resistor $name $w $l $x [expr {$body_bottom + $l / 2.0}] $low $high
    set half [expr {$w / 2.0 - 0.07}]
    head_stub $low $x [expr {$body_bottom - 0.24}] [dict get {vss 120.2 sense 121.0 ref 122.0} $low] $half
    head_stub $high $x [expr {$body_bottom + $l + 0.24}] [dict get {out_p 203.2 out_n 203.2 cmfb_supply 204.0 ref_tap 204.8} $high] $half
}

# join the dividers' ends
hwire metal3 vss 120.2 0.45 -0.3 7.8
hwire metal3 sense 121.0 0.45 -21.8 21.8
hwire metal3 ref 122.0 0.45 -19.8 19.8
hwire metal3 out_p 203.2 0.45 -38.9 -6.2
hwire metal3 out_n 203.2 0.45 6.2 38.9
hwire metal3 cmfb_supply 204.0 0.45 -15.1 5.0
hwire metal3 ref_tap 204.8 0.45 -17.8 17.8

# place the divider capacitors
foreach side {-1 1} half {p n} {
    set x [expr {$side * 9.6}]
    set outer [expr {$side * 15.4}]
    set plate [expr {$side * 16.2}]
    foreach {name y top bottom} [list \
        XClo_$half 213.0 out_$half sense \
        XChi_$half 228.2 sense cmfb_supply \
        XChi_ref_$half 243.4 ref cmfb_supply \
        XClo_ref_$half 258.6 ref_tap ref] {
        mim $name 12 12 $x $y $top $bottom
        set top_y [expr {$y + 3.5}]
        set bottom_y [expr {$y - 3.5}]
        switch $top {
            out_p - out_n {top_tab $top $outer $top_y [expr {$side * 39.0}]}
            sense {top_tab $top $outer $top_y [expr {$side * 22.0}]}
            ref {top_tab $top $outer $top_y [expr {$side * 20.1}]}
            ref_tap {top_tab $top $outer $top_y [expr {$side * 18.3}]}
        }
        switch $bottom {
            sense {wire metal5 $bottom $plate [expr {$bottom_y - 0.75}] [expr {$side * 21.8}] [expr {$bottom_y + 0.75}]}
            ref {wire metal5 $bottom $plate [expr {$bottom_y - 0.75}] [expr {$side * 19.8}] [expr {$bottom_y + 0.75}]}
            cmfb_supply {wire metal5 $bottom [expr {$side * 3.0}] [expr {$bottom_y - 0.75}] [expr {$side * -0.5}] [expr {$bottom_y + 0.75}]}
        }
    }
    vwire metal4 sense [expr {$side * 21.5}] 0.6 120.8 232.6
    vwire metal4 ref [expr {$side * 19.5}] 0.6 121.8 255.9
}
vwire metal4 ref_tap 17.5 0.6 204.5 263.0
vwire metal4 cmfb_supply 0.0 0.6 203.8 240.7

# label the ports
pin in_p metal4 -3.0 0.0 -2.0 0.6
pin in_n metal4 2.0 0.0 3.0 0.6
pin vss metal4 [expr {-$vss_bus - 1.5}] 0.0 [expr {-$vss_bus + 1.5}] 0.6
pin vdd metal4 [expr {-$vdd_bus - 1.5}] 0.0 [expr {-$vdd_bus + 1.5}] 0.6
pin bias metal3 -122.6 52.4 -122.0 53.0
pin out_p metal4 -39.0 [expr {$top_edge - 0.6}] -37.0 $top_edge
pin out_n metal4 37.0 [expr {$top_edge - 0.6}] 39.0 $top_edge

# join the crossings and check the spacing
join_wires
set faults [check_spacing]
if {[llength $faults]} {
    foreach fault $faults {
        puts "opamp: spacing $fault"
    }
    file delete -force $output
    exit 1
}

# write the layout
save opamp
gds write $output

add_extblock $output
puts "opamp: wrote $output"
quit -noprompt
