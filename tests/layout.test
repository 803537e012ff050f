# Tiling of ldo_core

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::floorplan

set small [file join $::ladex::root tests cases layout_small.tcl]

# Tile a layout parameter file with ladex layout
# Return the exit status, the output and the folder of the written layout.
proc tile {parameters} {
    set out [makeDirectory tile_[clock clicks]]
    lassign [ladexRun layout -parameters $parameters -out $out] status output
    puts "  [lindex [split $output \n] end]"
    return [list $status $output $out]
}

# Write a copy of the small sizing with some lines changed
proc variant {name edits} {
    set channel [open $::small]
    set text [read $channel]
    close $channel
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {error "variant $name: no line '$from'"}
        set text [string map [list $from $to] $text]
    }
    set path [makeFile $text layout_$name.tcl]
    return $path
}

# Read the pass fingers of a written ldo_core.mag
# Return a list of name and left edge in um for each pass_finger instance.
proc passFingers {folder} {
    set channel [open [file join $folder ldo_core.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set fingers {}
    set name ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^use pass_finger\s+(\S+)} $line -> name]} {
        } elseif {$name ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            lappend fingers $name [expr {$c * $scale}]
            set name ""
        }
    }
    return $fingers
}

test layout-1.1 "a layout file without a count is refused with the key named" -body {
    lassign [tile [variant missing {"set layout(k) 4\n" ""}]] status output
    list $status [string match "*gives no layout(k)*" $output]
} -result {1 1}

test layout-1.2 "a count that is no whole number is refused with the key named" -body {
    lassign [tile [variant fraction {"set layout(pair_units) 2" "set layout(pair_units) 2.5"}]] status output
    list $status [string match "*layout(pair_units) = '2.5', not a whole count*" $output]
} -result {1 1}

test layout-1.3 "an M8 that cannot sit symmetrically in the array is refused with the key named" -body {
    lassign [tile [variant lopsided {"set layout(mp_fingers) 20" "set layout(mp_fingers) 19" "set layout(mp_rows) 1" "set layout(mp_rows) 3"}]] status output
    list $status [string match "*m8_fingers = 2 cannot sit symmetrically*" $output]
} -result {1 1}

test layout-1.4 "a row count that does not divide the fingers is refused" -body {
    lassign [tile [variant uneven {"set layout(mp_rows) 1" "set layout(mp_rows) 5"}]] status output
    list $status [string match "*mp_rows = 5 does not divide the 22 fingers*" $output]
} -result {1 1}

test layout-1.5 "a geometry the leaf cells are not drawn for is refused" -body {
    lassign [tile [variant length {"set layout(mp_length) 0.2" "set layout(mp_length) 0.3"}]] status output
    list $status [string match "*layout(mp_length) = '0.3', but the leaf cells are drawn for 0.2*" $output]
} -result {1 1}

test layout-1.6 "a missing layout file is refused" -body {
    lassign [tile [file join [temporaryDirectory] no_such_layout.tcl]] status output
    list $status [string match "*no layout parameter file*" $output]
} -result {1 1}

test layout-2.1 "twenty MP fingers and M8 of two tile into 22 fingers with M8 on the centre line" -body {
    lassign [tile $small] status output folder
    set fingers [passFingers $folder]
    set mp 0
    set m8 {}
    set edges {}
    foreach {name x} $fingers {
        lappend edges $x
        if {[string match m8_* $name]} {lappend m8 [expr {$x + 0.75}]} else {incr mp}
    }
    set edges [lsort -real $edges]
    set centre [expr {([lindex $edges 0] + [lindex $edges end] + 1.5) / 2.0}]
    set offsets [lmap x $m8 {format %.3f [expr {$x - $centre}]}]
    list $status $mp [llength $m8] [lsort -real $offsets]
} -result {0 20 2 {-0.750 0.750}}

test layout-2.2 "M8 of four in two rows splits two and two, each pair on the centre line" -body {
    ::ladex::floorplan::m8Places 2 10 4
} -result {{0 4} {0 5} {1 4} {1 5}}

test layout-2.3 "an odd M8 in an even number of rows is refused" -body {
    ::ladex::floorplan::m8Places 2 11 3
} -returnCodes error -match glob -result "m8_fingers = 3 is odd*"

test layout-2.4 "the array takes the squarest shape that holds M8 symmetrically" -body {
    list [::ladex::floorplan::arrayRows 300 6] [::ladex::floorplan::arrayRows 20 2] [::ladex::floorplan::arrayRows 300 3]
} -result {6 2 3}

test layout-2.5 "R1 units spread among R2 units keep both chains in order" -body {
    set row [::ladex::floorplan::divider 2 3]
    lmap unit $row {list [dict get $unit A] [dict get $unit B]}
} -result {{FB r2_1} {VOUT r1_1} {r2_1 r2_2} {r1_1 FB} {r2_2 VSS}}

# The built layout's outline
# Read the bounding box of every shape of ldo_core in its GDS with KLayout,
# and the outline that the floor plan measures for the search from the same
# layout parameters.
proc drawnOutline {gds} {
    if {![file exists $gds]} {error "no layout $gds: run make layout first"}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell("ldo_core").dbbox()
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))}
    return [exec $python -c $script $gds]
}

test layout-3.1 "the drawn outline of ldo_core equals the floor plan's measure and holds the area budget" -body {
    set parameters [::ladex::floorplan::readLayout [file join $::ladex::root build ldo layout.tcl]]
    set measured [::ladex::floorplan::outline $parameters [file join $::ladex::root layout leaf]]
    set drawn [drawnOutline [file join $::ladex::root build gds ldo_core.gds]]
    lassign $drawn x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    puts "  drawn $drawn, $area um2; floor plan $measured"
    set equal [expr {[lmap value $drawn {format %.3f $value}] eq [lmap value $measured {format %.3f $value}]}]
    package require ladex::size
    set budget [dict get [::ladex::size::readDesign [file join $::ladex::root designs ldo.tcl]] values area_max]
    list $equal [expr {$area <= $budget}]
} -result {1 1}

cleanupTests
