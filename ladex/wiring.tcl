# Wiring capacitance from the floor plan

package provide ladex::wiring 1.0
package require ladex::floorplan
package require ladex::netlist
package require ladex::output

namespace eval ::ladex::wiring {
    # Layer stack
    # Give each conductor its bottom and thickness in um above the active
    # surface, from the SG13G2 Process Specification, section 2.16 (Layer
    # Thickness Values). The field oxide puts the substrate 0.40 um under
    # the surface, and the MIM top plate sits 0.04 um over Metal5.
    variable stack {
        poly   {0.00 0.16}
        metal1 {0.64 0.42}
        metal2 {1.60 0.49}
        metal3 {2.63 0.49}
        metal4 {3.66 0.49}
        metal5 {4.69 0.49}
        mim    {5.22 0.15}
        metal6 {6.03 2.00}
        metal7 {10.83 3.00}
    }
    variable field 0.40

    # Layers from the substrate up, the first two never conductors of their own
    variable order {well diff poly metal1 metal2 metal3 metal4 metal5 mim metal6 metal7}

    # Area capacitances in aF/um2
    # Take the measured values of the SG13G2 Process Specification, section
    # 2.17 (Parasitic Capacitances), where it gives one, and the permittivity
    # that its Metal1 to Metal2 value gives over the isolator of section 2.16
    # for every other pair.
    variable measured {
        metal1,floor 37 metal1,diff 59 metal2,metal1 68 metal3,metal2 68 metal4,metal3 68
        metal5,metal4 68 metal6,metal5 42.5 metal7,metal6 13
    }
    variable permittivity [expr {68 * 0.54}]

    # Fringe of one edge, in units of the permittivity
    # Take the fringe term of Sakurai and Tamaru's line over a plane, 1.40
    # (T/H)^0.222 for each edge, and spread it sideways as a line charge's
    # image does, the share within a distance d of the edge being
    # 2/pi atan(d/H).
    variable fringeScale 1.40
    variable fringePower 0.222

    # Side coupling between two edges on one layer, k/(s + offset) in aF/um
    # The specification gives no lateral capacitance, so take k and the
    # offset of the kit's Magic technology, extract section, defaultsidewall.
    variable sidewall {
        poly {11.722 -0.023} metal1 {28.735 -0.057} metal2 {40.981 -0.033} metal3 {37.679 -0.045}
        metal4 {49.526 0.004} metal5 {53.129 0.021} metal6 {162.172 0.343} metal7 {227.323 1.893}
    }

    # Look this far past an edge, in um, four track pitches
    variable halo 3.2

    # Bucket size of the spatial index in um
    variable bucket 4.0

    # Layers of a Magic cell
    # Give each type its layers, a contact two of them, and its kind: well,
    # diff, tie (a diffusion that joins the well), gate or a plain conductor.
    # The resistor body belongs to no net and carries no parasitic.
    variable magicLayers {
        nwell {well well} ndiff {diff diff} pdiff {diff diff} ptapdiff {diff diff} psubdiff {diff diff}
        ntapdiff {diff tie} nsubdiff {diff tie}
        ndiffc {{diff metal1} diff} pdiffc {{diff metal1} diff} ptapdiffcont {{diff metal1} diff}
        psubdiffcont {{diff metal1} diff} ntapdiffcont {{diff metal1} tie} nsubdiffcont {{diff metal1} tie}
        nmos {poly gate} pmos {poly gate} poly {poly plain} polycont {{poly metal1} plain} ppolyres {{} none}
        metal1 {metal1 plain} via1 {{metal1 metal2} plain} metal2 {metal2 plain} via2 {{metal2 metal3} plain}
        metal3 {metal3 plain} via3 {{metal3 metal4} plain} metal4 {metal4 plain} via4 {{metal4 metal5} plain}
        metal5 {metal5 plain} mimcap {mim plain} mimcapcontact {{mim metal6} plain} via5 {{metal5 metal6} plain}
        metal6 {metal6 plain} via6 {{metal6 metal7} plain} metal7 {metal7 plain}
    }

    # Sections of a Magic cell that hold no paint
    variable skippedSections {checkpaint labels properties end}

    # Nets that the model holds fixed
    variable fixedNets {VSS VDD VREF}

    # Cells read, their models, and the array's per-finger model, by leaf folder
    variable cache
    array set cache {}
}

# Layer helpers
proc ::ladex::wiring::rank {layer} {
    variable order
    set index [lsearch -exact $order $layer]
    if {$index < 0} {
        error "layer '$layer' is not a layer of the wiring estimate (known: [join $order {, }])"
    }
    return $index
}

proc ::ladex::wiring::bottom {layer} {
    variable stack
    variable field
    switch -- $layer {
        well {return [expr {-$field}]}
        diff {return 0.0}
        default {return [lindex [dict get $stack $layer] 0]}
    }
}

proc ::ladex::wiring::top {layer} {
    variable stack
    variable field
    switch -- $layer {
        well {return [expr {-$field}]}
        diff {return 0.0}
        default {return [expr {[lindex [dict get $stack $layer] 0] + [lindex [dict get $stack $layer] 1]}]}
    }
}

# Area capacitance of a layer over a lower one, or over the floor
# The MIM plate over Metal5 is the capacitor itself, so weigh it as nothing.
proc ::ladex::wiring::areaCap {upper lower} {
    variable measured
    variable permittivity
    if {$upper eq "mim" && $lower eq "metal5"} {return 0.0}
    set key $upper,[expr {$lower eq "well" ? "floor" : $lower}]
    if {[dict exists $measured $key]} {return [dict get $measured $key]}
    return [expr {$permittivity / ([bottom $upper] - [top $lower])}]
}

# Gap from a layer's bottom down to a lower layer's top, or up to an upper layer's bottom
proc ::ladex::wiring::gap {layer other} {
    if {[rank $other] < [rank $layer]} {
        return [expr {[bottom $layer] - [top $other]}]
    }
    return [expr {[bottom $other] - [top $layer]}]
}

# Fringe of one edge of a layer towards a plane at a gap, in aF/um
proc ::ladex::wiring::fringeCap {layer gap} {
    variable stack
    variable permittivity
    variable fringeScale
    variable fringePower
    set thickness [lindex [dict get $stack $layer] 1]
    return [expr {$permittivity * $fringeScale * pow($thickness / $gap, $fringePower)}]
}

