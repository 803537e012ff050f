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

# Run a Python script with the klayout module
proc klayoutPython {script args} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    return [exec $python -c $script {*}$args]
}

# The built layout's outline
# Read the bounding box of every shape of ldo_core in its GDS with KLayout,
# and the outline that the floor plan measures for the search from the same
# layout parameters.
proc drawnOutline {gds} {
    if {![file exists $gds]} {error "no layout $gds: run make layout first"}
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell("ldo_core").dbbox()
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))}
    return [klayoutPython $script $gds]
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

# Space beside wide TopMetal2
# Measure the space of TopMetal2 beside a line wider than the kit's TM2_bR_w
# over a run of more than TM2_bR_cr, with the values of its rule table.
# Measure unshielded. The kit's deck measures shielded, where a line's own edge
# hides its wide part from the line that faces it, and so it passes two 12 um
# buses 2.5 um apart.
# Return the least space under TM2_bR in um, or none.
proc wideSpace {gds cell} {
    if {![file exists $gds]} {error "no layout $gds: run make layout first"}
    lassign [::ladex::kit::where] kit root
    set rules [file join $root $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set script {import sys, json, klayout.db as db
gds, name, table = sys.argv[1:4]
values = json.load(open(table))["drc_rules"]
for key in ("TM2_bR", "TM2_bR_w", "TM2_bR_cr"):
    if key not in values:
        sys.exit("the kit's rule table has no %s" % key)
layout = db.Layout()
layout.read(gds)
if not layout.has_cell(name):
    sys.exit("no cell %s in %s" % (name, gds))
units = lambda um: int(round(um / layout.dbu))
metal = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(134, 0))).merged()
half = units(values["TM2_bR_w"] / 2.0)
wide = metal.sized(-half).sized(half)
pairs = metal.separation_check(wide, units(values["TM2_bR"]), False, db.Metrics.Euclidian, None,
                               units(values["TM2_bR_cr"]) + 1, None, False)
spaces = [pair.distance() * layout.dbu for pair in pairs.each()]
print("%.3f" % min(spaces) if spaces else "none")}
    return [klayoutPython $script $gds $cell $rules]
}

# Write a GDS of TopMetal2 rectangles given in um
proc topMetalLines {name rectangles} {
    set gds [file join [makeDirectory lines_$name] lines.gds]
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("lines")
numbers = [float(word) for word in sys.argv[2:]]
for i in range(0, len(numbers), 4):
    cell.shapes(layout.layer(134, 0)).insert(db.DBox(*numbers[i:i + 4]))
layout.write(sys.argv[1])}
    klayoutPython $script $gds {*}[concat {*}$rectangles]
    return $gds
}

# Measure two lines 80 um long at the given space and widths
proc facingLines {name space {lower 12.0} {upper 12.0} {shift 0.0}} {
    set top [expr {$lower + $space}]
    set gds [topMetalLines $name [list [list 0 0 80 $lower] [list $shift $top [expr {$shift + 80}] [expr {$top + $upper}]]]]
    return [wideSpace $gds lines]
}

test layout-4.1 "the TopMetal2 of ldo and ldo_core keeps the wide-line space" -body {
    set found {}
    foreach cell {ldo ldo_core} {
        set measured [wideSpace [file join $::ladex::root build gds $cell.gds] $cell]
        puts "  $cell: $measured"
        lappend found $measured
    }
    set found
} -result {none none}

test layout-4.2 "lines 12 um wide are found at 4.99 um and pass at 5.00 um" -body {
    list [facingLines space_short 4.99] [facingLines space_held 5.0]
} -result {4.990 none}

test layout-4.3 "a run of 50.01 um is found and one of 50.00 um passes" -body {
    list [facingLines run_long 2.5 12.0 12.0 29.99] [facingLines run_held 2.5 12.0 12.0 30.0]
} -result {2.500 none}

test layout-4.4 "a line of 5.01 um beside a narrow one is found and one of 5.00 um passes" -body {
    list [facingLines wide_lower 2.5 5.01 2.0] [facingLines wide_upper 2.5 2.0 5.01] [facingLines wide_held 2.5 5.0 2.0]
} -result {2.500 2.500 none}

test layout-4.5 "the least of two spaces is given in either order" -body {
    set first [topMetalLines least_first {{0 0 80 12} {0 15 80 27} {0 31 80 43}}]
    set second [topMetalLines least_second {{0 0 80 12} {0 16 80 28} {0 31 80 43}}]
    list [wideSpace $first lines] [wideSpace $second lines]
} -result {3.000 3.000}

test layout-4.6 "a missing layout, a missing cell and a file that is no GDS are refused" -body {
    set gds [topMetalLines missing_cell {{0 0 80 12}}]
    set garbled [makeFile "not a layout" garbled.gds [makeDirectory lines_garbled]]
    list [catch {wideSpace [file join [makeDirectory lines_nothing] nothing.gds] lines} first] $first \
        [catch {wideSpace $gds ldo} second] [string match "*no cell ldo in*" $second] \
        [catch {wideSpace $garbled lines}]
} -match glob -result {1 {no layout *nothing.gds: run make layout first} 1 1 1}

cleanupTests
