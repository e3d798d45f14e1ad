# Bias layout

# Six rows of devices stand in three pairs, each pair facing across the channel of its gate
# lines: the op-amp output row under the start-up and enable row, the beta multiplier's NMOS
# array in two rows, and the PMOS rows in one well. Every source and drain column runs on Metal2
# away from its gate bar to a Metal3 line of its own net in the channel beyond, and every gate
# bar sends one Metal2 stub to its line in the gate channel. Lines that leave a channel reach
# Metal4 trunks right of the rows, and a via goes in wherever a wire crosses a wire of its own
# net on the next layer. The long resistors lie under the rows with their own line channel, and
# the capacitors stand in a column right of the trunks. Ports leave at the left edge.
#
# XMN1 (A), XMN2 (B) and XNsense (S) are units of four 2.5 um fingers in two rows, BBSABB over
# BBASBB between dummies, so A, B and S each share the array's centre. XMO1 follows the lower
# row with the same fingers. XMP1 and XMP2 are 5 um finger pairs, ABBA, and XPdiode and
# XPreturn 2 um fingers, ABBA, each between dummies. XNdrive (A) and the fingers of XMO2 (B)
# and XMO3 (C) stand BCBCACBCB between dummies.
#
# Lines are 0.4 um of Metal3 and trunks 0.5 um of Metal4. The vss trunk carries the most
# current, about 0.2 mA, and the gm_bias line the Gm's reference of about 60 uA.

source [file join [file dirname [file normalize [info script]]] drawing.tcl]
set output [enter_output_folder bias]

# start from an empty cell, never from an earlier run's file
file delete -force bias.mag
load bias -silent
units microns
snap internal