# Share of an edge's fringe that lands between two distances from the edge
proc ::ladex::wiring::share {near far gap} {
    set scale [expr {2.0 / acos(-1)}]
    if {$far eq "inf"} {
        return [expr {1.0 - $scale * atan($near / $gap)}]
    }
    return [expr {$scale * (atan($far / $gap) - atan($near / $gap))}]
}

# Side coupling of a layer at a spacing, in aF/um
proc ::ladex::wiring::sideCap {layer spacing} {
    variable sidewall
    if {![dict exists $sidewall $layer]} {return 0.0}
    lassign [dict get $sidewall $layer] k offset
    return [expr {$k / ($spacing + $offset)}]
}

# Build the tables the engine reads for every pair of layers
proc ::ladex::wiring::tables {} {
    variable order
    variable tablesBuilt
    if {[info exists tablesBuilt]} {return $tablesBuilt}
    set result {}
    set conductors [lrange $order 2 end]
    foreach upper $conductors {
        dict set result area $upper floor [areaCap $upper well]
        dict set result fringe $upper floor [fringeCap $upper [expr {[bottom $upper] - [bottom well]}]]
        dict set result gap $upper floor [expr {[bottom $upper] - [bottom well]}]
        foreach other [concat diff $conductors] {
            if {$other eq $upper || ($upper eq "poly" && $other eq "diff")} continue
            set g [gap $upper $other]
            if {$g <= 0} {error "layers $upper and $other overlap in the stack"}
            dict set result gap $upper $other $g
            dict set result fringe $upper $other [fringeCap $upper $g]
            if {[rank $other] < [rank $upper]} {
                dict set result area $upper $other [areaCap $upper $other]
            }
        }
    }
    set tablesBuilt $result
    return $result
}

# Spatial index
# Keep each piece's number in every bucket its rectangle touches.
proc ::ladex::wiring::index {pieces} {
    variable bucket
    set grid {}
    set number 0
    foreach piece $pieces {
        lassign $piece net layer kind active x0 y0 x1 y1
        set i1 [expr {int(floor($x1 / $bucket))}]
        set j0 [expr {int(floor($y0 / $bucket))}]
        set j1 [expr {int(floor($y1 / $bucket))}]
        for {set i [expr {int(floor($x0 / $bucket))}]} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                dict lappend grid $i,$j $number
            }
        }
        incr number
    }
    return $grid
}

# List the pieces whose buckets touch a rectangle
proc ::ladex::wiring::near {grid x0 y0 x1 y1} {
    variable bucket
    set found {}
    set i1 [expr {int(floor($x1 / $bucket))}]
    set j0 [expr {int(floor($y0 / $bucket))}]
    set j1 [expr {int(floor($y1 / $bucket))}]
    for {set i [expr {int(floor($x0 / $bucket))}]} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            if {[dict exists $grid $i,$j]} {
                lappend found {*}[dict get $grid $i,$j]
            }
        }
    }
    return [lsort -integer -unique $found]
}

# Merge the overlapping shapes of each net, layer, kind and activity
# Return pieces that do not overlap within their group. Shapes that only
# touch stay apart, and the edges they share count as inside the net.
proc ::ladex::wiring::pieces {shapes} {
    set groups {}
    foreach shape $shapes {
        lassign $shape net layer kind active x0 y0 x1 y1
        if {$x1 - $x0 <= 1e-9 || $y1 - $y0 <= 1e-9} continue
        dict lappend groups [list $net $layer $kind $active] [list $x0 $y0 $x1 $y1]
    }
    set result {}
    dict for {key rectangles} $groups {
        foreach rectangle [union $rectangles] {
            lappend result [concat $key $rectangle]
        }
    }
    return $result
}

# Give non-overlapping rectangles covering the union of some rectangles
# Gather the rectangles that overlap or touch into clusters, and cut each
# cluster of more than one into bands along y.
proc ::ladex::wiring::union {rectangles} {
    set count [llength $rectangles]
    if {$count < 2} {return $rectangles}
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    set numbered {}
    set i 0
    foreach r $rectangles {
        lappend numbered [list {*}$r $i]
        incr i
    }
    set sorted [lsort -real -index 0 $numbered]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $sorted $a] ax0 ay0 ax1 ay1 ai
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $sorted $b] bx0 by0 bx1 by1 bi
            if {$bx0 > $ax1 + 1e-9} break
            if {$by0 <= $ay1 + 1e-9 && $by1 >= $ay0 - 1e-9 && ($bx0 < $ax1 - 1e-9 || ($by0 < $ay1 - 1e-9 && $by1 > $ay0 + 1e-9))} {
                set ra [root $parent $ai]
                set rb [root $parent $bi]
                if {$ra != $rb} {lset parent $ra $rb}
            }
        }
    }
    set clusters {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend clusters [root $parent $i] [lindex $rectangles $i]
    }
    set result {}
    dict for {key members} $clusters {
        if {[llength $members] == 1} {
            lappend result [lindex $members 0]
        } else {
            lappend result {*}[bands $members]
        }
    }
    return $result
}

# Find the root of an element in a parent list
proc ::ladex::wiring::root {parent i} {
    while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
    return $i
}

# Cut overlapping rectangles into bands of merged x intervals
proc ::ladex::wiring::bands {rectangles} {
    set ys [lsort -real -unique [concat {*}[lmap r $rectangles {list [lindex $r 1] [lindex $r 3]}]]]
    set result {}
    set open {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set intervals {}
        foreach r $rectangles {
            lassign $r x0 y0 x1 y1
            if {$y0 <= $ya + 1e-9 && $y1 >= $yb - 1e-9} {lappend intervals [list $x0 $x1]}
        }
        set merged [mergeIntervals $intervals]
        if {$open ne "" && [lindex $open 0] eq $merged} {
            lset open 2 $yb
            continue
        }
        if {$open ne ""} {
            lassign $open intervals0 start end
            foreach interval $intervals0 {lappend result [list [lindex $interval 0] $start [lindex $interval 1] $end]}
        }
        set open [expr {[llength $merged] ? [list $merged $ya $yb] : ""}]
    }
    if {$open ne ""} {
        lassign $open intervals0 start end
        foreach interval $intervals0 {lappend result [list [lindex $interval 0] $start [lindex $interval 1] $end]}
    }
    return $result
}

