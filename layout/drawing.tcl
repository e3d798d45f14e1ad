# Drawing helpers

# work in the output folder so that Magic's own files stay out of the sources
proc enter_output_folder {cell} {
    global argv
    set output [lindex $argv end]
    if {![string match *.gds $output]} {
        set output build/layout/$cell.gds
    }
    set output [file normalize $output]
    file mkdir [file dirname $output]
    cd [file dirname $output]
    return $output
}

# draw a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# add the EXTBlock layer that Magic leaves out of rppd resistors
set extblock_script [file join [file dirname [file dirname [file normalize [info script]]]] scripts add_extblock.py]
proc add_extblock {output} {
    global extblock_script
    puts [exec klayout -b -r $extblock_script -rd gds=$output]
}
