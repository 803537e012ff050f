# Floor plan of ldo_core

package provide ladex::floorplan 1.0

namespace eval ::ladex::floorplan {
    # Draw every shape, or record only the wiring
    variable drawing 1

    # Group of the wiring being drawn: route, or row:N for a row of cells
    # and the channel above it
    variable section route

    # Counts that the tiling reads, each a whole number
    variable countKeys {
        bias_units reference_units bleed1_units clamp_pullup_units clamp_stack m8_fingers k
        pair_units tail_units bleed2_units minload_units mp_fingers r1_units r2_units cz_units
        m5_fingers mp_rows
    }

    # Drawn geometry of the leaf cells, which layout.tcl must match
    variable drawn {
        finger_width 10 mp_length 0.2 unit_width 2 unit_length 2 m5_length 0.5
        m6_width 0.75 m6_length 1 clamp_width 0.15 clamp_length 10 switch_length 0.5
    }

    # Wiring pitches and sizes in um
    variable stubWidth 0.3
    variable stubPitch 0.6
    variable trackPitch 0.8
    variable spinePitch 1.0
    variable cellGap 2.5
    variable rowWidth 90.0
    variable fingerPitch 1.5
    variable fingerHeight 11.6
    variable strapWidth 2.0
    variable strapPitch 3.64
    variable busHeight 12.0

    # Keep the two buses 5 um apart, the space that TopMetal2 needs beside a
    # line wider than 5 um over a run of more than 50 um (TM2.bR)
    variable busGap 5.0

    # Skip the drawing commands while the plan only measures its outline
    variable measuring 0

    # Port order of ldo_core
    variable ports {VDD VSS VREF IBIAS VOUT FB EAIN}

    # Widen the ground's tracks and spine, which return the third stage's
    # current, up to 0.2 mA at full load, so that they do not degenerate M7.
    # Widen the spines of VDD and VOUT too, since the divider's current on a
    # thin VOUT spine would shift VOUT by millivolts, and the wiring of vg,
    # which carries M8's current from M7 to the array's gate rails.
    variable wide {VSS 2.0 vg 1.0}
    variable wideSpines {VSS 2.0 VDD 2.0 VOUT 2.0 vg 2.0}
}

# Snap a coordinate to the 5 nm grid
proc ::ladex::floorplan::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Read and check a layout parameter file
proc ::ladex::floorplan::readLayout {path} {
    variable countKeys
    variable drawn
    if {![file exists $path]} {
        error "no layout parameter file $path: run ladex netlist first"
    }
    set reader [interp create -safe]
    set status [catch {
        $reader invokehidden source $path
        $reader eval {array get layout}
    } result]
    interp delete $reader
    if {$status} {
        error "$path does not read as a layout parameter file: $result"
    }
    set layout $result
    foreach key $countKeys {
        if {![dict exists $layout $key]} {
            error "$path gives no layout($key)"
        }
        set value [dict get $layout $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "$path gives layout($key) = '$value', not a whole count"
        }
    }
    foreach {key value} $drawn {
        if {![dict exists $layout $key]} {
            error "$path gives no layout($key)"
        }
        set given [dict get $layout $key]
        if {![string is double -strict $given] || abs($given - $value) > 1e-9} {
            error "$path gives layout($key) = '$given', but the leaf cells are drawn for $value"
        }
    }
    if {[dict get $layout clamp_stack] != 2} {
        error "$path gives layout(clamp_stack) = [dict get $layout clamp_stack], but the clamp_stack cell holds 2 devices"
    }
    foreach key {mp_fingers m8_fingers mp_rows r1_units r2_units pair_units m5_fingers} {
        if {[dict get $layout $key] < 1} {
            error "$path gives layout($key) = 0, at least 1 is needed"
        }
    }
    return $layout
}

# Choose the rows of the pass array
# Take the squarest array among those that divide the fingers evenly and let
# M8 sit symmetrically.
proc ::ladex::floorplan::arrayRows {mp m8} {
    variable fingerPitch
    variable fingerHeight
    set total [expr {$mp + $m8}]
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$total % $rows} continue
        if {[catch {m8Places $rows [expr {$total / $rows}] $m8}]} continue
        set side [expr {max($total / $rows * $fingerPitch, $rows * $fingerHeight)}]
        if {$best eq "" || $side < [lindex $best 1]} {
            set best [list $rows $side]
        }
    }
    if {$best eq ""} {
        error "m8_fingers = $m8 cannot sit symmetrically in an array of $total fingers"
    }
    return [lindex $best 0]
}

# Place M8 at the centre line of the pass array
# Put the fingers in the middle row, or half in each of the two middle rows,
# as one block centred on the array's vertical centre line.
proc ::ladex::floorplan::m8Places {rows columns m8} {
    if {$rows * $columns < $m8} {
        error "m8_fingers = $m8 does not fit in $rows rows of $columns fingers"
    }
    if {$rows % 2} {
        set split [list [expr {$rows / 2}] $m8]
    } else {
        if {$m8 % 2} {
            error "m8_fingers = $m8 is odd, so it cannot split evenly between the two middle rows of $rows"
        }
        set split [list [expr {$rows / 2 - 1}] [expr {$m8 / 2}] [expr {$rows / 2}] [expr {$m8 / 2}]]
    }
    set places {}
    foreach {row count} $split {
        if {($columns - $count) % 2 || $count > $columns} {
            error "m8_fingers = $m8 cannot sit symmetrically: $count fingers in a row of $columns"
        }
        set first [expr {($columns - $count) / 2}]
        for {set column $first} {$column < $first + $count} {incr column} {
            lappend places [list $row $column]
        }
    }
    return $places
}