# Merge overlapping or touching intervals
proc ::ladex::wiring::mergeIntervals {intervals} {
    set result {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval a b
        if {[llength $result] && $a <= [lindex $result end 1] + 1e-9} {
            lset result end 1 [expr {max($b, [lindex $result end 1])}]
        } else {
            lappend result [list $a $b]
        }
    }
    return $result
}

# Take intervals out of a list of free intervals
proc ::ladex::wiring::subtractInterval {free a b} {
    set result {}
    foreach interval $free {
        lassign $interval c d
        if {$b <= $c + 1e-9 || $a >= $d - 1e-9} {
            lappend result $interval
            continue
        }
        if {$a > $c + 1e-9} {lappend result [list $c $a]}
        if {$b < $d - 1e-9} {lappend result [list $b $d]}
    }
    return $result
}

# Take a rectangle out of a list of rectangles
proc ::ladex::wiring::subtractRectangle {rectangles cut} {
    lassign $cut cx0 cy0 cx1 cy1
    set result {}
    foreach r $rectangles {
        lassign $r x0 y0 x1 y1
        if {$cx0 >= $x1 - 1e-9 || $cx1 <= $x0 + 1e-9 || $cy0 >= $y1 - 1e-9 || $cy1 <= $y0 + 1e-9} {
            lappend result $r
            continue
        }
        if {$cy0 > $y0 + 1e-9} {lappend result [list $x0 $y0 $x1 $cy0]}
        if {$cy1 < $y1 - 1e-9} {lappend result [list $x0 $cy1 $x1 $y1]}
        set ya [expr {max($y0, $cy0)}]
        set yb [expr {min($y1, $cy1)}]
        if {$cx0 > $x0 + 1e-9} {lappend result [list $x0 $ya $cx0 $yb]}
        if {$cx1 < $x1 - 1e-9} {lappend result [list $cx1 $ya $x1 $yb]}
    }
    return $result
}

# Add a capacitance between two nets
proc ::ladex::wiring::add {capsName a b value} {
    upvar 1 $capsName caps
    if {$a eq $b || $value == 0} return
    set key [expr {[string compare $a $b] < 0 ? "$a $b" : "$b $a"}]
    if {[info exists caps($key)]} {
        set caps($key) [expr {$caps($key) + $value}]
    } else {
        set caps($key) $value
    }
}

# Weigh the pieces
#
# Each active piece of a conductor gives its area to the nearest conductor
# under it, or to the floor, and each of its outer edges gives side
# coupling to the nearest piece on its layer within the halo and its fringe
# to the pieces under and over the strip beside it, nearest layer first,
# and the rest of the fringe under it to the floor. Inactive pieces only
# shield and receive, so that a piece of a tiled pattern can be weighed
# with its neighbours and counted once per tile. Side coupling counts half
# from each edge of a facing pair. Return a dictionary from pairs of nets to
# capacitances in aF. The floor is the well's net over a well and the
# floor net elsewhere.
proc ::ladex::wiring::weigh {pieces floor} {
    variable halo
    variable order
    set tables [tables]
    set grid [index $pieces]
    set ranks {}
    foreach piece $pieces {lappend ranks [rank [lindex $piece 1]]}
    array set caps {}
    set number -1
    foreach piece $pieces {
        incr number
        lassign $piece net layer kind active x0 y0 x1 y1
        if {!$active || $kind ne "plain" || $layer in {well diff}} continue
        set rank [lindex $ranks $number]

        # Gather the pieces within the halo, with their ranks
        set around {}
        foreach other [near $grid [expr {$x0 - $halo}] [expr {$y0 - $halo}] [expr {$x1 + $halo}] [expr {$y1 + $halo}]] {
            if {$other == $number} continue
            lappend around [list [lindex $ranks $other] {*}[lindex $pieces $other]]
        }

        # Weigh the area against the layers under it, nearest first
        set left [list [list $x0 $y0 $x1 $y1]]
        foreach item [lsort -integer -decreasing -index 0 $around] {
            lassign $item r otherNet - otherKind - ox0 oy0 ox1 oy1
            if {$r >= $rank || $r == 0 || ![llength $left]} continue
            if {$ox0 >= $x1 || $ox1 <= $x0 || $oy0 >= $y1 || $oy1 <= $y0} continue
            if {$r == 1 && $rank == 2} continue
            set area 0.0
            foreach r2 $left {
                lassign $r2 a0 b0 a1 b1
                set w [expr {min($a1, $ox1) - max($a0, $ox0)}]
                set h [expr {min($b1, $oy1) - max($b0, $oy0)}]
                if {$w > 0 && $h > 0} {set area [expr {$area + $w * $h}]}
            }
            if {$area <= 0} continue
            add caps $net $otherNet [expr {$area * [dict get $tables area $layer [lindex $order $r]]}]
            set left [subtractRectangle $left [list $ox0 $oy0 $ox1 $oy1]]
        }
        set floorArea [dict get $tables area $layer floor]
        foreach r2 $left {
            lassign $r2 a0 b0 a1 b1
            set total [expr {($a1 - $a0) * ($b1 - $b0)}]
            foreach item $around {
                lassign $item r wellNet - - - wx0 wy0 wx1 wy1
                if {$r != 0} continue
                set w [expr {min($a1, $wx1) - max($a0, $wx0)}]
                set h [expr {min($b1, $wy1) - max($b0, $wy0)}]
                if {$w > 0 && $h > 0} {
                    add caps $net $wellNet [expr {$w * $h * $floorArea}]
                    set total [expr {$total - $w * $h}]
                }
            }
            if {$total > 1e-12} {add caps $net $floor [expr {$total * $floorArea}]}
        }

        # Weigh each side: direction, edge position, span, outward sign
        # Leave the MIM plate's edges to the capacitor's own model.
        if {$layer eq "mim"} continue
        foreach side [list [list x $x1 $y0 $y1 1] [list x $x0 $y0 $y1 -1] [list y $y1 $x0 $x1 1] [list y $y0 $x0 $x1 -1]] {
            foreach {otherNet value} [edge $tables $piece $rank $side $around $floor] {
                add caps $net $otherNet $value
            }
        }
    }
    return [array get caps]
}