# wiring records
# Each record is layer, net and box. Vias go only between recorded wires.
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# vias between crossing wires of one net
# A crossing wider than 0.8 um both ways takes vias over 0.8 um of its height only. TopVia1
# keeps 0.35 um inside the crossing for the TopMetal1 enclosure.
proc join_wires {} {
    global wires
    foreach {lower upper via margin} {metal1 metal2 via1 0 metal2 metal3 via2 0 metal3 metal4 via3 0 \
            metal4 metal5 via4 0 metal5 metal6 via5 0.35} {
        set below [lsearch -all -inline -index 0 $wires $lower]
        set above [lsearch -all -inline -index 0 $wires $upper]
        set least [expr {$via eq "via5" ? 0.62 : 0.2}]
        foreach a $below {
            lassign $a - net ax1 ay1 ax2 ay2
            foreach b $above {
                lassign $b - b_net bx1 by1 bx2 by2
                if {$net ne $b_net} {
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

# Lines are collected first and drawn at the end, each as long as its connections.
set spans [dict create]
proc line_reach {key x1 x2} {
    global spans
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] old_left old_right
        set left [expr {min($left, $old_left)}]
        set right [expr {max($right, $old_right)}]
    }
    dict set spans $key [list $left $right]
}

# channels
# A channel lists its lines' nets from the bottom up, 0.8 um apart, and maps each net to its
# centre line. It returns the centre line of its last net.
set pitch_line 0.8
set channels [dict create]
proc channel {name first nets} {
    global channels pitch_line
    set y $first
    foreach net $nets {
        dict set channels $name $net $y
        set y [expr {$y + $pitch_line}]
    }
    return [expr {$y - $pitch_line}]
}

proc line_y {name net} {
    global channels
    return [dict get $channels $name $net]
}

# transistor cells
# Each gate bar is on one side only. Columns of a long device are cut back from the bar to keep
# 0.21 um of Metal2, and devices under 0.6 um wide get no Metal2 columns at all, since the
# generator's would come within 0.11 um of the bar.
proc device_cell {model w l nf side} {
    global device_cells
    set key "$model $w $l $nf $side"
    if {![info exists device_cells($key)]} {
        set top [expr {$side eq "top" ? 1 : 0}]
        set cover 100
        if {$w < 0.6} {
            set cover 0
        } elseif {$l >= 0.42} {
            set cover [expr {int(100 * (1 - 0.26 / ($w - 0.06)))}]
        }
        set device_cells($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
            conn_gates 1 topc $top botc [expr {1 - $top}] viasrc $cover viadrn $cover]
    }
    return $device_cells($key)
}

# place one row
# Side top puts the gate bars on top, facing the gate channel above, and the source and drain
# lines in the channel below; side bottom is its mirror image. Edge is the y of the diffusion
# edge on the bar side, shared by the row. Each device is a name, model, finger width, length,
# fingers and the nets of its gate, even columns and odd columns; a dummy has all three on one
# net and ties them under a Metal2 plate. Stubs move from the device centre by offset, toward
# the bar's end, so that the stubs of two facing rows never meet.
proc place_row {side edge x gap devices sd_channel gate_channel offset} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    foreach device $devices {
        lassign $device name model w l nf gate even odd
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0}]
        set x [expr {$x + $half + 0.15}]
        if {$side eq "top"} {
            set bottom [expr {$edge - $w}]
        } else {
            set bottom $edge
        }
        set top [expr {$bottom + $w}]
        set centre [expr {$bottom + $w / 2.0}]
        box values 0 0 0 0
        getcell [device_cell $model $w $l $nf $side] child 0 0 parent ${x}um \
            [expr {$centre + $sign * 0.095}]um
        identify $name

        # run each column to its line
        for {set c 0} {$c <= $nf} {incr c} {
            set cx [expr {$x - $half + $c * $pitch}]
            set net [expr {$c % 2 ? $odd : $even}]
            set target [line_y $sd_channel $net]
            set far [expr {$target - $sign * 0.2}]
            if {$w < 0.6} {
                # leave the Metal1 column beyond the diffusion and change to Metal2 there
                set landing [expr {$side eq "top" ? $bottom - 0.7 : $top + 0.7}]
                wire metal1 $net [expr {$cx - 0.13}] $centre [expr {$cx + 0.13}] [expr {$landing - $sign * 0.25}]
                wire metal2 $net [expr {$cx - 0.1}] [expr {$landing + $sign * 0.25}] [expr {$cx + 0.1}] $far
            } else {
                wire metal2 $net [expr {$cx - 0.1}] $centre [expr {$cx + 0.1}] $far
            }
            line_reach $sd_channel/$net [expr {$cx - 0.2}] [expr {$cx + 0.2}]
        }

        # fill the gate bar out to its whole outline, so that no notch is left beside a stub
        if {$side eq "top"} {
            rect metal2 [expr {$x - $half}] [expr {$top + 0.075}] [expr {$x + $half}] [expr {$top + 0.365}]
        } else {
            rect metal2 [expr {$x - $half}] [expr {$bottom - 0.365}] [expr {$x + $half}] [expr {$bottom - 0.075}]
        }

        if {$gate eq $even && $gate eq $odd} {
            # tie the dummy's columns to its gate bar
            if {$side eq "top"} {
                wire metal2 $gate [expr {$x - $half - 0.1}] [expr {$top - 1.0}] [expr {$x + $half + 0.1}] [expr {$top + 0.365}]
            } else {
                wire metal2 $gate [expr {$x - $half - 0.1}] [expr {$bottom - 0.365}] [expr {$x + $half + 0.1}] [expr {$bottom + 1.0}]
            }
        } else {
            # run a stub from the gate bar to its line
            set shift [expr {$offset < 0 ? -min(-$offset, $half - 0.15) : min($offset, $half - 0.15)}]
            set sx [expr {$x + $shift}]
            set target [line_y $gate_channel $gate]
            if {$side eq "top"} {
                wire metal2 $gate [expr {$sx - 0.15}] [expr {$top + 0.075}] [expr {$sx + 0.15}] [expr {$target + 0.2}]
            } else {
                wire metal2 $gate [expr {$sx - 0.15}] [expr {$target - 0.2}] [expr {$sx + 0.15}] [expr {$bottom - 0.075}]
            }
            line_reach $gate_channel/$gate [expr {$sx - 0.2}] [expr {$sx + 0.2}]
        }
        set x [expr {$x + $half + 0.15 + $gap}]
    }
    return [expr {$x - $gap}]
}