# Pair mirror units in order
# Take the units two at a time. A last unit alone is paired with a dummy
# device whose drain and gate sit on the source.
proc ::ladex::floorplan::pairUnits {units source bulk} {
    set pairs {}
    for {set i 0} {$i < [llength $units]} {incr i 2} {
        lassign [lindex $units $i] drainA gateA
        if {$i + 1 < [llength $units]} {
            lassign [lindex $units [expr {$i + 1}]] drainB gateB
        } else {
            set drainB $source
            set gateB $source
        }
        lappend pairs [dict create DA $drainA GA $gateA DB $drainB GB $gateB S $source B $bulk]
    }
    return $pairs
}

# Repeat one unit
proc ::ladex::floorplan::units {count drain gate} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [list $drain $gate]
    }
    return $list
}

# List the groups of leaf cells
# Each group is a cell name and a list of net maps, one for each instance,
# in the order they are placed.
proc ::ladex::floorplan::groups {layout} {
    dict with layout {}
    set groups {}

    # Input pair and its load
    set pair {}
    set load {}
    for {set i 0} {$i < $pair_units} {incr i} {
        lappend pair [dict create DA x3 GA EAIN DB v1 GB VREF S tail B VSS]
        lappend load [dict create DA x3 GA x3 DB v1 GB x3 S VDD B VDD]
    }
    lappend groups pair mirror_pair_n $pair

    # Bias mirrors from IBIAS
    set bias [concat [units $bias_units IBIAS IBIAS] [units $tail_units tail IBIAS] \
        [units $bleed1_units n2 IBIAS] [units $reference_units pb IBIAS] [units $minload_units VOUT IBIAS]]
    lappend groups bias_n mirror_pair_n [pairUnits $bias VSS VSS]

    # Third stage, clamp switches and pull-down
    set third {}
    set half [expr {$k / 2}]
    for {set i 0} {$i < $k} {incr i} {
        if {$i == $half} {
            lappend third [list third_finger [dict create D n2 G n2 S VSS B VSS]]
        }
        lappend third [list third_finger [dict create D vg G n2 S VSS B VSS]]
    }
    lappend third [list short_nmos [dict create D cn G cg S VSS B VSS]]
    lappend third [list short_nmos [dict create D VOUT G cn S VSS B VSS]]
    lappend third [list clamp_stack [dict create D cg G pb S VSS B VSS]]
    lappend groups third mixed $third

    # Load of the pair
    lappend groups load mirror_pair_p $load

    # Bias mirrors from pb
    set pbias [concat [units $reference_units pb pb] [units $bleed2_units vg pb] [units $clamp_pullup_units cg pb]]
    lappend groups bias_p mirror_pair_p [pairUnits $pbias VDD VDD]

    # Second stage and clamp switches
    set second {}
    for {set i 0} {$i < $m5_fingers} {incr i} {
        lappend second [dict create D n2 G v1 S VDD B VDD]
    }
    lappend second [dict create D cn G cg S VDD B VDD]
    lappend second [dict create D v1 G cg S VDD B VDD]
    lappend second [dict create D vg G cg S VDD B VDD]
    lappend groups second short_pmos $second

    # Divider, R1 and R2 interleaved
    lappend groups divider rppd_unit [divider $r1_units $r2_units]
    return $groups
}

# Interleave the divider units in one row
# Spread the R1 units evenly among the R2 units. Each unit keeps its place
# in its own chain, so the nets follow the chain, not the row.
proc ::ladex::floorplan::divider {r1 r2} {
    set chain1 [chain r1 $r1 VOUT FB]
    set chain2 [chain r2 $r2 FB VSS]
    set total [expr {$r1 + $r2}]
    set slots {}
    for {set j 0} {$j < $r1} {incr j} {
        lappend slots [expr {int(round(($j + 0.5) * $total / double($r1) - 0.5))}]
    }
    set row {}
    set taken1 0
    set taken2 0
    for {set slot 0} {$slot < $total} {incr slot} {
        if {$slot in $slots} {
            lappend row [lindex $chain1 $taken1]
            incr taken1
        } else {
            lappend row [lindex $chain2 $taken2]
            incr taken2
        }
    }
    return $row
}

# List the units of one resistor chain from one net to another
# Name the nets between the units as the netlist writer does.
proc ::ladex::floorplan::chain {name count from to} {
    set units {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        lappend units [dict create A $previous B $next BULK VSS]
        set previous $next
    }
    return $units
}

# Read a leaf cell's frame and ports from its .mag file
proc ::ladex::floorplan::readCell {path} {
    if {![file exists $path]} {
        error "no leaf cell $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 0.01
    set frame {}
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            set frame [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend pins $name [list $layer $x0 $y0 $x1 $y1]
        }
    }
    if {$frame eq ""} {
        error "$path has no FIXED_BBOX"
    }
    set cell [dict create width [snap [expr {([lindex $frame 2] - [lindex $frame 0]) * $scale}]] \
        height [snap [expr {([lindex $frame 3] - [lindex $frame 1]) * $scale}]]]
    set ports {}
    foreach {name rectangle} $pins {
        lassign $rectangle layer x0 y0 x1 y1
        dict set ports $name [list $layer [snap [expr {$x0 * $scale}]] [snap [expr {$y0 * $scale}]] \
            [snap [expr {$x1 * $scale}]] [snap [expr {$y1 * $scale}]]]
    }
    dict set cell ports $ports
    return $cell
}

# Collect drawing commands, unless the plan only measures
# Record a shape of a net, and a placed cell with its nets, as wiring of a
# group for the wiring estimate. Snap inline, since the plan paints
# thousands of shapes, and keep the wiring mode's shapes as numbers, which
# is several times faster than formatting them.
proc ::ladex::floorplan::paint {layer x0 y0 x1 y1 {net ""} {group ""}} {
    variable commands
    variable wiring
    variable drawing
    variable section
    variable measuring
    if {$measuring} return
    if {$group eq ""} {set group $section}
    if {!$drawing} {
        if {$net ne ""} {
            lappend wiring [list $net $layer [expr {round($x0 * 200.0) / 200.0}] [expr {round($y0 * 200.0) / 200.0}] \
                [expr {round($x1 * 200.0) / 200.0}] [expr {round($y1 * 200.0) / 200.0}] $group]
        }
        return
    }
    set rectangle [list [format %.3f [expr {round($x0 * 200.0) / 200.0}]] [format %.3f [expr {round($y0 * 200.0) / 200.0}]] \
        [format %.3f [expr {round($x1 * 200.0) / 200.0}]] [format %.3f [expr {round($y1 * 200.0) / 200.0}]]]
    lappend commands [list paint $layer {*}$rectangle]
    if {$net ne ""} {
        lappend wiring [list $net $layer {*}$rectangle $group]
    }
}