# Give the fringe of an edge to a conductor over the open stretches that it faces
# Spread the fringe sideways as 2/pi atan(d / gap) and give a net and its
# capacitance for every open stretch that the conductor covers.
proc ::ladex::wiring::facing {open near far gap weight net} {
    set result {}
    foreach interval $open {
        lassign $interval e f
        set m [expr {max($e, $near)}]
        set n [expr {min($f, $far)}]
        if {$n > $m + 1e-9} {
            lappend result $net [expr {$weight * (atan($n / $gap) - atan($m / $gap))}]
        }
    }
    return $result
}

# Weigh one side of a piece
# A side is its axis (x for a vertical edge), its position, its span along
# the edge and its outward sign. Take the pieces around it with their ranks,
# and return pairs of net and capacitance.
proc ::ladex::wiring::edge {tables piece rank side around floor} {
    variable halo
    variable order
    lassign $piece net layer
    lassign $side axis at u0 u1 sign
    set result {}

    # Split the edge into parts that the net covers, parts facing a piece
    # of the layer at a distance, and parts facing nothing
    set free [list [list $u0 $u1]]
    set facing {}
    set crossing {}
    foreach item $around {
        lassign $item r otherNet - otherKind - ox0 oy0 ox1 oy1
        if {$axis eq "x"} {
            if {$sign > 0} {
                set near [expr {$ox0 - $at}]
                set far [expr {$ox1 - $at}]
            } else {
                set near [expr {$at - $ox1}]
                set far [expr {$at - $ox0}]
            }
            set a $oy0
            set b $oy1
        } else {
            if {$sign > 0} {
                set near [expr {$oy0 - $at}]
                set far [expr {$oy1 - $at}]
            } else {
                set near [expr {$at - $oy1}]
                set far [expr {$at - $oy0}]
            }
            set a $ox0
            set b $ox1
        }
        if {$far <= 1e-9 || $near >= $halo || $b <= $u0 + 1e-9 || $a >= $u1 - 1e-9} continue
        if {$r == $rank} {
            if {$near <= 1e-9} {
                # Count a piece of the net across the edge as inside it
                if {$otherNet eq $net} {set free [subtractInterval $free $a $b]}
            } elseif {$otherKind eq "plain"} {
                lappend facing [list $near $a $b $otherNet]
            }
        } elseif {!($r == 1 && $rank == 2)} {
            lappend crossing [list $r $otherNet [expr {max(0.0, $near)}] $far $a $b]
        }
    }
    set parts {}
    foreach candidate [lsort -real -index 0 $facing] {
        if {![llength $free]} break
        lassign $candidate distance a b otherNet
        foreach interval $free {
            lassign $interval c d
            set p [expr {max($a, $c)}]
            set q [expr {min($b, $d)}]
            if {$q > $p + 1e-9} {lappend parts [list $p $q $distance $otherNet]}
        }
        set free [subtractInterval $free $a $b]
    }
    foreach interval $free {
        lappend parts [list {*}$interval inf ""]
    }

    set floorGap [dict get $tables gap $layer floor]
    set floorFringe [dict get $tables fringe $layer floor]
    set scale [expr {2.0 / acos(-1)}]
    foreach part $parts {
        lassign $part p q distance otherNet

        # Couple to the facing piece
        if {$distance ne "inf" && $otherNet ne $net} {
            lappend result $otherNet [expr {0.5 * ($q - $p) * [sideCap $layer $distance]}]
        }
        set reach [expr {$distance eq "inf" ? $halo : $distance}]

        # Cut the part where the pieces under and over it begin and end
        set cuts [list $p $q]
        set here {}
        foreach item $crossing {
            lassign $item r otherNet near far a b
            if {$b <= $p + 1e-9 || $a >= $q - 1e-9 || $near >= $reach} continue
            lappend here $item
            if {$a > $p} {lappend cuts $a}
            if {$b < $q} {lappend cuts $b}
        }
        if {![llength $here]} {
            set floorShare [expr {$distance eq "inf" ? 1.0 : $scale * atan($reach / $floorGap)}]
            lappend result $floor [expr {($q - $p) * $floorFringe * $floorShare}]
            continue
        }
        # File each piece under the stretches between cuts that it covers
        set cuts [lsort -real -unique $cuts]
        set stretches [expr {[llength $cuts] - 1}]
        array unset covering
        foreach item $here {
            lassign $item r otherNet near far a b
            set first [expr {max(0, [lsearch -sorted -real -bisect $cuts [expr {$a + 1e-9}]])}]
            for {set k $first} {$k < $stretches && [lindex $cuts $k] < $b - 1e-9} {incr k} {
                lappend covering($k) $item
            }
        }
        for {set k 0} {$k < $stretches} {incr k} {
            set c [lindex $cuts $k]
            set d [lindex $cuts [expr {$k + 1}]]
            if {$d - $c <= 1e-9} continue
            set length [expr {$d - $c}]
            set under {}
            set over {}
            set wells {}
            if {[info exists covering($k)]} {
                foreach item $covering($k) {
                    set r [lindex $item 0]
                    if {$r == 0} {
                        lappend wells $item
                    } elseif {$r < $rank} {
                        lappend under $item
                    } else {
                        lappend over $item
                    }
                }
            }

            # Give the fringe under and over the edge to the nearest layer first
            foreach {group direction} [list $under -decreasing $over -increasing] {
                set open [list [list 0.0 $reach]]
                foreach item [lsort -integer $direction -index 0 $group] {
                    lassign $item r otherNet near far
                    set far [expr {min($far, $reach)}]
                    set other [lindex $order $r]
                    set g [dict get $tables gap $layer $other]
                    if {$otherNet ne $net} {
                        set fringe [dict get $tables fringe $layer $other]
                        lappend result {*}[facing $open $near $far $g [expr {$length * $fringe * $scale}] $otherNet]
                    }
                    set open [subtractInterval $open $near $far]
                }
                if {$direction eq "-decreasing"} {set openUnder $open}
            }

            # Give the rest under the edge to a well or the floor, and the
            # part beyond the halo where nothing faces the edge
            set open $openUnder
            set tail $floor
            foreach item $wells {
                lassign $item r wellNet near far
                lappend result {*}[facing $open $near $far $floorGap [expr {$length * $floorFringe * $scale}] $wellNet]
                set open [subtractInterval $open $near $far]
                if {$near <= $reach && $far >= $reach - 1e-9} {set tail $wellNet}
            }
            set floorShare 0.0
            foreach interval $open {
                lassign $interval e f
                set floorShare [expr {$floorShare + $scale * (atan($f / $floorGap) - atan($e / $floorGap))}]
            }
            lappend result $floor [expr {$length * $floorFringe * $floorShare}]
            if {$distance eq "inf"} {
                lappend result $tail [expr {$length * $floorFringe * (1.0 - $scale * atan($reach / $floorGap))}]
            }
        }
    }
    return $result
}