# tap rails
# A rail is 1 um of tap under 0.8 um of Metal1, with the line of its net over it.
proc tap_rail {kind net x1 x2 y} {
    rect $kind $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    wire metal1 $net $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# devices by row, each a name, model, finger width, length, fingers, gate, even and odd nets
set op_unit {sg13_lv_nmos 2.5 4 1}
set op_row {}
lappend op_row [concat DO_left $op_unit vss vss vss]
foreach {name drain} {XMO2_1 tia_i_mirror XMO3_1 tia_q_mirror XMO2_2 tia_i_mirror XMO3_2 tia_q_mirror \
        XNdrive flat_return XMO3_3 tia_q_mirror XMO2_3 tia_i_mirror XMO3_4 tia_q_mirror XMO2_4 tia_i_mirror} {
    lappend op_row [concat $name $op_unit flat_bias vss $drain]
}
lappend op_row [concat DO_right $op_unit vss vss vss]
set op_switches {
    {XMS2 sg13_lv_nmos 2 0.13 1 en tia_i_mirror tia_i_bias}
    {XMS3 sg13_lv_nmos 2 0.13 1 en tia_q_mirror tia_q_bias}
}

set start_row {
    {XMNK sg13_lv_nmos 2.5 1 4 nbias vss kick}
    {XMS sg13_lv_nmos 1 1 1 kick vss pbias}
    {XMNKE sg13_lv_nmos 0.5 0.13 1 en_b vss kick}
    {XMNE sg13_lv_nmos 1 0.13 1 en_b vss nbias}
    {XNhold sg13_lv_nmos 1 0.13 1 en_b vss flat_bias}
    {XMNI sg13_lv_nmos 0.5 0.13 1 en vss en_b}
}

set mirror_unit {sg13_lv_nmos 2.5 1 4}
set mirror_dummy {sg13_lv_nmos 2.5 1 2}
set mirror_nets {
    A {nbias vss nbias}
    B {nbias degen pbias}
    S {flat_reference flat_source flat_bias}
}
proc mirror_row {row pattern} {
    global mirror_unit mirror_dummy mirror_nets
    set devices [list [concat DM_${row}_left $mirror_dummy vss vss vss]]
    set k 1
    foreach unit $pattern {
        set name [dict get {A XMN1 B XMN2 S XNsense} $unit]_${row}_$k
        lappend devices [concat $name $mirror_unit [dict get $mirror_nets $unit]]
        incr k
    }
    lappend devices [concat DM_${row}_right $mirror_dummy vss vss vss]
    return $devices
}
set mirror_lower [mirror_row lower {B B S A B B}]
set mirror_upper [mirror_row upper {B B A S B B}]
set mirror_outputs {
    {XMO1 sg13_lv_nmos 2.5 1 11 nbias vss gm_mirror}
    {XMS1 sg13_lv_nmos 2.5 0.13 2 en gm_mirror gm_bias}
}

set pmos_unit {sg13_lv_pmos 5 1 2}
set return_unit {sg13_lv_pmos 2 1 1}
set pmos_row [list [concat DP_left $pmos_unit vdd vdd vdd]]
foreach {name drain} {XMP1_1 nbias XMP2_1 pbias XMP2_2 pbias XMP1_2 nbias} {
    lappend pmos_row [concat $name $pmos_unit pbias vdd $drain]
}
lappend pmos_row [concat DP_right $pmos_unit vdd vdd vdd]
set feed_row {{XPfeed sg13_lv_pmos 1 1 1 pbias vdd flat_bias}}
set return_row [list [concat DR_left $return_unit vdd vdd vdd]]
foreach {name drain} {XPdiode_1 flat_return XPreturn_1 flat_reference XPreturn_2 flat_reference XPdiode_2 flat_return} {
    lappend return_row [concat $name $return_unit flat_return vdd $drain]
}
lappend return_row [concat DR_right $return_unit vdd vdd vdd]

set clamp_row {
    {XMPK sg13_lv_pmos 0.3 20 1 en_b vdd kick}
    {XMPE sg13_lv_pmos 1 0.13 1 en vdd pbias}
    {XMPI sg13_lv_pmos 1 0.13 1 en vdd en_b}
}

# floorplan in y, from the resistors up
# Resistor rings hang from ring_top. Every channel starts 1.5 um from the diffusion on the
# column side and 1.2 um from it on the bar side.
set ring_top 22.4
set y [channel resistor [expr {$ring_top + 1.0}] {degen flat_reference flat_source}]
set y [channel op_low [expr {$y + 1.6}] {vss tia_q_bias tia_i_bias tia_q_mirror tia_i_mirror flat_return}]
set op_edge [expr {$y + 1.5 + 2.5}]
set y [channel op_gate [expr {$op_edge + 1.2}] {flat_bias en nbias kick en_b}]
set start_edge [expr {$y + 1.2}]
set y [channel start_high [expr {$start_edge + 2.5 + 1.5}] {kick pbias nbias flat_bias en_b vss}]
set y [channel mirror_low $y {vss gm_bias gm_mirror flat_source degen flat_bias nbias pbias}]
set mirror_lower_edge [expr {$y + 1.5 + 2.5}]
set y [channel mirror_gate [expr {$mirror_lower_edge + 1.2}] {en flat_reference nbias}]
set mirror_upper_edge [expr {$y + 1.2}]
set y [channel mirror_high [expr {$mirror_upper_edge + 2.5 + 1.5}] {pbias nbias flat_bias degen flat_source vss}]
set y [channel pmos_low [expr {$y + 3.2}] {vdd flat_reference flat_return flat_bias pbias nbias}]
set pmos_edge [expr {$y + 1.5 + 5.0}]
set y [channel pmos_gate [expr {$pmos_edge + 1.2}] {pbias flat_return en_b en}]
set clamp_edge [expr {$y + 1.2}]
set y [channel clamp_high [expr {$clamp_edge + 1.0 + 1.5}] {kick pbias en_b vdd}]

# place the rows
set row_left 3.0
set gap 0.8
set x [place_row top $op_edge $row_left $gap $op_row op_low op_gate 0]
set op_right [place_row top $op_edge [expr {$x + 2.0}] $gap $op_switches op_low op_gate 0]
set start_right [place_row bottom $start_edge $row_left 1.5 $start_row start_high op_gate 0]
set x [place_row top $mirror_lower_edge $row_left $gap $mirror_lower mirror_low mirror_gate -1.5]
set mirror_right [place_row top $mirror_lower_edge [expr {$x + 2.0}] $gap $mirror_outputs mirror_low mirror_gate -1.5]
place_row bottom $mirror_upper_edge $row_left $gap $mirror_upper mirror_high mirror_gate 1.5
set x [place_row top $pmos_edge $row_left $gap $pmos_row pmos_low pmos_gate 0]
set x [place_row top $pmos_edge [expr {$x + 2.0}] $gap $feed_row pmos_low pmos_gate 0]
set pmos_right [place_row top $pmos_edge [expr {$x + 2.0}] $gap $return_row pmos_low pmos_gate 0]
set clamp_right [place_row bottom $clamp_edge $row_left 1.5 $clamp_row clamp_high pmos_gate 0]
set rows_right [expr {max($op_right, $start_right, $mirror_right, $pmos_right, $clamp_right)}]

# substrate rails under the vss lines, and the PMOS well with its vdd rails
set rail_right [expr {$rows_right + 1.0}]
foreach name {op_low start_high mirror_high} {
    tap_rail ptap vss 1.0 $rail_right [line_y $name vss]
}
set well_right [expr {max($pmos_right, $clamp_right) + 1.5}]
set well_low [expr {[line_y pmos_low vdd] - 1.1}]
set well_high [expr {[line_y clamp_high vdd] + 1.1}]
rect nwell 1.0 $well_low $well_right $well_high
foreach name {pmos_low clamp_high} {
    tap_rail ntap vdd 1.6 [expr {$well_right - 0.6}] [line_y $name vdd]
}

# resistors
# XRsource and XRreference are straight segments of 20 um side by side in one guard ring, joined
# in series on Metal2 at alternate ends, and XR1 is one segment. The vss end of each resistor
# and its ring meet on Metal1, and the ring reaches the rail above on Metal1.
set resistors {
    XRsource 0.5 20 10 flat_source
    XRreference 0.5 20 8 flat_reference
    XR1 1 7.45 1 degen
}
set x $row_left
foreach {name w l count net} $resistors {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $count bar 0]
    set pitch [expr {$w + 0.48}]
    set ring_half [expr {($count - 1) * $pitch / 2.0 + $w / 2.0 + 0.74}]
    set ring_height [expr {$l / 2.0 + 1.17}]
    set cx [expr {$x + $ring_half}]
    set cy [expr {$ring_top - $ring_height}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    identify $name
    set head [expr {$l / 2.0 + 0.24}]
    set pad [expr {$w / 2.0 - 0.07}]

    # join the segments in series
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$cx + ($k - ($count - 1) / 2.0) * $pitch - $pad}]
        set x2 [expr {$x1 + $pitch + 2 * $pad}]
        set hy [expr {$k % 2 ? $cy + $head : $cy - $head}]
        rect metal2 $x1 [expr {$hy - 0.185}] $x2 [expr {$hy + 0.185}]
    }

    # run the first segment's top head to its line
    set sx [expr {$cx - ($count - 1) / 2.0 * $pitch}]
    set target [line_y resistor $net]
    wire metal2 $net [expr {$sx - 0.15}] [expr {$cy + $head - 0.185}] [expr {$sx + 0.15}] [expr {$target + 0.2}]
    line_reach resistor/$net [expr {$sx - 0.2}] [expr {$sx + 0.2}]

    # tie the last segment's free head to the ring
    # The free head of a narrow segment gets more Metal2, since its pad alone is under the least
    # area.
    set ex [expr {$cx + ($count - 1) / 2.0 * $pitch}]
    set ring_edge [expr {$ring_height - 0.1}]
    if {$count % 2} {
        rect metal1 [expr {$ex - 0.2}] [expr {$cy - $ring_edge}] [expr {$ex + 0.2}] [expr {$cy - $head + 0.1}]
    } else {
        rect metal1 [expr {$ex - 0.2}] [expr {$cy + $head - 0.1}] [expr {$ex + 0.2}] [expr {$cy + $ring_edge}]
        rect metal2 [expr {$ex - $pad}] [expr {$cy + $head - 0.185}] [expr {$ex + $pad}] [expr {$cy + $head + 0.3}]
    }

    # tie the ring to the rail
    set rail_y [line_y op_low vss]
    rect metal1 [expr {$cx - $ring_half + 0.1}] [expr {$ring_top - 0.3}] [expr {$cx - $ring_half + 0.6}] [expr {$rail_y - 0.3}]
    set x [expr {$cx + $ring_half + 1.5}]
}