proc ::ladex::floorplan::place {cell name x y {orientation ""} {nets ""} {group ""}} {
    variable commands
    variable measuring
    if {$measuring} return
    variable instances
    lappend commands [list use $cell $name [snap $x] [snap $y] $orientation]
    if {$group ne ""} {
        lappend instances [list $cell $name [snap $x] [snap $y] $orientation $nets $group]
    }
}

proc ::ladex::floorplan::label {name index layer x0 y0 x1 y1} {
    variable commands
    lappend commands [list port $name $index $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# Paint a square pad on a metal around a point
proc ::ladex::floorplan::pad {layer x y {width 0.3} {height 0.3} {net ""}} {
    paint $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}] $net
}

# Drop a via stack from a pin up to metal3
proc ::ladex::floorplan::pinVias {layer x y height net} {
    switch -- $layer {
        metal1 {
            pad metal1 $x $y 0.3 0.3 $net
            pad via1 $x $y 0.2 0.2
            pad metal2 $x $y 0.3 0.5 $net
        }
        metal2 {
            pad metal2 $x $y 0.3 $height $net
        }
        default {
            error "a pin on $layer cannot take a stub"
        }
    }
    pad via2 $x $y 0.2 0.2
    pad metal3 $x $y 0.3 0.3 $net
}

# Choose the x of each stub in one instance
# Fill the pins in order of the right end of their free range, each at least
# one stub pitch right of the one before.
proc ::ladex::floorplan::stubPlaces {cell x pins} {
    variable stubPitch
    set width [dict get $cell width]
    set ranges {}
    foreach pin $pins {
        lassign [dict get $cell ports $pin] layer px0 py0 px1 py1
        set low [expr {max($x + $px0 + 0.2, $x + 0.35)}]
        set high [expr {min($x + $px1 - 0.2, $x + $width - 0.35)}]
        lappend ranges [list $pin $low $high]
    }
    set places {}
    set last -1e9
    foreach range [lsort -real -index 2 $ranges] {
        lassign $range pin low high
        set at [expr {max($low, $last + $stubPitch)}]
        if {$at > $high + 1e-9} {
            error "no room for a stub on pin $pin of a [dict get $cell name] at x = [snap $x]"
        }
        dict set places $pin $at
        set last $at
    }
    return $places
}

# Plan the whole layout
# Return the drawing commands, the blocks with their outlines, the facts that
# the tests and the guide read, the wiring of each net and the placed cells.
# In the wiring mode, count the pass array's fingers instead of tiling them,
# and leave out the array's own shapes and every shape of no net. Its
# commands are then partial, and its outline, blocks, wiring outside the
# array and cells outside the array equal those of a drawing.
proc ::ladex::floorplan::plan {layout leaf {mode draw}} {
    variable drawing
    if {$mode ni {draw wiring}} {
        error "unknown plan mode '$mode' (use draw or wiring)"
    }
    set drawing [expr {$mode eq "draw"}]
    try {
        return [planAll $layout $leaf $mode]
    } finally {
        set drawing 1
    }
}

proc ::ladex::floorplan::planAll {layout leaf mode} {
    variable commands {}
    variable wiring {}
    variable instances {}
    variable section route
    set cells [leafCells $leaf]
    set rows [splitRows [groups $layout] $cells]
    set rowNets [rowNets $rows]
    set spineNets [spineNets $rowNets]
    lassign [placeSpines $spineNets] spineX x
    set rowsX [snap [expr {$x + 3.0}]]

    # Pass array
    set shape [shapeArray $layout [snap [expr {$rowsX + 1.5}]]]
    if {$mode eq "draw"} {
        lassign [tileArray $shape] m8Count mpCount
    } else {
        set m8Count [llength [dict get $shape m8_places]]
        set mpCount [expr {[dict get $shape rows] * [dict get $shape columns] - $m8Count}]
    }
    set collector [joinGateRails $shape]
    lassign [strapArray $shape [expr {$mode eq "draw"}]] straps strapX
    paintBuses $shape $spineX

    # Route the array's gate net in the channel above it
    set arrayTop [dict get $shape top]
    set tracks {}
    set stubs [list [list vg $collector [expr {$arrayTop - 0.3}] metal2 0.3]]
    set y [routeChannel $stubs $arrayTop [list vg] $spineX tracks]

    # Rows and the zero capacitor
    set blocks [list [list pass_array [dict get $shape x] [dict get $shape y] [dict get $shape right] $arrayTop]]
    lassign [placeRows $rows $rowNets $cells $rowsX $y [dict get $shape right] $spineX tracks] rowBlocks right y
    lappend blocks {*}$rowBlocks
    set capacitor [tileCapacitor [dict get $layout cz_units] $cells $rowsX $y]
    lappend blocks $capacitor
    lassign $capacitor - - czY czRight czTop
    set right [expr {max($right, $czRight)}]

    # Wiring and ports
    joinPlates $spineX $rowsX $czY [dict get $cells cmim_unit width] tracks
    joinSpinesToBuses $spineX $shape tracks
    drawSpines $spineNets $spineX $tracks
    labelPorts $spineX $tracks $shape

    set outline [list 0.000 0.000 [snap $right] [snap $czTop]]
    return [dict create commands $commands blocks $blocks outline $outline \
        array [arrayFacts $shape $m8Count $mpCount $straps $strapX] spines $spineX \
        wiring [wiringByNet $wiring] cells $instances]
}