# Give a rectangle's distances from an edge and its span along the edge
proc ::ladex::wiring::project {axis sign at x0 y0 x1 y1} {
    if {$axis eq "x"} {
        if {$sign > 0} {return [list [expr {$x0 - $at}] [expr {$x1 - $at}] $y0 $y1]}
        return [list [expr {$at - $x1}] [expr {$at - $x0}] $y0 $y1]
    }
    if {$sign > 0} {return [list [expr {$y0 - $at}] [expr {$y1 - $at}] $x0 $x1]}
    return [list [expr {$at - $y1}] [expr {$at - $y0}] $x0 $x1]
}

# Read a Magic cell into rectangles in um, with its subcells flattened
# Return the paint as a list of Magic type and rectangle, and the labels
# of the cell itself as name, type and rectangle.
proc ::ladex::wiring::readMagic {folder cell} {
    variable magicLayers
    variable skippedSections
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "no leaf cell $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set section ""
    set paint {}
    set labels {}
    set number 0
    set use ""
    foreach line $lines {
        incr number
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni $skippedSections && ![dict exists $magicLayers $section]} {
                error "$path line $number: layer '$section' is not a layer the wiring estimate knows"
            }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$section ni $skippedSections} {
                lappend paint [list $section [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            }
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> type x0 y0 x1 y1 name]} {
            if {![dict exists $magicLayers $type]} {
                error "$path line $number: label $name on layer '$type', which the wiring estimate does not know"
            }
            lappend labels [list $name $type [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        } elseif {[regexp {^use (\S+)} $line -> use]} {
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            if {$use eq ""} {error "$path line $number: a transform with no use before it"}
            lassign [readMagic $folder $use] inner
            foreach item $inner {
                lassign $item type x0 y0 x1 y1
                set xa [expr {$a * $x0 + $b * $y0 + $c * $scale}]
                set ya [expr {$d * $x0 + $e * $y0 + $f * $scale}]
                set xb [expr {$a * $x1 + $b * $y1 + $c * $scale}]
                set yb [expr {$d * $x1 + $e * $y1 + $f * $scale}]
                lappend paint [list $type [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
            }
            set use ""
        }
    }
    return [list $paint $labels]
}

# Name the nets of a cell's paint
# Join touching paint of one layer, the layers of a contact, and a well
# with its ties. Name each net by the first label on it, a net with no label
# by its place in the cell. Take each paint as a Magic type, a rectangle
# and whether it is weighed, 1 by default. Return the shapes as net, layer,
# kind, whether weighed and rectangle.
proc ::ladex::wiring::cellNets {paint labels {prefix ""}} {
    variable magicLayers
    set items {}
    set owner {}
    set number 0
    foreach item $paint {
        lassign $item type x0 y0 x1 y1 active
        if {$active eq ""} {set active 1}
        lassign [dict get $magicLayers $type] layers kind
        foreach layer $layers {
            switch -- $layer {
                well {set itemKind well}
                diff {set itemKind [expr {$kind eq "tie" ? "tie" : "diff"}]}
                poly {set itemKind [expr {$kind eq "gate" ? "gate" : "plain"}]}
                default {set itemKind plain}
            }
            lappend items [list $layer $itemKind $x0 $y0 $x1 $y1 $active]
            lappend owner $number
        }
        incr number
    }

    # Join the items
    set count [llength $items]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    set first {}
    for {set i 0} {$i < $count} {incr i} {
        set o [lindex $owner $i]
        if {[dict exists $first $o]} {
            set parent [join2 $parent $i [dict get $first $o]]
        } else {
            dict set first $o $i
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] layerA kindA ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] layerB kindB bx0 by0 bx1 by1
            if {$bx0 > $ax1 + 1e-9 || $bx1 < $ax0 - 1e-9 || $by0 > $ay1 + 1e-9 || $by1 < $ay0 - 1e-9} continue
            if {$layerA eq $layerB} {
                if {$layerA eq "diff" && ($kindA eq "tie") != ($kindB eq "tie")} continue
                set parent [join2 $parent $i $j]
            } elseif {[lsort [list $layerA $layerB]] eq {diff well} && "tie" in [list $kindA $kindB]} {
                set parent [join2 $parent $i $j]
            }
        }
    }

    # Name the nets by their labels
    set names {}
    foreach label $labels {
        lassign $label name type lx0 ly0 lx1 ly1
        set layer [lindex [dict get $magicLayers $type] 0 0]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $items $i] layer2 - x0 y0 x1 y1
            if {$layer2 ne $layer || $x0 > $lx1 || $x1 < $lx0 || $y0 > $ly1 || $y1 < $ly0} continue
            set r [root $parent $i]
            if {![dict exists $names $r]} {dict set names $r $prefix$name}
            break
        }
    }
    set shapes {}
    for {set i 0} {$i < $count} {incr i} {
        set r [root $parent $i]
        set net [expr {[dict exists $names $r] ? [dict get $names $r] : "~$prefix$r"}]
        lassign [lindex $items $i] layer kind x0 y0 x1 y1 active
        lappend shapes [list $net $layer $kind $active $x0 $y0 $x1 $y1]
    }
    return $shapes
}

# Join two elements of a parent list
proc ::ladex::wiring::join2 {parent a b} {
    set ra [root $parent $a]
    set rb [root $parent $b]
    if {$ra != $rb} {lset parent $ra $rb}
    return $parent
}

# Move, and flip upside down within a height, the paint of a cell
proc ::ladex::wiring::placePaint {paint dx dy {flip 0} {height 0} {active 1}} {
    set result {}
    foreach item $paint {
        lassign $item type x0 y0 x1 y1
        if {$flip} {
            lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
        }
        lappend result [list $type [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] $active]
    }
    return $result
}

