# Tiles ldo_core from the layout parameters

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tile_core.tcl
# It reads build/ldo/layout.tcl, or $LAYOUT_PARAMETERS where that is set, and writes
# ldo_core.mag into build/layout and ldo_core.gds into build/gds, or into $LAYOUT_OUT.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladex floorplan.tcl]

proc say {text} {
    puts "tile_core: $text"
}

# Stop with a message and a failing status
proc refuse {text} {
    puts "tile_core: $text"
    exit 1
}

# Choose the input and output
set parameters [file join $root build ldo layout.tcl]
if {[info exists env(LAYOUT_PARAMETERS)]} {set parameters [file normalize $env(LAYOUT_PARAMETERS)]}
set magOut [file join $root build layout]
set gdsOut [file join $root build gds]
if {[info exists env(LAYOUT_OUT)]} {
    set magOut [file normalize $env(LAYOUT_OUT)]
    set gdsOut $magOut
}
set leaf [file join $here leaf]

# Plan from the parameters
if {[catch {::ladex::floorplan::readLayout $parameters} layout]} {refuse $layout}
if {[catch {::ladex::floorplan::plan $layout $leaf} plan]} {refuse $plan}
set array [dict get $plan array]
say "pass array of [dict get $array rows] rows of [dict get $array columns] fingers, [dict get $array m8] of them M8"

# Start an empty cell
units microns
drc off
crashbackups stop
addpath $leaf
load ldo_core -force
select top cell
erase *

# Draw the plan
set placed 0
set painted 0
foreach command [dict get $plan commands] {
    switch -- [lindex $command 0] {
        use {
            lassign $command - cell name x y orientation
            box values $x $y $x $y
            if {$orientation eq ""} {getcell $cell} else {getcell $cell $orientation}
            identify $name
            incr placed
        }
        paint {
            lassign $command - layer x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            paint $layer
            incr painted
        }
        port {
            lassign $command - name index layer x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            label $name c $layer
            select area label
            port make $index
            select clear
        }
    }
}
say "placed $placed cells and painted $painted shapes"

# Stamp the outline and save
lassign [dict get $plan outline] x0 y0 x1 y1
property FIXED_BBOX $x0 $y0 $x1 $y1
property generated_by layout/tile_core.tcl
select clear
file mkdir $magOut $gdsOut
# Save from inside the output folder, because a save to a path renames the cell
set start [pwd]
cd $magOut
save ldo_core
cd $start
say "wrote [file join $magOut ldo_core.mag]"
select top cell
gds write [file join $gdsOut ldo_core.gds]
say "wrote [file join $gdsOut ldo_core.gds]"

# Report the blocks
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
say [format "outline %.2f um x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
foreach block [dict get $plan blocks] {
    lassign $block name bx0 by0 bx1 by1
    say [format "block %-15s %8.2f um2" $name [expr {($bx1 - $bx0) * ($by1 - $by0)}]]
}
quit -noprompt