# Gather the recorded shapes by net
# Give each shape its layer, rectangle, width, length and group.
proc ::ladex::floorplan::wiringByNet {shapes} {
    set result {}
    foreach shape $shapes {
        lassign $shape net layer x0 y0 x1 y1 group
        set dx [expr {$x1 - $x0}]
        set dy [expr {$y1 - $y0}]
        dict lappend result $net [list $layer $x0 $y0 $x1 $y1 [expr {min($dx, $dy)}] [expr {max($dx, $dy)}] $group]
    }
    return $result
}

# Measure the outline of the plan without drawing it
# Follow the plan's steps that move the rows and the capacitor, and leave
# out the pass array's fingers and straps and every route, which lie inside
# the outline. A search measures thousands of plans this way.
proc ::ladex::floorplan::outline {layout leaf} {
    variable measuring
    set measuring 1
    try {
        set cells [leafCells $leaf]
        set rows [splitRows [groups $layout] $cells]
        set rowNets [rowNets $rows]
        lassign [placeSpines [spineNets $rowNets]] spineX x
        set rowsX [snap [expr {$x + 3.0}]]
        set shape [shapeArray $layout [snap [expr {$rowsX + 1.5}]]]
        set y [lindex [trackPlaces [dict get $shape top] [list vg]] 1]
        set right [dict get $shape right]
        set instances 0
        foreach row $rows nets [lrange $rowNets 1 end] {
            lassign $row group members
            set rowY [expr {$y + 1.0}]
            lassign [placeRow $group $members $cells $rowsX $rowY $instances] stubs rowRight height
            incr instances [llength $members]
            set right [expr {max($right, $rowRight)}]
            set y [lindex [trackPlaces [expr {$rowY + $height}] $nets] 1]
        }
        lassign [tileCapacitor [dict get $layout cz_units] $cells $rowsX $y] - - - czRight czTop
    } finally {
        set measuring 0
    }
    return [list 0.000 0.000 [snap [expr {max($right, $czRight)}]] [snap $czTop]]
}

# Read the leaf cells that the plan places
# Keep each cell read while its file keeps its size and time, since the
# wiring estimate plans every candidate of the search.
proc ::ladex::floorplan::leafCells {leaf} {
    variable cellCache
    set cells {}
    foreach name {pass_finger mirror_pair_n mirror_pair_p third_finger short_nmos short_pmos clamp_stack rppd_unit cmim_unit} {
        set path [file normalize [file join $leaf $name.mag]]
        set stamp [expr {[file exists $path] ? [list [file size $path] [file mtime $path]] : ""}]
        if {![info exists cellCache($path)] || [lindex $cellCache($path) 0] ne $stamp} {
            set cell [readCell $path]
            dict set cell name $name
            set cellCache($path) [list $stamp $cell]
        }
        dict set cells $name [lindex $cellCache($path) 1]
    }
    return $cells
}

# Split the groups into rows
# Start a new row wherever the next cell would pass the row's width.
proc ::ladex::floorplan::splitRows {groups cells} {
    variable cellGap
    variable rowWidth
    set rows {}
    foreach {group cellName members} $groups {
        set row {}
        set width 0
        foreach member $members {
            if {$cellName eq "mixed"} {
                lassign $member name nets
            } else {
                set name $cellName
                set nets $member
            }
            set cellWidth [dict get $cells $name width]
            if {[llength $row] && $width + $cellGap + $cellWidth > $rowWidth} {
                lappend rows [list $group $row]
                set row {}
                set width 0
            }
            lappend row [list $name $nets]
            set width [expr {$width + $cellWidth + $cellGap}]
        }
        if {[llength $row]} {
            lappend rows [list $group $row]
        }
    }
    return $rows
}