proc ::ladex::wiring::placeLabels {labels dx dy prefix} {
    return [lmap label $labels {
        lassign $label name type x0 y0 x1 y1
        list $prefix$name $type [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }]
}

# Read a leaf cell once per folder and file time
proc ::ladex::wiring::leaf {folder cell} {
    variable cache
    set path [file normalize [file join $folder $cell.mag]]
    set stamp [expr {[file exists $path] ? [list [file size $path] [file mtime $path]] : ""}]
    if {![info exists cache(read,$path)] || [lindex $cache(read,$path) 0] ne $stamp} {
        lassign [readMagic $folder $cell] paint labels
        set frame [::ladex::floorplan::readCell $path]
        set cache(read,$path) [list $stamp [dict create paint $paint labels $labels \
            width [dict get $frame width] height [dict get $frame height]]]
    }
    return [lindex $cache(read,$path) 1]
}

# Model the capacitances of a leaf cell in a row
# Weigh the cell alone, or with a copy abutted on its left, its right or
# both, whose nets are named left:PORT and right:PORT. Give the floor as
# ~substrate and a net with no port as ~ and its place.
proc ::ladex::wiring::cellModel {folder cell variant} {
    variable cache
    set data [leaf $folder $cell]
    set key model,[file normalize $folder],$cell,$variant,[info exists cache(read,[file normalize [file join $folder $cell.mag]])]
    set stampKey [lindex $cache(read,[file normalize [file join $folder $cell.mag]]) 0]
    if {[info exists cache($key)] && [lindex $cache($key) 0] eq $stampKey} {
        return [lindex $cache($key) 1]
    }
    set width [dict get $data width]
    set paint [dict get $data paint]
    set labels [dict get $data labels]
    set sides [dict get {alone {} left {left} right {right} both {left right}} $variant]
    foreach side $sides {
        set dx [expr {$side eq "left" ? -$width : $width}]
        lappend paint {*}[placePaint [dict get $data paint] $dx 0 0 0 0]
        lappend labels {*}[placeLabels [dict get $data labels] $dx 0 $side:]
    }
    set shapes [cellNets $paint $labels]
    set model [weigh [pieces $shapes] ~substrate]
    set cache($key) [list $stampKey $model]
    return $model
}

# Give the shapes of one finger of the pass array with its straps and bands
# Draw them with the floor plan's own procedures in its wiring mode, and
# the finger's paint with its ports on the finger's nets.
proc ::ladex::wiring::fingerShapes {folder x y flipped isM8 active tag} {
    namespace upvar ::ladex::floorplan commands commands wiring wiring drawing drawing \
        fingerPitch pitch fingerHeight height
    set saved [list $commands $wiring $drawing]
    try {
        set commands {}
        set wiring {}
        set drawing 0
        ::ladex::floorplan::arrayFinger $x $y $flipped $isM8
        ::ladex::floorplan::arrayBands $x [expr {$x + $pitch}] $y $flipped
        set drawn $wiring
    } finally {
        lassign $saved commands wiring drawing
    }
    set shapes {}
    foreach item $drawn {
        lassign $item net layer x0 y0 x1 y1
        lappend shapes [list $net $layer plain $active $x0 $y0 $x1 $y1]
    }
    set data [leaf $folder pass_finger]
    set nets [expr {$isM8 ? {D vg G vg S VDD} : {D VOUT G vg S VDD}}]
    set paint [placePaint [dict get $data paint] $x $y $flipped $height $active]
    set labels [placeLabels [dict get $data labels] $x $y ""]
    if {$flipped} {
        set labels [lmap label [dict get $data labels] {
            lassign $label name type x0 y0 x1 y1
            list $name $type [expr {$x0 + $x}] [expr {$y + $height - $y1}] [expr {$x1 + $x}] [expr {$y + $height - $y0}]
        }]
    }
    foreach shape [cellNets $paint $labels $tag:] {
        set net [lindex $shape 0]
        set port [string range $net [string length $tag:] end]
        if {[string index $net 0] ne "~" && [dict exists $nets $port]} {
            lset shape 0 [dict get $nets $port]
        }
        lappend shapes $shape
    }
    return $shapes
}

# Model one finger of the pass array among its neighbours
# Weigh a finger of an unflipped row with two fingers on each side and the
# flipped rows above and below, all of the same kind, and count only the
# centre's own shapes, so that the model times the fingers gives the array.
proc ::ladex::wiring::fingerModel {folder isM8} {
    variable cache
    set data [leaf $folder pass_finger]
    set path [file normalize [file join $folder pass_finger.mag]]
    set key finger,$path,$isM8
    set stamp [lindex $cache(read,$path) 0]
    if {[info exists cache($key)] && [lindex $cache($key) 0] eq $stamp} {
        return [lindex $cache($key) 1]
    }
    namespace upvar ::ladex::floorplan fingerPitch pitch fingerHeight height
    set shapes {}
    foreach row {-1 0 1} {
        for {set column -2} {$column <= 2} {incr column} {
            set active [expr {$row == 0 && $column == 0}]
            lappend shapes {*}[fingerShapes $folder [expr {$column * $pitch}] [expr {$row * $height}] \
                [expr {$row != 0}] $isM8 $active f${row}_$column]
        }
    }
    set model [weigh [pieces $shapes] VSS]
    set cache($key) [list $stamp $model]
    return $model
}

# Estimate the wiring capacitance of a plan
#
# Cut the plan into tiles: a strip under the rows that holds the pass
# array's wiring, a strip over them that holds the zero capacitor, and for
# each row with its channel a tile left of the cells, where the tracks meet
# the spines, and a tile for each cell. Weigh each tile's own shapes with
# the shapes within the halo around it as context, and keep the result by
# the tile's shapes, moved to a common origin, so that a tile met again
# costs only its key. Add the model of each cell in a row with the nets of
# its ports and of the cells abutted to it, and the pass array's per-finger
# models times its fingers. Return a dictionary from pairs of nets to
# farads, without the nets a cell holds inside.
proc ::ladex::wiring::estimate {plan folder} {
    variable magicLayers

    # Gather the shapes, each with its row, and the cells of the rows
    set shapes {}
    dict for {net items} [dict get $plan wiring] {
        foreach item $items {
            lassign $item layer x0 y0 x1 y1 width length group
            if {$group eq "array"} continue
            rank $layer
            lappend shapes [list $net $layer plain 1 $x0 $y0 $x1 $y1]
        }
    }
    set rows {}
    set starts {}
    foreach instance [dict get $plan cells] {
        lassign $instance cell name x y orientation nets group
        if {$group eq "array"} continue
        set data [leaf $folder $cell]
        if {$group eq "capacitor"} {
            foreach shape [cellNets [placePaint [dict get $data paint] $x $y] \
                    [placeLabels [dict get $data labels] $x $y ""] $name:] {
                set port [string range [lindex $shape 0] [string length $name:] end]
                if {[dict exists $nets $port]} {lset shape 0 [dict get $nets $port]}
                lappend shapes $shape
            }
        } elseif {[string match row:* $group]} {
            foreach label [dict get $data labels] {
                lassign $label port type x0 y0 x1 y1
                set layer [lindex [dict get $magicLayers $type] 0 0]
                lappend shapes [list [dict get $nets $port] $layer plain 0 \
                    [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
            }
            dict lappend starts $group $x
            lappend rows [list $y $x $cell $nets [dict get $data width] $group]
        } else {
            error "a cell $name of group '$group' that the estimate does not place"
        }
    }

    # Cut the plan into strips along y at the rows, and the rows at their cells
    set spans {}
    dict for {net items} [dict get $plan wiring] {
        foreach item $items {
            lassign $item layer x0 y0 x1 y1 width length group
            if {![string match row:* $group]} continue
            if {![dict exists $spans $group]} {
                dict set spans $group [list $y0 $y1]
            } else {
                lassign [dict get $spans $group] low high
                dict set spans $group [list [expr {min($low, $y0)}] [expr {max($high, $y1)}]]
            }
        }
    }
    foreach row $rows {
        lassign $row y x cell nets width group
        lassign [dict get $spans $group] low high
        dict set spans $group [list [expr {min($low, $y)}] $high]
    }
    set order [lsort -real -index 1 [lmap {group span} $spans {list $group [lindex $span 0] [lindex $span 1]}]]
    set far 1e6
    set tiles {}
    set below [lindex $order 0 1]
    lappend tiles [list -$far -$far $far $below 0]
    set count [llength $order]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $order $k] group low high
        set top [expr {$k + 1 < $count ? 0.5 * ($high + [lindex $order [expr {$k + 1}] 1]) : $high}]
        set cuts [lsort -real -unique [dict get $starts $group]]
        lappend tiles [list -$far $below [lindex $cuts 0] $top 0]
        foreach xa $cuts xb [concat [lrange $cuts 1 end] $far] {
            lappend tiles [list $xa $below $xb $top 1]
        }
        set below $top
    }
    lappend tiles [list -$far $below $far $far 0]

    # Weigh each tile, or take it from the cache
    array set total {}
    set grid [index $shapes]
    lassign [dict get $plan outline] ex0 ey0 ex1 ey1
    foreach tile $tiles {
        lassign $tile xa ya xb yb moves
        set tile [list [expr {max($xa, $ex0 - 5.0)}] [expr {max($ya, $ey0 - 5.0)}] \
            [expr {min($xb, $ex1 + 5.0)}] [expr {min($yb, $ey1 + 5.0)}] $moves]
        foreach {pair value} [weighTile $shapes $grid $tile $folder] {add total {*}$pair $value}
    }

    # Add the cells of the rows with their abutted neighbours
    set rows [lsort -real -index 0 [lsort -real -index 1 $rows]]
    set count [llength $rows]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rows $i] y x cell nets width
        set left ""
        set right ""
        if {$i > 0} {
            lassign [lindex $rows [expr {$i - 1}]] y2 x2 cell2 nets2 width2
            if {abs($y2 - $y) < 1e-6 && $cell2 eq $cell && abs($x2 + $width2 - $x) < 1e-6} {set left $nets2}
        }
        if {$i + 1 < $count} {
            lassign [lindex $rows [expr {$i + 1}]] y2 x2 cell2 nets2 width2
            if {abs($y2 - $y) < 1e-6 && $cell2 eq $cell && abs($x + $width - $x2) < 1e-6} {set right $nets2}
        }
        set variant [expr {$left ne "" ? ($right ne "" ? "both" : "left") : ($right ne "" ? "right" : "alone")}]
        foreach {pair value} [cellModel $folder $cell $variant] {
            set mapped [lmap name $pair {cellNet $name $nets $left $right}]
            if {"" in $mapped} continue
            add total {*}$mapped $value
        }
    }

    # Add the pass array
    set array [dict get $plan array]
    foreach {isM8 count} [list 0 [dict get $array mp] 1 [dict get $array m8]] {
        foreach {pair value} [fingerModel $folder $isM8] {
            if {[string match ~* [lindex $pair 0]] || [string match ~* [lindex $pair 1]]} continue
            add total {*}$pair [expr {$value * $count}]
        }
    }
    set result {}
    foreach key [lsort [array names total]] {
        if {[string match ~* [lindex $key 0]] || [string match ~* [lindex $key 1]]} continue
        dict set result $key [expr {$total($key) * 1e-18}]
    }
    return $result
}

