# Places ldo_core in ldo

# Run from the repository root after layout/tile_core.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tile_top.tcl
# It reads ldo_core.mag from build/layout, or from $LAYOUT_OUT where that is set,
# and writes ldo.mag there, ldo.gds into build/gds and ldo.lef into build/lef.
# ldo.mag names the folder of ldo_core.mag, or $LAYOUT_CORE_FOLDER where that
# is set, since ladex layout tiles into a scratch folder and moves the views.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladex floorplan.tcl]

proc say {text} {
    puts "tile_top: $text"
}

# Stop with a message and a failing status
proc refuse {text} {
    puts "tile_top: $text"
    exit 1
}

# Choose the folders
set magOut [file join $root build layout]
set gdsOut [file join $root build gds]
set lefOut [file join $root build lef]
if {[info exists env(LAYOUT_OUT)]} {
    set magOut [file normalize $env(LAYOUT_OUT)]
    set gdsOut $magOut
    set lefOut $magOut
}
set core [file join $magOut ldo_core.mag]
if {[catch {::ladex::floorplan::readCell $core} cell]} {refuse $cell}
set ports [dict get $cell ports]
foreach name {VDD VSS VREF IBIAS VOUT FB EAIN} {
    if {![dict exists $ports $name]} {refuse "$core has no port $name"}
}

# Start an empty cell
# Remove the last ldo.mag first, since the output folder is on the search path
# and load would read it back with its old instance of the core.
file delete [file join $magOut ldo.mag]
units microns
drc off
crashbackups stop
addpath $magOut
addpath [file join $here leaf]
load ldo -force
select top cell
erase *
box values 0 0 0 0
getcell ldo_core
identify core
if {[info exists env(LAYOUT_CORE_FOLDER)]} {
    cellname filepath ldo_core [file normalize $env(LAYOUT_CORE_FOLDER)]
}
say "placed ldo_core, [dict get $cell width] um x [dict get $cell height] um"

# Strap FB to EAIN on TopMetal1
# Run the strap from each spine's lowest end, across the spines and up the
# gap between them, where no other TopMetal1 lies.
lassign [dict get $ports EAIN] layer ex0 ey0 ex1 ey1
lassign [dict get $ports FB] layer fx0 fy0 fx1 fy1
set ex [expr {($ex0 + $ex1) / 2.0}]
set ey [expr {$ey0 + 0.5}]
set fx [expr {($fx0 + $fx1) / 2.0}]
set fy [expr {$fy0 + 0.5}]
set riser [expr {($ex + $fx) / 2.0}]
proc rect {layer x0 y0 x1 y1} {
    box values [::ladex::floorplan::snap $x0] [::ladex::floorplan::snap $y0] [::ladex::floorplan::snap $x1] [::ladex::floorplan::snap $y1]
    paint $layer
}
foreach {x y} [list $ex $ey $fx $fy] {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}
set low [expr {min($ey, $fy)}]
set high [expr {max($ey, $fy)}]
rect metal6 [expr {$ex - 0.82}] [expr {$ey - 0.82}] [expr {$riser + 0.82}] [expr {$ey + 0.82}]
rect metal6 [expr {$riser - 0.82}] [expr {$low - 0.82}] [expr {$riser + 0.82}] [expr {$high + 0.82}]
rect metal6 [expr {$riser - 0.82}] [expr {$fy - 0.82}] [expr {$fx + 0.82}] [expr {$fy + 0.82}]
say "strapped FB to EAIN"

# Bring VREF and IBIAS out to the left edge
# Run the lowest Metal4 track of each on to the left edge, under the spines
# to its left, where no Metal4 lies. The core's labels sit on the spines'
# lowest ends, inside the obstructions that the LEF draws over the core.
set left [lindex [dict get $ports VDD] 1]
foreach name {VREF IBIAS} {
    lassign [dict get $ports $name] layer x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    set track [expr {$y0 + 0.15}]
    set half [expr {[::ladex::floorplan::width $name] / 2.0}]
    rect metal4 $left [expr {$track - $half}] $centre [expr {$track + $half}]
    dict set ports $name [list metal4 $left [expr {$track - $half}] [expr {$left + 1.0}] [expr {$track + $half}]]
}

# Bring VSS out to the left edge on TopMetal1
# Lay the stub over the spine one TopMetal1 spacing above the strap and join
# it through an array of TopVia1, so that the ground current does not pass
# the single via4 that joins each of the ground's tracks to its spine.
lassign [dict get $ports VSS] layer x0 y0 x1 y1
set sx [expr {($x0 + $x1) / 2.0}]
set spineHalf [expr {[::ladex::floorplan::spineWidth VSS] / 2.0}]
set s0 [expr {$ey + 0.82 + 1.64}]
set s1 [expr {$s0 + 6.0}]

# Reach 0.1 um past the spine, since TopMetal1 must enclose each cut by 0.42 um
set right [expr {$sx + $spineHalf + 0.1}]
if {$right > $riser - 0.82 - 1.64} {refuse "the ground's stub would come within 1.64 um of the strap's riser"}
if {$s0 < $y0 + 0.15 - $spineHalf} {refuse "the ground's stub would start below the ground's spine"}
rect metal6 $left $s0 $right $s1
rect via5 [expr {$sx - $spineHalf + 0.1}] [expr {$s0 + 0.42}] [expr {$sx + $spineHalf - 0.1}] [expr {$s1 - 0.42}]
dict set ports VSS [list metal6 $left $s0 [expr {$left + 2.0}] $s1]
say "brought VSS, VREF and IBIAS out to the left edge"

# Label the ports
set index 1
foreach name {VDD VSS VREF IBIAS VOUT} {
    lassign [dict get $ports $name] layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
    incr index
}

# Save and write the views
property generated_by layout/tile_top.tcl
select clear
file mkdir $magOut $gdsOut $lefOut
set start [pwd]
cd $magOut
save ldo
cd $start
say "wrote [file join $magOut ldo.mag]"
select top cell
gds write [file join $gdsOut ldo.gds]
say "wrote [file join $gdsOut ldo.gds]"
cd $lefOut
lef write ldo -hide
cd $start

# Stamp the generator on the LEF
set path [file join $lefOut ldo.lef]
set channel [open $path]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel "# Written by layout/tile_top.tcl from build/layout/ldo.mag. Do not edit.\n$text"
close $channel
say "wrote [file join $lefOut ldo.lef]"
quit -noprompt