# trunks
# Every net that leaves its channel has a Metal4 trunk right of the rows.
set trunk_nets {flat_return flat_reference flat_source degen kick en_b en flat_bias nbias pbias vss vdd}
set trunk_left [expr {$rail_right + 1.5}]
set trunk_pitch 1.0
set trunk_x [dict create]
set k 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$trunk_left + $k * $trunk_pitch}]
    incr k
}
set trunk_right [expr {$trunk_left + ($k - 1) * $trunk_pitch}]

# capacitors
# The capacitors stand in a column right of the trunks. A bottom plate reaches its trunk on
# Metal5. A top plate steps down from TopMetal1 beside its capacitor and reaches its trunk on
# Metal5 too.
set capacitors {
    XCflat 26 flat_bias vss
    XCN 25 nbias vss
    XCP 25 vdd pbias
}
set cap_x [expr {$trunk_right + 5.0 + 13.6}]
set y 0.0
set tab_y [dict create]
foreach {name size top_net bottom_net} $capacitors {
    set plate [expr {$size / 2.0 + 0.6}]
    set top_plate [expr {$size / 2.0 - 0.2}]
    set cy [expr {$y + $plate}]
    box values 0 0 0 0
    getcell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size] child 0 0 parent ${cap_x}um ${cy}um
    identify $name

    # bottom plate to its trunk
    set ty [expr {$cy - 6.0}]
    set tx [dict get $trunk_x $bottom_net]
    wire metal5 $bottom_net [expr {$tx - 0.25}] [expr {$ty - 0.5}] [expr {$cap_x - $plate + 1.0}] [expr {$ty + 0.5}]
    dict lappend tab_y $bottom_net $ty

    # top plate to its trunk
    set ty [expr {$cy + 6.0}]
    set tx [dict get $trunk_x $top_net]
    set landing [expr {$cap_x - $plate - 2.5}]
    wire metal6 $top_net [expr {$landing - 1.5}] [expr {$ty - 1.5}] [expr {$cap_x - $top_plate + 2.0}] [expr {$ty + 1.5}]
    wire metal5 $top_net [expr {$landing - 1.5}] [expr {$ty - 1.5}] [expr {$landing + 1.5}] [expr {$ty + 1.5}]
    wire metal5 $top_net [expr {$tx - 0.25}] [expr {$ty - 0.5}] $landing [expr {$ty + 0.5}]
    dict lappend tab_y $top_net $ty
    set y [expr {$cy + $plate + 3.0}]
}