# Weigh the shapes of one tile
# A tile is its rectangle and whether it moves along x with its cell.
# Count the parts of the shapes inside the tile, with the parts around it
# within the halo as context, and keep the result by the shapes in nm from
# the tile's corner, or its height alone for a tile that does not move.
proc ::ladex::wiring::weighTile {shapes grid tile folder} {
    variable halo
    variable cache
    lassign $tile xa ya xb yb moves
    set wx0 [expr {$xa - $halo}]
    set wy0 [expr {$ya - $halo}]
    set wx1 [expr {$xb + $halo}]
    set wy1 [expr {$yb + $halo}]
    set dx [expr {$moves ? $xa : 0.0}]
    set dy $ya
    set parts {}
    foreach number [near $grid $wx0 $wy0 $wx1 $wy1] {
        lassign [lindex $shapes $number] net layer kind active x0 y0 x1 y1
        if {$x1 <= $wx0 || $x0 >= $wx1 || $y1 <= $wy0 || $y0 >= $wy1} continue
        if {$x0 >= $xa && $x1 <= $xb && $y0 >= $ya && $y1 <= $yb} {
            lappend parts [list $net $layer $kind $active [expr {round(($x0 - $dx) * 1000)}] [expr {round(($y0 - $dy) * 1000)}] \
                [expr {round(($x1 - $dx) * 1000)}] [expr {round(($y1 - $dy) * 1000)}]]
            continue
        }
        set x0 [expr {max($x0, $wx0)}]
        set y0 [expr {max($y0, $wy0)}]
        set x1 [expr {min($x1, $wx1)}]
        set y1 [expr {min($y1, $wy1)}]
        set outside [list [list $x0 $y0 $x1 $y1]]
        if {$x1 > $xa && $x0 < $xb && $y1 > $ya && $y0 < $yb} {
            set inside [list [expr {max($x0, $xa)}] [expr {max($y0, $ya)}] [expr {min($x1, $xb)}] [expr {min($y1, $yb)}]]
            lassign $inside a b c d
            lappend parts [list $net $layer $kind $active [expr {round(($a - $dx) * 1000)}] [expr {round(($b - $dy) * 1000)}] \
                [expr {round(($c - $dx) * 1000)}] [expr {round(($d - $dy) * 1000)}]]
            set outside [subtractRectangle $outside $inside]
        }
        foreach r $outside {
            lassign $r a b c d
            lappend parts [list $net $layer $kind 0 [expr {round(($a - $dx) * 1000)}] [expr {round(($b - $dy) * 1000)}] \
                [expr {round(($c - $dx) * 1000)}] [expr {round(($d - $dy) * 1000)}]]
        }
    }
    if {![llength [lsearch -all -index 3 -exact $parts 1]]} {return {}}
    set parts [lsort $parts]
    set key tile,[file normalize $folder],$parts
    if {![info exists cache($key)]} {
        set pieces [lmap part $parts {
            lassign $part net layer kind active a b c d
            list $net $layer $kind $active [expr {$a / 1000.0}] [expr {$b / 1000.0}] [expr {$c / 1000.0}] [expr {$d / 1000.0}]
        }]
        set cache($key) [weigh [pieces $pieces] VSS]
    }
    return $cache($key)
}

