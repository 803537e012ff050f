# Leaf drawing helpers

# Work in microns
# Every coordinate in the drawing scripts is a bare number in um, so set the
# units here rather than rely on the kit's magicrc.
units microns

# Choose the output folder
# Write into $LEAF_OUT where that is set, or else beside the drawing scripts.
set leaf_out [file dirname [file normalize [info script]]]
if {[info exists env(LEAF_OUT)]} {set leaf_out [file normalize $env(LEAF_OUT)]}

# Name the drawing script
# Call it only while a drawing script runs. Once this file has been sourced,
# info script names that script, not this file.
proc leaf_script {} {
    return [file tail [info script]]
}

# Report progress under the script's name
proc say {text} {
    puts "[file rootname [leaf_script]]: $text"
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Label a port at the centre of a rectangle
proc pin {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Stamp the outline and generator, then save
proc save_cell {cell x0 y0 x1 y1} {
    property FIXED_BBOX $x0 $y0 $x1 $y1
    property generated_by layout/leaf/[leaf_script]
    select clear
    set path [file join $::leaf_out $cell.mag]
    save $path
    say "wrote $path"
}