# ports leave at the left edge
set ports {
    tia_q_bias op_low
    tia_i_bias op_low
    en op_gate
    vss start_high
    gm_bias mirror_low
    vdd pmos_low
}
foreach {net name} $ports {
    line_reach $name/$net 0.0 1.0
}

# extend the lines to their trunks
dict for {name lines} $channels {
    dict for {net y} $lines {
        if {[dict exists $trunk_x $net] && [dict exists $spans $name/$net]} {
            set tx [dict get $trunk_x $net]
            line_reach $name/$net [expr {$tx - 0.25}] [expr {$tx + 0.25}]
        }
    }
}

# draw the lines
dict for {key span} $spans {
    lassign [split $key /] name net
    set y [line_y $name $net]
    lassign $span left right
    wire metal3 $net $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# draw the trunks
foreach net $trunk_nets {
    set low 1e9
    set high -1e9
    dict for {name lines} $channels {
        if {[dict exists $lines $net] && [dict exists $spans $name/$net]} {
            set y [dict get $lines $net]
            set low [expr {min($low, $y - 0.2)}]
            set high [expr {max($high, $y + 0.2)}]
        }
    }
    if {[dict exists $tab_y $net]} {
        foreach y [dict get $tab_y $net] {
            set low [expr {min($low, $y - 0.5)}]
            set high [expr {max($high, $y + 0.5)}]
        }
    }
    set tx [dict get $trunk_x $net]
    wire metal4 $net [expr {$tx - 0.25}] $low [expr {$tx + 0.25}] $high
}

join_wires

# label the ports
foreach {net name} $ports {
    set y [line_y $name $net]
    pin $net metal3 0.0 [expr {$y - 0.2}] 0.8 [expr {$y + 0.2}]
}

# write the layout
save bias
gds write $output

add_extblock $output
puts "bias: wrote $output"
quit -noprompt