# Give the rectangle that holds some shapes
proc ::ladex::wiring::extent {shapes} {
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach shape $shapes {
        lassign $shape - - - - a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Give the net of a name in a cell's model, or "" for a net inside the cell
proc ::ladex::wiring::cellNet {name nets left right} {
    if {$name eq "~substrate"} {return VSS}
    if {[string index $name 0] eq "~"} {return ""}
    foreach {prefix map} [list left: $left right: $right] {
        if {[string match $prefix* $name]} {
            set port [string range $name [string length $prefix] end]
            return [expr {[dict exists $map $port] ? [dict get $map $port] : ""}]
        }
    }
    if {![dict exists $nets $name]} {
        error "a cell's port $name has no net"
    }
    return [dict get $nets $name]
}

# Sum each net's capacitance to every other net
proc ::ladex::wiring::totals {estimate} {
    set result {}
    dict for {pair value} $estimate {
        foreach net $pair {dict set result $net [expr {[dictValue $result $net] + $value}]}
    }
    return $result
}

proc ::ladex::wiring::dictValue {values key} {
    if {[dict exists $values $key]} {return [dict get $values $key]}
    return 0.0
}

# Estimate the wiring of a sizing
# Build the layout parameters as ladex netlist writes them, plan them in
# the wiring mode and weigh the plan. Return the estimate and the outline.
proc ::ladex::wiring::forDesign {design sizing leafFolder} {
    set layout [::ladex::netlist::layoutParameters $design $sizing]
    set plan [::ladex::floorplan::plan $layout $leafFolder wiring]
    return [dict create estimate [estimate $plan $leafFolder] outline [dict get $plan outline]]
}

# Give an estimate as capacitor stamps of the extended model
# Leave out the pairs of two nets that the model holds fixed.
proc ::ladex::wiring::stamps {estimate} {
    variable fixedNets
    set result {}
    dict for {pair farads} $estimate {
        lassign $pair a b
        if {$a in $fixedNets && $b in $fixedNets} continue
        lappend result [list c $a $b $farads wiring]
    }
    return $result
}

# Write an estimate as the text of wiring.tcl
proc ::ladex::wiring::text {result source} {
    lassign [dict get $result outline] x0 y0 x1 y1
    set lines [list "# Wiring capacitance of ldo_core, written by ladex size from [file tail $source]. Do not edit." ""]
    lappend lines [format "# The floor plan's outline is %.2f um by %.2f um, %.0f um2." \
        [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend lines "# Each net's capacitance to every other net, in F:"
    dict for {net farads} [totals [dict get $result estimate]] {
        lappend lines [format "#   %-6s %.4g" $net $farads]
    }
    lappend lines "" [list set outline [lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}]]
    dict for {pair farads} [dict get $result estimate] {
        lappend lines [format "set wiring(%s,%s) %.6g" {*}$pair $farads]
    }
    return "[join $lines \n]\n"
}

# Read wiring.tcl
# Return the estimate and the outline, and refuse a missing file, a pair
# that is not two nets and a value that is not a capacitance, naming them.
proc ::ladex::wiring::readFile {path} {
    if {![file exists $path]} {
        error "no wiring estimate $path: run ladex size first"
    }
    lassign [::ladex::netlist::sourceSafe $path {list [array get wiring] [set outline]} "a wiring estimate"] pairs outline
    if {[llength $outline] != 4 || [llength [lmap value $outline {if {[string is double -strict $value]} {set value} else continue}]] != 4} {
        error "$path gives outline = '$outline', not four coordinates"
    }
    if {![llength $pairs]} {
        error "$path gives no wiring(NET,NET)"
    }
    set estimate {}
    foreach {key value} $pairs {
        set nets [split $key ,]
        if {[llength $nets] != 2 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $nets 0]] \
                || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $nets 1]] || [lindex $nets 0] eq [lindex $nets 1]} {
            error "$path gives wiring($key), which does not name two nets"
        }
        if {![string is double -strict $value] || $value <= 0 || $value > 1e-9} {
            error "$path gives wiring($key) = '$value', not a capacitance in F"
        }
        dict set estimate $nets $value
    }
    return [dict create estimate $estimate outline $outline]
}
