# Pin access of a LEF view

package provide ladex::access 1.0
package require ladex::kit

namespace eval ::ladex::access {
    # Statements skipped to their semicolon, by the block they stand in
    variable skipped {
        library {VERSION NOWIREEXTENSIONATPIN NAMESCASESENSITIVE DIVIDERCHAR BUSBITCHARS MANUFACTURINGGRID USEMINSPACING CLEARANCEMEASURE}
        macro {CLASS FOREIGN SYMMETRY SITE SOURCE EEQ LEQ POWER PROPERTY FIXEDMASK}
        pin {DIRECTION USE SHAPE TAPERRULE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY PROPERTY}
    }
}

# Give the kit's technology LEF
proc ::ladex::access::kitTech {} {
    lassign [::ladex::kit::where] kit root
    return [file join $root $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

# Read a file whole, naming it when it cannot be read
proc ::ladex::access::readText {path} {
    if {![file isfile $path]} {error "no file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the layer stack of a technology LEF
# Return a list of layers bottom up, each a dict of name, type, and for a
# routing layer its width and least spacing. Take the least spacing from the
# SPACING statements and the first column of a spacing table.
proc ::ladex::access::readTech {path} {
    set layers {}
    set layer ""
    set table 0
    set number 0
    foreach line [split [readText $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {$layer eq ""} {
            if {[regexp {^LAYER\s+(\S+)\s*$} $line -> name]} {
                set layer [dict create name $name type "" width "" spacing {} line $number]
                set table 0
            }
            continue
        }
        if {[regexp {^END\s+(\S+)\s*$} $line -> name]} {
            if {$name ne [dict get $layer name]} {
                error "$path line $number: END $name closes layer [dict get $layer name]"
            }
            lappend layers $layer
            set layer ""
            continue
        }
        if {[regexp {^TYPE\s+(\S+)\s*;$} $line -> type]} {
            dict set layer type $type
        } elseif {[regexp {^WIDTH\s+(\S+)\s*;$} $line -> width]} {
            dict set layer width $width
        } elseif {[regexp {^SPACING\s+(\S+)\s*;$} $line -> spacing]} {
            dict lappend layer spacing $spacing
        } elseif {[regexp {^SPACINGTABLE(\s|$)} $line]} {
            set table 1
        } elseif {$table && [regexp {^WIDTH\s+(\S+)\s+(\S+)} $line -> width spacing]} {
            if {[string is double -strict $width] && $width == 0} {dict lappend layer spacing $spacing}
        }
        if {[string index $line end] eq ";"} {set table 0}
    }
    if {$layer ne ""} {error "$path: layer [dict get $layer name] has no END"}

    # Check each routing layer
    set stack {}
    foreach layer $layers {
        set name [dict get $layer name]
        switch -- [dict get $layer type] {
            ROUTING {
                set width [dict get $layer width]
                if {![string is double -strict $width] || $width <= 0} {
                    error "$path: routing layer $name has no WIDTH"
                }
                set least ""
                foreach spacing [dict get $layer spacing] {
                    if {![string is double -strict $spacing] || $spacing <= 0} {
                        error "$path: routing layer $name has a spacing '$spacing'"
                    }
                    if {$least eq "" || $spacing < $least} {set least $spacing}
                }
                if {$least eq ""} {error "$path: routing layer $name has no SPACING"}
                lappend stack [dict create name $name type ROUTING width $width spacing $least]
            }
            "" {error "$path: layer $name has no TYPE"}
            default {
                lappend stack [dict create name $name type [dict get $layer type]]
            }
        }
    }
    foreach layer $stack {
        if {[dict get $layer type] eq "ROUTING"} {return $stack}
    }
    error "$path: no routing layer"
}

# Split a LEF into tokens with their line numbers
proc ::ladex::access::tokens {text} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {\S+} [regsub {#.*$} $line ""]] {
            if {$word ne ";" && [string index $word end] eq ";"} {
                lappend tokens [list [string range $word 0 end-1] $number] [list ";" $number]
            } else {
                lappend tokens [list $word $number]
            }
        }
    }
    return $tokens
}

# Take the next token, refusing the end of the file
proc ::ladex::access::take {tokens atName path} {
    upvar 1 $atName at
    if {$at >= [llength $tokens]} {error "$path: the file ends inside a statement or block"}
    set token [lindex $tokens $at]
    incr at
    return $token
}

# Take the words up to the semicolon
proc ::ladex::access::statement {tokens atName path} {
    upvar 1 $atName at
    set words {}
    while 1 {
        if {$at >= [llength $tokens]} {error "$path: the file ends inside a statement"}
        lassign [lindex $tokens $at] word
        incr at
        if {$word eq ";"} {return $words}
        lappend words $word
    }
}

# Check that words are numbers
proc ::ladex::access::numbers {words path line what} {
    foreach word $words {
        if {![string is double -strict $word]} {
            error "$path line $line: $what has '$word', not a number"
        }
    }
    return $words
}

# Read a macro LEF
# Return a dict of the macro's name, outline {x0 y0 x1 y1}, pins (name to a
# list of {layer x0 y0 x1 y1}) and obstructions (a list of the same).
proc ::ladex::access::readMacro {path} {
    variable skipped
    set tokens [tokens [readText $path]]
    set count [llength $tokens]
    set at 0
    set macro ""
    set ended 0

    while {$at < $count} {
        lassign [take $tokens at $path] word line
        if {$ended} {error "$path line $line: '$word' after END LIBRARY"}
        if {$word in [dict get $skipped library]} {
            statement $tokens at $path
        } elseif {$word eq "MACRO"} {
            if {$macro ne ""} {error "$path line $line: a second MACRO, and the check reads one"}
            lassign [take $tokens at $path] name
            set macro [dict create name $name origin {0 0} size "" pins {} obstructions {}]
            set inMacro 1
            while {$inMacro} {
                lassign [take $tokens at $path] word line
                if {$word in [dict get $skipped macro]} {
                    statement $tokens at $path
                } elseif {$word eq "ORIGIN"} {
                    set words [statement $tokens at $path]
                    if {[llength $words] != 2} {error "$path line $line: ORIGIN takes two numbers"}
                    dict set macro origin [numbers $words $path $line ORIGIN]
                } elseif {$word eq "SIZE"} {
                    set words [statement $tokens at $path]
                    if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
                        error "$path line $line: SIZE takes a width BY a height"
                    }
                    set size [numbers [lreplace $words 1 1] $path $line SIZE]
                    if {[lindex $size 0] <= 0 || [lindex $size 1] <= 0} {error "$path line $line: SIZE is not positive"}
                    dict set macro size $size
                } elseif {$word eq "PIN"} {
                    lassign [take $tokens at $path] pin
                    if {[dict exists $macro pins $pin]} {error "$path line $line: pin $pin twice"}
                    set shapes {}
                    while 1 {
                        lassign [take $tokens at $path] word line
                        if {$word eq "END"} {
                            lassign [take $tokens at $path] name
                            if {$name ne $pin} {error "$path line $line: END $name closes pin $pin"}
                            break
                        } elseif {$word eq "PORT"} {
                            lappend shapes {*}[geometry $tokens at $path $line port]
                        } elseif {$word in [dict get $skipped pin] || [string match ANTENNA* $word]} {
                            statement $tokens at $path
                        } else {
                            error "$path line $line: '$word' in pin $pin is not read"
                        }
                    }
                    if {![llength $shapes]} {error "$path: pin $pin has no shape"}
                    dict set macro pins $pin $shapes
                } elseif {$word eq "OBS"} {
                    dict lappend macro obstructions {*}[geometry $tokens at $path $line obs]
                } elseif {$word eq "END"} {
                    lassign [take $tokens at $path] name
                    if {$name ne [dict get $macro name]} {error "$path line $line: END $name closes macro [dict get $macro name]"}
                    set inMacro 0
                } else {
                    error "$path line $line: '$word' in macro [dict get $macro name] is not read"
                }
            }
        } elseif {$word eq "END"} {
            lassign [take $tokens at $path] name
            if {$name ne "LIBRARY"} {error "$path line $line: END $name outside a block"}
            set ended 1
        } else {
            error "$path line $line: '$word' is not read"
        }
    }
    if {!$ended} {error "$path: no END LIBRARY, so the file may be cut short"}
    if {$macro eq ""} {error "$path: no MACRO"}
    if {[dict get $macro size] eq ""} {error "$path: macro [dict get $macro name] has no SIZE"}
    if {![dict size [dict get $macro pins]]} {error "$path: macro [dict get $macro name] has no pin"}

    # Place the outline and keep every shape inside it
    lassign [dict get $macro origin] ox oy
    lassign [dict get $macro size] width height
    set outline [list [expr {-$ox}] [expr {-$oy}] [expr {$width - $ox}] [expr {$height - $oy}]]
    dict set macro outline $outline
    dict for {pin shapes} [dict get $macro pins] {
        foreach shape $shapes {
            if {![inside [lrange $shape 1 end] $outline]} {
                error "$path: a shape of pin $pin on [lindex $shape 0] lies outside the outline"
            }
        }
    }
    return $macro
}

# Read the shapes of a PORT or OBS block up to its END
proc ::ladex::access::geometry {tokens atName path line block} {
    upvar 1 $atName at
    set shapes {}
    set layer ""
    set start $line
    while 1 {
        if {$at >= [llength $tokens]} {error "$path: the $block block of line $start has no END"}
        lassign [take $tokens at $path] word line
        set words [expr {$word eq "END" ? {} : [statement $tokens at $path]}]
        switch -- $word {
            END {return $shapes}
            LAYER {
                if {![llength $words]} {error "$path line $line: LAYER without a name"}
                set layer [lindex $words 0]
            }
            RECT {
                if {$layer eq ""} {error "$path line $line: RECT before any LAYER"}
                if {[lindex $words 0] eq "MASK"} {set words [lrange $words 2 end]}
                if {[llength $words] != 4} {error "$path line $line: RECT takes four numbers"}
                lassign [numbers $words $path $line RECT] x0 y0 x1 y1
                lappend shapes [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
            }
            WIDTH - CLASS {}
            default {error "$path line $line: '$word' in $block is not read"}
        }
    }
}

# Tell whether a rectangle lies inside another
proc ::ladex::access::inside {rect outer} {
    lassign $rect x0 y0 x1 y1
    lassign $outer ox0 oy0 ox1 oy1
    return [expr {$x0 >= $ox0 && $y0 >= $oy0 && $x1 <= $ox1 && $y1 <= $oy1}]
}

# Give the index of a coordinate in a sorted list
proc ::ladex::access::index {values value} {
    return [lsearch -exact -sorted -real $values $value]
}

# Find a free path from one pin to the outline
# Grow every other shape on a routing layer by the layer's spacing and half its
# least width. What stays free is where a wire's centre line may run. Step
# between free cells of a layer and through a via where both layers are free.
# Return {edge layer x y} of the first free cell on the outline, or {}.
proc ::ladex::access::reach {macro stack pin} {
    lassign [dict get $macro outline] ox0 oy0 ox1 oy1
    set routing {}
    foreach layer $stack {
        if {[dict get $layer type] eq "ROUTING"} {lappend routing [dict get $layer name]}
    }
    foreach layer $stack {dict set known [dict get $layer name] $layer}

    # Gather the blocking shapes, grown
    set blocks {}
    set cuts {}
    set own {}
    set shapes [dict get $macro obstructions]
    dict for {name pinShapes} [dict get $macro pins] {
        if {$name eq $pin} {
            set own $pinShapes
        } else {
            lappend shapes {*}$pinShapes
        }
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {![dict exists $known $layer]} {error "layer $layer of the LEF is not in the technology"}
        set facts [dict get $known $layer]
        switch -- [dict get $facts type] {
            ROUTING {
                set grow [expr {[dict get $facts spacing] + [dict get $facts width] / 2.0}]
                lappend blocks [list $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
            }
            CUT {lappend cuts $shape}
        }
    }
    foreach shape $own {
        set layer [lindex $shape 0]
        if {![dict exists $known $layer] || [dict get $known $layer type] ne "ROUTING"} {
            error "pin $pin lies on $layer, which is not a routing layer of the technology"
        }
    }

    # Cut the outline into cells at every edge
    set xs [list $ox0 $ox1]
    set ys [list $oy0 $oy1]
    foreach shape [concat $blocks $cuts $own] {
        lassign $shape - x0 y0 x1 y1
        foreach x [list $x0 $x1] {if {$x > $ox0 && $x < $ox1} {lappend xs $x}}
        foreach y [list $y0 $y1] {if {$y > $oy0 && $y < $oy1} {lappend ys $y}}
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the blocked cells of each layer
    set spanOf [list apply {{xs ys x0 y0 x1 y1} {
        set i0 [::ladex::access::index $xs [expr {max($x0, [lindex $xs 0])}]]
        set i1 [::ladex::access::index $xs [expr {min($x1, [lindex $xs end])}]]
        set j0 [::ladex::access::index $ys [expr {max($y0, [lindex $ys 0])}]]
        set j1 [::ladex::access::index $ys [expr {min($y1, [lindex $ys end])}]]
        return [list $i0 $j0 $i1 $j1]
    }}]
    array set blocked {}
    foreach shape $blocks {
        lassign $shape layer x0 y0 x1 y1
        if {$x1 <= $ox0 || $x0 >= $ox1 || $y1 <= $oy0 || $y0 >= $oy1} continue
        lassign [{*}$spanOf $xs $ys $x0 $y0 $x1 $y1] i0 j0 i1 j1
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {set blocked($layer,$i,$j) 1}
        }
    }

    # Mark the cells where a cut obstruction stops a via
    array set noVia {}
    foreach shape $cuts {
        lassign $shape layer x0 y0 x1 y1
        if {$x1 <= $ox0 || $x0 >= $ox1 || $y1 <= $oy0 || $y0 >= $oy1} continue
        set below [lsearch -exact $routing [belowCut $stack $layer]]
        if {$below < 0} continue
        lassign [{*}$spanOf $xs $ys $x0 $y0 $x1 $y1] i0 j0 i1 j1
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {set noVia($below,$i,$j) 1}
        }
    }

    # Start from the free cells of the pin's own shapes
    set queue {}
    array set seen {}
    foreach shape $own {
        lassign $shape layer x0 y0 x1 y1
        set level [lsearch -exact $routing $layer]
        lassign [{*}$spanOf $xs $ys $x0 $y0 $x1 $y1] i0 j0 i1 j1
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                if {![info exists blocked($layer,$i,$j)] && ![info exists seen($level,$i,$j)]} {
                    set seen($level,$i,$j) 1
                    lappend queue [list $level $i $j]
                }
            }
        }
    }

    # Search breadth first
    set top [expr {[llength $routing] - 1}]
    for {set k 0} {$k < [llength $queue]} {incr k} {
        lassign [lindex $queue $k] level i j
        set layer [lindex $routing $level]
        set edge ""
        if {$i == 0} {set edge left} elseif {$i == $columns - 1} {set edge right} elseif {$j == 0} {set edge bottom} elseif {$j == $rows - 1} {set edge top}
        if {$edge ne ""} {
            set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            return [list $edge $layer $x $y]
        }
        set steps [list [list $level [expr {$i - 1}] $j] [list $level [expr {$i + 1}] $j] \
            [list $level $i [expr {$j - 1}]] [list $level $i [expr {$j + 1}]]]
        if {$level < $top && ![info exists noVia($level,$i,$j)]} {lappend steps [list [expr {$level + 1}] $i $j]}
        if {$level > 0 && ![info exists noVia([expr {$level - 1}],$i,$j)]} {lappend steps [list [expr {$level - 1}] $i $j]}
        foreach step $steps {
            lassign $step l2 i2 j2
            if {$i2 < 0 || $j2 < 0 || $i2 >= $columns || $j2 >= $rows} continue
            if {[info exists seen($l2,$i2,$j2)] || [info exists blocked([lindex $routing $l2],$i2,$j2)]} continue
            set seen($l2,$i2,$j2) 1
            lappend queue $step
        }
    }
    return {}
}

# Give the routing layer under a cut layer
proc ::ladex::access::belowCut {stack cut} {
    set below ""
    foreach layer $stack {
        if {[dict get $layer name] eq $cut} {return $below}
        if {[dict get $layer type] eq "ROUTING"} {set below [dict get $layer name]}
    }
    return ""
}

# Check every pin of a LEF
# Return a list of {pin layer result} with the reached edge, layer and point,
# or an empty result for a pin walled in.
proc ::ladex::access::check {lef tech} {
    set stack [readTech $tech]
    set macro [readMacro $lef]
    set results {}
    foreach pin [lsort [dict keys [dict get $macro pins]]] {
        set layer [lindex [dict get $macro pins $pin] 0 0]
        lappend results [list $pin $layer [reach $macro $stack $pin]]
    }
    return [list [dict get $macro name] $results]
}

# Run ladex access
proc ::ladex::access::main {arguments} {
    set lef [file join $::ladex::root build lef ldo.lef]
    set tech ""
    foreach {option value} $arguments {
        switch -- $option {
            -lef {set lef $value}
            -tech {set tech $value}
            default {error "unknown option '$option': give -lef FILE and -tech FILE"}
        }
    }
    if {[llength $arguments] % 2} {error "option '[lindex $arguments end]' has no value"}
    if {$tech eq ""} {set tech [kitTech]}
    puts "access: reading $lef"
    lassign [check $lef $tech] name results
    set walled {}
    foreach result $results {
        lassign $result pin layer found
        if {[llength $found]} {
            lassign $found edge exit x y
            puts [format "access: %-8s on %-9s reaches the %s edge on %s at %.3f, %.3f um" $pin $layer $edge $exit $x $y]
        } else {
            puts [format "access: %-8s on %-9s has no free path to the outline" $pin $layer]
            lappend walled $pin
        }
    }
    if {[llength $walled]} {
        error "[llength $walled] of [llength $results] pins of $name cannot be reached: [join $walled {, }]"
    }
    puts "access: every pin of $name reaches the outline"
}