# List the nets of the pass array and of each row
# The array leads the list with its gate net vg.
proc ::ladex::floorplan::rowNets {rows} {
    set rowNets [list vg]
    foreach row $rows {
        set nets {}
        foreach member [lindex $row 1] {
            foreach net [dict values [lindex $member 1]] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
        lappend rowNets [lsort $nets]
    }
    return $rowNets
}

# Choose the nets that need a spine
# Give a spine to every port and to every net of more than one row or of a
# row and the array, in order with VDD first and FB and VOUT last.
proc ::ladex::floorplan::spineNets {rowNets} {
    variable ports
    set seen {}
    foreach nets $rowNets {
        foreach net $nets {dict incr seen $net}
    }
    set spineNets {}
    dict for {net count} $seen {
        if {$count > 1 || $net in $ports} {
            lappend spineNets $net
        }
    }
    foreach net {VDD FB VOUT} {
        set spineNets [lsearch -all -inline -not -exact $spineNets $net]
    }
    return [concat VDD [lsort $spineNets] FB VOUT]
}

# Place the spines at the left
# Return the x of each spine and the x past the last one.
proc ::ladex::floorplan::placeSpines {spineNets} {
    variable spinePitch
    set spineX {}
    set x 2.0
    foreach net $spineNets {
        if {$net eq "VOUT"} {set x [expr {$x + $spinePitch}]}
        set extra [expr {([spineWidth $net] - 0.3) / 2.0}]
        set x [expr {$x + $extra}]
        dict set spineX $net $x
        set x [expr {$x + $spinePitch + $extra}]
    }
    return [list $spineX $x]
}

# Shape the pass array above the power buses
proc ::ladex::floorplan::shapeArray {layout arrayX} {
    variable fingerPitch
    variable fingerHeight
    variable busHeight
    variable busGap
    set mp [dict get $layout mp_fingers]
    set m8 [dict get $layout m8_fingers]
    set arrayRows [dict get $layout mp_rows]
    set total [expr {$mp + $m8}]
    if {$total % $arrayRows} {
        error "mp_rows = $arrayRows does not divide the [expr {$mp + $m8}] fingers of MP and M8"
    }
    set columns [expr {$total / $arrayRows}]
    set m8Places [m8Places $arrayRows $columns $m8]

    # Lay the power buses under the array
    set voutBus [list 0.0 $busHeight]
    set vddBus [list [expr {$busHeight + $busGap}] [expr {2 * $busHeight + $busGap}]]
    set arrayY [snap [expr {[lindex $vddBus 1] + 2.0}]]
    set arrayTop [snap [expr {$arrayY + $arrayRows * $fingerHeight}]]
    set arrayRight [snap [expr {$arrayX + $columns * $fingerPitch}]]
    return [dict create rows $arrayRows columns $columns x $arrayX y $arrayY right $arrayRight top $arrayTop \
        m8_places $m8Places vdd_bus $vddBus vout_bus $voutBus]
}

# Give the facts of the pass array that the tiling, the extraction and the tests read
proc ::ladex::floorplan::arrayFacts {shape m8Count mpCount straps strapX} {
    dict with shape {}
    return [dict create rows $rows columns $columns x $x y $y right $right top $top \
        m8 $m8Count mp $mpCount m8_places $m8_places straps $straps strap_x $strapX \
        vdd_bus $vdd_bus vout_bus $vout_bus]
}

# Tile the pass array
# Return the counts of M8 and MP fingers placed.
proc ::ladex::floorplan::tileArray {shape} {
    variable fingerPitch
    variable fingerHeight
    set arrayX [dict get $shape x]
    set arrayY [dict get $shape y]
    set m8Places [dict get $shape m8_places]
    set m8Count 0
    set mpCount 0
    for {set r 0} {$r < [dict get $shape rows]} {incr r} {
        set y [expr {$arrayY + $r * $fingerHeight}]
        set flipped [expr {$r % 2}]
        set orientation [expr {$flipped ? "v" : ""}]
        for {set c 0} {$c < [dict get $shape columns]} {incr c} {
            set x [expr {$arrayX + $c * $fingerPitch}]
            set isM8 [expr {[list $r $c] in $m8Places}]
            if {$isM8} {
                place pass_finger m8_${r}_$c $x $y $orientation {D vg G vg S VDD} array
                incr m8Count
            } else {
                place pass_finger mp_${r}_$c $x $y $orientation {D VOUT G vg S VDD} array
                incr mpCount
            }
            arrayFinger $x $y $flipped $isM8
        }
        arrayBands $arrayX [dict get $shape right] $y $flipped
    }
    return [list $m8Count $mpCount]
}

# Join the gate rails at the left edge
# Rows pair up with their gate rails abutted, so each pair of rows has one
# rail on its shared edge. Return the x of the collector that joins them.
proc ::ladex::floorplan::joinGateRails {shape} {
    variable fingerHeight
    set arrayRows [dict get $shape rows]
    set arrayX [dict get $shape x]
    set arrayY [dict get $shape y]
    set collector [expr {$arrayX - 0.8}]
    set railYs {}
    set halves {}
    for {set r 0} {$r < $arrayRows} {incr r 2} {
        set edge [expr {$arrayY + ($r + 1) * $fingerHeight}]
        lappend railYs [expr {$r + 1 < $arrayRows ? $edge : $edge - 0.22}]
        lappend halves [expr {$r + 1 < $arrayRows ? 0.3 : 0.22}]
    }

    # Join the single rail of an odd top row no wider than the rail itself,
    # since a wider join comes within 0.18 um of the finger's source strip
    # at its corner
    foreach rail $railYs half $halves {
        paint metal1 [expr {$collector - 0.5}] [expr {$rail - $half}] $arrayX [expr {$rail + $half}] vg
        pad via1 $collector $rail 0.7 0.2
    }
    paint metal2 [expr {$collector - 0.5}] [expr {[lindex $railYs 0] - 0.3}] \
        [expr {$collector + 0.5}] [dict get $shape top] vg
    return $collector
}

# Strap the array to the buses
# Stack metal4, metal5 and TopMetal1 in each strap. Via3 and TopVia1 sit in
# the strap's own band and via4 in the other band, since Magic keeps two
# vias that share a metal apart. Return the net and the x of each strap.
proc ::ladex::floorplan::strapArray {shape {vias 1}} {
    variable fingerHeight
    variable strapWidth
    variable strapPitch
    set arrayY [dict get $shape y]
    set arrayTop [dict get $shape top]
    set arrayRight [dict get $shape right]
    set straps {}
    set strapX {}
    set strap 0
    for {set sx [expr {[dict get $shape x] + 0.8}]} {$sx + $strapWidth <= $arrayRight - 0.5} {set sx [expr {$sx + $strapPitch}]} {
        set net [expr {$strap % 2 ? "VOUT" : "VDD"}]
        set bus [expr {$net eq "VDD" ? [dict get $shape vdd_bus] : [dict get $shape vout_bus]}]
        paint metal6 $sx [expr {[lindex $bus 0] + 0.5}] [expr {$sx + $strapWidth}] $arrayTop $net
        if {$vias} {
            paint via6 [expr {$sx + 0.05}] [expr {[lindex $bus 0] + 1.0}] [expr {$sx + $strapWidth - 0.05}] [expr {[lindex $bus 1] - 1.0}]
        }
        paint metal4 $sx $arrayY [expr {$sx + $strapWidth}] $arrayTop $net
        paint metal5 $sx $arrayY [expr {$sx + $strapWidth}] $arrayTop $net
        set other [expr {$net eq "VDD" ? "VOUT" : "VDD"}]
        for {set r 0} {$vias && $r < [dict get $shape rows]} {incr r} {
            set y [expr {$arrayY + $r * $fingerHeight}]
            lassign [bandRange $y [expr {$r % 2}] $net] b0 b1
            paint via3 [expr {$sx + 0.2}] [expr {$b0 + 0.15}] [expr {$sx + 1.8}] [expr {$b1 - 0.15}]
            paint via5 [expr {$sx + 0.5}] [expr {$b0 + 0.15}] [expr {$sx + 1.5}] [expr {$b1 - 0.15}]
            lassign [bandRange $y [expr {$r % 2}] $other] o0 o1
            paint via4 [expr {$sx + 0.2}] [expr {$o0 + 0.15}] [expr {$sx + 1.8}] [expr {$o1 - 0.15}]
        }
        lappend straps $net
        lappend strapX [snap $sx]
        incr strap
    }
    return [list $straps $strapX]
}

# Paint the VDD and VOUT buses from their spines to the array's right edge
proc ::ladex::floorplan::paintBuses {shape spineX} {
    lassign [dict get $shape vdd_bus] vdd0 vdd1
    lassign [dict get $shape vout_bus] vout0 vout1
    set left [expr {[dict get $spineX VDD] - 1.5}]
    paint metal7 $left $vdd0 [dict get $shape right] $vdd1 VDD
    paint metal7 [expr {[dict get $spineX VOUT] - 1.5}] $vout0 [dict get $shape right] $vout1 VOUT
}

# Place and route each row of cells
# Route the channel above each row. Return the rows' blocks, the right edge
# and the top of the last channel.
proc ::ladex::floorplan::placeRows {rows rowNets cells rowsX y right spineX tracksName} {
    variable section
    upvar 1 $tracksName tracks
    set blocks {}
    set rowIndex 0
    set instances 0
    foreach row $rows {
        lassign $row group members
        set section row:$rowIndex
        set rowY [expr {$y + 1.0}]
        lassign [placeRow $group $members $cells $rowsX $rowY $instances] stubs x height
        incr instances [llength $members]
        set right [expr {max($right, $x)}]
        lappend blocks [list $group $rowsX $rowY $x [expr {$rowY + $height}]]
        set y [routeChannel $stubs [expr {$rowY + $height}] [lindex $rowNets [expr {$rowIndex + 1}]] $spineX tracks]
        incr rowIndex
    }
    set section route
    return [list $blocks $right $y]
}

# Place one row of cells from the left
# Abut cells of the same kind whose rails carry the same nets. Return the
# stubs of the row's pins, its right end and its height.
proc ::ladex::floorplan::placeRow {group members cells x rowY instances} {
    variable cellGap
    variable measuring
    set height 0
    foreach member $members {
        set height [expr {max($height, [dict get $cells [lindex $member 0] height])}]
    }
    set previous {}
    set stubs {}
    foreach member $members {
        lassign $member name nets
        set cell [dict get $cells $name]
        set rails {}
        set pins {}
        dict for {pin rectangle} [dict get $cell ports] {
            lassign $rectangle layer px0 py0 px1 py1
            if {$px0 <= 0 && $px1 >= [dict get $cell width]} {
                dict set rails $pin [dict get $nets $pin]
            } else {
                lappend pins $pin
            }
        }
        set abut [expr {$previous ne "" && [lindex $previous 0] eq $name && [lindex $previous 1] eq $rails}]
        if {$previous ne "" && !$abut} {
            set x [expr {$x + $cellGap}]
        }
        place $name ${group}_$instances $x $rowY "" $nets $::ladex::floorplan::section
        incr instances
        if {$measuring} {
            set previous [list $name $rails]
            set x [expr {$x + [dict get $cell width]}]
            continue
        }

        # Start a run of rails with a stub left of it
        if {!$abut} {
            set offset 0.6
            dict for {pin net} $rails {
                lassign [dict get $cell ports $pin] layer px0 py0 px1 py1
                set railY [expr {$rowY + ($py0 + $py1) / 2.0}]
                paint $layer [expr {$x - $offset - 0.3}] [expr {$rowY + $py0}] $x [expr {$rowY + $py1}] $net
                lappend stubs [list $net [expr {$x - $offset}] $railY $layer [expr {$py1 - $py0}]]
                set offset [expr {$offset + 0.8}]
            }
        }

        # Drop a stub on every other pin
        dict for {pin at} [stubPlaces $cell $x $pins] {
            lassign [dict get $cell ports $pin] layer px0 py0 px1 py1
            lappend stubs [list [dict get $nets $pin] $at [expr {$rowY + ($py0 + $py1) / 2.0}] $layer [expr {min(0.3, $py1 - $py0)}]]
        }
        set previous [list $name $rails]
        set x [expr {$x + [dict get $cell width]}]
    }
    return [list $stubs $x $height]
}

# Tile the zero capacitor above the rows
# Return its block.
proc ::ladex::floorplan::tileCapacitor {cz cells rowsX y} {
    variable rowWidth
    set unit [dict get $cells cmim_unit width]
    set perRow [expr {max(1, min($cz, int(floor($rowWidth / $unit))))}]
    set czY [expr {$y + 2.0}]
    set czTop $czY
    set czRight $rowsX
    for {set i 0} {$i < $cz} {incr i} {
        set cx [expr {$rowsX + ($i % $perRow) * $unit}]
        set cy [expr {$czY + ($i / $perRow) * $unit}]
        place cmim_unit cz_$i $cx $cy "" {PLUS FB MINUS VOUT} capacitor
        set czTop [expr {max($czTop, $cy + $unit)}]
        set czRight [expr {max($czRight, $cx + $unit)}]
    }
    return [list zero_capacitor $rowsX $czY $czRight $czTop]
}

# Join the capacitor's plates to VOUT and FB
proc ::ladex::floorplan::joinPlates {spineX rowsX czY unit tracksName} {
    upvar 1 $tracksName tracks
    set vx [dict get $spineX VOUT]
    set fx [dict get $spineX FB]
    paint metal5 [expr {$vx - 0.15}] [expr {$czY + 1.0}] $rowsX [expr {$czY + 3.0}] VOUT
    dict lappend tracks VOUT [expr {$czY + 2.0}]
    set plusY [expr {$czY + $unit - 2.5}]
    paint metal6 [expr {$fx - 1.0}] [expr {$plusY - 1.5}] $rowsX [expr {$plusY + 1.5}] FB
    pad metal5 $fx $plusY 1.0 1.0 FB
    pad via5 $fx $plusY 0.8 0.8
    dict lappend tracks FB $plusY
}

# Join the VDD and VOUT spines to their buses
proc ::ladex::floorplan::joinSpinesToBuses {spineX shape tracksName} {
    upvar 1 $tracksName tracks
    foreach {net bus} [list VDD [dict get $shape vdd_bus] VOUT [dict get $shape vout_bus]] {
        set sx [dict get $spineX $net]
        set b0 [lindex $bus 0]
        paint metal6 [expr {$sx - 1.5}] [expr {$b0 + 1.0}] [expr {$sx + 1.5}] [expr {$b0 + 6.3}] $net
        paint via6 [expr {$sx - 1.0}] [expr {$b0 + 1.5}] [expr {$sx + 1.0}] [expr {$b0 + 3.5}]
        pad metal5 $sx [expr {$b0 + 4.9}] 1.0 1.0 $net
        pad via5 $sx [expr {$b0 + 4.9}] 0.8 0.8
        dict lappend tracks $net [expr {$b0 + 4.9}]
    }
}

# Draw each spine over the span of its tracks
proc ::ladex::floorplan::drawSpines {spineNets spineX tracks} {
    foreach net $spineNets {
        if {![dict exists $tracks $net]} {
            error "net $net has a spine but no track"
        }
        set ys [lsort -real [dict get $tracks $net]]
        set sx [dict get $spineX $net]
        set half [expr {[spineWidth $net] / 2.0}]
        paint metal5 [expr {$sx - $half}] [expr {[lindex $ys 0] - $half}] [expr {$sx + $half}] [expr {[lindex $ys end] + $half}] $net
    }
}

# Label the ports
# Label VDD and VOUT on their buses and every other port at the foot of its spine.
proc ::ladex::floorplan::labelPorts {spineX tracks shape} {
    variable ports
    set index 1
    foreach net $ports {
        switch -- $net {
            VDD {
                set sx [dict get $spineX VDD]
                lassign [dict get $shape vdd_bus] b0 b1
                label VDD $index metal7 [expr {$sx - 1.5}] $b0 [expr {$sx + 1.5}] $b1
            }
            VOUT {
                set sx [dict get $spineX VOUT]
                lassign [dict get $shape vout_bus] b0 b1
                label VOUT $index metal7 [expr {$sx - 1.5}] $b0 [expr {$sx + 1.5}] $b1
            }
            default {
                set sx [dict get $spineX $net]
                set low [lindex [lsort -real [dict get $tracks $net]] 0]
                label $net $index metal5 [expr {$sx - 0.15}] [expr {$low - 0.15}] [expr {$sx + 0.15}] [expr {$low + 0.85}]
            }
        }
        incr index
    }
}

# Find the band of a net in a row of the array
proc ::ladex::floorplan::bandRange {y flipped net} {
    variable fingerHeight
    set low [expr {$net eq "VDD" ? 1.2 : 6.2}]
    set high [expr {$net eq "VDD" ? 5.3 : 10.6}]
    if {$flipped} {
        return [list [expr {$y + $fingerHeight - $high}] [expr {$y + $fingerHeight - $low}]]
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

# Strap one finger's source and drain to the bands
proc ::ladex::floorplan::arrayFinger {x y flipped isM8} {
    set drain [expr {$isM8 ? "vg" : "VOUT"}]
    variable fingerHeight
    set flip [list apply {{y flipped height low high} {
        if {$flipped} {return [list [expr {$y + $height - $high}] [expr {$y + $height - $low}]]}
        return [list [expr {$y + $low}] [expr {$y + $high}]]
    }}]

    # Tie the source strip to the VDD band
    lassign [{*}$flip $y $flipped $fingerHeight 1.2 5.3] s0 s1
    paint metal2 [expr {$x + 0.14}] $s0 [expr {$x + 0.61}] $s1 VDD array
    lassign [{*}$flip $y $flipped $fingerHeight 1.4 3.0] v0 v1
    paint via1 [expr {$x + 0.225}] $v0 [expr {$x + 0.525}] $v1
    lassign [{*}$flip $y $flipped $fingerHeight 3.4 5.1] v0 v1
    paint via2 [expr {$x + 0.225}] $v0 [expr {$x + 0.525}] $v1

    # Tie the drain to the gate rail for M8, or else to the VOUT band
    if {$isM8} {
        lassign [{*}$flip $y $flipped $fingerHeight 10.9 11.2] p0 p1
        paint metal1 [expr {$x + 0.86}] $p0 [expr {$x + 1.39}] $p1 $drain array
        return
    }
    lassign [{*}$flip $y $flipped $fingerHeight 6.2 10.6] d0 d1
    paint metal2 [expr {$x + 0.89}] $d0 [expr {$x + 1.36}] $d1 $drain array
    lassign [{*}$flip $y $flipped $fingerHeight 6.4 8.2] v0 v1
    paint via1 [expr {$x + 0.975}] $v0 [expr {$x + 1.275}] $v1
    lassign [{*}$flip $y $flipped $fingerHeight 8.6 10.4] v0 v1
    paint via2 [expr {$x + 0.975}] $v0 [expr {$x + 1.275}] $v1
}

# Paint the VDD and VOUT bands of one row of the array
proc ::ladex::floorplan::arrayBands {x0 x1 y flipped} {
    foreach net {VDD VOUT} {
        lassign [bandRange $y $flipped $net] b0 b1
        paint metal3 $x0 $b0 $x1 $b1 $net array
    }
}

# Route one channel
# Give each net of the row a metal4 track above the row, join every stub to
# its track, and carry spined nets to the left. Return the channel's top.
proc ::ladex::floorplan::routeChannel {stubs base nets spineX tracksName} {
    variable stubWidth
    upvar 1 $tracksName tracks
    lassign [trackPlaces $base $nets] trackY top
    set extent {}
    foreach stub $stubs {
        lassign $stub net x y layer height
        if {![dict exists $trackY $net]} {
            error "net $net has a stub but no track"
        }
        set ty [dict get $trackY $net]
        pinVias $layer $x $y $height $net
        paint metal3 [expr {$x - $stubWidth / 2}] [expr {$y - 0.15}] [expr {$x + $stubWidth / 2}] [expr {$ty + 0.15}] $net
        pad via3 $x $ty 0.2 0.2
        pad metal4 $x $ty 0.3 0.3 $net
        dict lappend extent $net $x
    }
    dict for {net ty} $trackY {
        if {![dict exists $extent $net]} continue
        set xs [dict get $extent $net]
        if {[dict exists $spineX $net]} {
            set sx [dict get $spineX $net]
            lappend xs $sx
            pad via4 $sx $ty 0.2 0.2
            pad metal5 $sx $ty 0.3 0.3 $net
            dict lappend tracks $net $ty
        }
        set xs [lsort -real $xs]
        set half [expr {[width $net] / 2.0}]
        paint metal4 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + $half}] $net
    }
    return $top
}

# Place the tracks of a channel above its base
# Give the y of each net's track and the channel's top.
proc ::ladex::floorplan::trackPlaces {base nets} {
    variable trackPitch
    set trackY {}
    set top $base
    set below 0.15
    foreach net [lsort $nets] {
        set half [expr {[width $net] / 2.0}]
        set top [expr {$top + max($trackPitch, $below + $half + 0.5)}]
        dict set trackY $net $top
        set below $half
    }
    return [list $trackY [expr {$top + max($trackPitch, $below + 0.65)}]]
}

# Width of a net's spine
proc ::ladex::floorplan::spineWidth {net} {
    variable wideSpines
    if {[dict exists $wideSpines $net]} {
        return [dict get $wideSpines $net]
    }
    return 0.3
}

# Width of a net's tracks
proc ::ladex::floorplan::width {net} {
    variable wide
    if {[dict exists $wide $net]} {
        return [dict get $wide $net]
    }
    return 0.3
}

# Tile ldo_core and place it in ldo
# Run the two Magic scripts with the kit's set-up and print their progress, so
# that a refusal shows its message.
proc ::ladex::floorplan::main {options} {
    set parameters [file join $::ladex::root build ldo layout.tcl]
    set out ""
    foreach {key value} $options {
        switch -- $key {
            -parameters {set parameters [file normalize $value]}
            -out {set out [file normalize $value]}
            default {error "unknown option $key (use -parameters, -out)"}
        }
    }
    package require ladex::kit
    lassign [::ladex::kit::where] kit pdkRoot
    set rc [file join $pdkRoot $kit libs.tech magic $kit.magicrc]
    if {![file exists $rc]} {
        error "no IHP SG13G2 Magic set-up at $rc"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    tile $rc $parameters $out [list PDK=$kit PDK_ROOT=$pdkRoot]
}

# Tile ldo_core and ldo in a scratch folder and move the views into place
# Check the parameters and every final name first. Move the views only when
# both of Magic's scripts succeeded, ldo_core.mag, the target of make, last.
proc ::ladex::floorplan::tile {rc parameters out kitEnvironment} {
    # Load the writer here, since Magic's scripts source this file without
    # ladex's packages on their path.
    package require ladex::output
    readLayout $parameters
    if {$out eq ""} {
        set build [file join $::ladex::root build]
        set folders [dict create mag [file join $build layout] gds [file join $build gds] lef [file join $build lef]]
    } else {
        set folders [dict create mag $out gds $out lef $out]
    }
    set finals {}
    foreach {name kind} {ldo_core.gds gds ldo.gds gds ldo.lef lef ldo.mag mag ldo_core.mag mag} {
        lappend finals $name [file join [dict get $folders $kind] $name]
    }
    ::ladex::output::check [dict values $finals]

    # Run both scripts into the scratch folder
    # Give tile_top the core's final folder, which ldo.mag must name.
    set scratch [::ladex::output::partial [file join [dict get $folders mag] tile]]
    file delete -force $scratch
    file mkdir $scratch
    set environment [concat $kitEnvironment [list LAYOUT_PARAMETERS=$parameters LAYOUT_OUT=$scratch \
        LAYOUT_CORE_FOLDER=[dict get $folders mag]]]
    try {
        foreach {script mark} {tile_core ldo_core.gds tile_top ldo.lef} {
            set path [file join $::ladex::root layout $script.tcl]
            set status [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1} output]
            set lines [split [string map {"\nchild process exited abnormally" ""} $output] \n]
            puts [join [lsearch -all -inline $lines $script:*] \n]
            if {$status || ![llength [lsearch -all $lines "$script: wrote*$mark"]]} {
                error "$script failed: [magicReason $lines $script]"
            }
        }
        set moves {}
        dict for {name final} $finals {
            lappend moves [file join $scratch $name] $final
        }
        ::ladex::output::place $moves
    } finally {
        file delete -force $scratch
    }
    puts "layout: moved ldo_core and ldo into [join [lsort -unique [dict values $folders]] {, }]"
}

# Give the last lines that Magic printed after it loaded a script
proc ::ladex::floorplan::magicReason {lines script} {
    set start [lsearch -glob $lines "Loading \"*$script.tcl\" from command line."]
    set said [lsearch -all -inline -not -regexp [lrange $lines [expr {$start + 1}] end] {^\s*$}]
    if {![llength $said]} {
        return "Magic printed nothing after it loaded $script.tcl"
    }
    return [join [lrange $said end-4 end] \n]
}
