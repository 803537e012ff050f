# Leaf cell drawing

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run the leaf step and return its exit status and output
proc drawLeaf {args} {
    set out [makeDirectory leaf_[clock clicks]]
    set status [catch {exec make -s -C $::root/layout leaf LEAF_OUT=$out {*}$args 2>@1} output]
    return [list $status $output $out]
}

test leaf-1 "every leaf cell is drawn on ihp-sg13g2" -body {
    lassign [drawLeaf] status output out
    set drawn {}
    foreach cell {pass_finger mirror_pair_p mirror_pair_n cmim_unit rppd_unit
            short_pmos short_nmos third_finger clamp_stack} {
        set channel [open $out/$cell.mag]
        set text [read $channel]
        close $channel
        if {[regexp -line {^tech ihp-sg13g2$} $text]} {lappend drawn $cell}
    }
    list $status $drawn
} -result {0 {pass_finger mirror_pair_p mirror_pair_n cmim_unit rppd_unit short_pmos short_nmos third_finger clamp_stack}}

test leaf-2 "a kit folder without IHP SG13G2 fails" -body {
    set nokit [makeDirectory nokit]
    lassign [drawLeaf PDK_ROOT=$nokit] status output
    list $status [string match "*no IHP SG13G2 Magic set-up*" $output]
} -result {1 1}

test leaf-3 "a drawing that paints an unknown layer fails" -body {
    lassign [drawLeaf DRAW=$root/tests/cases/draw_garbled.tcl] status output
    list $status [string match "*draw_garbled.tcl failed*" $output]
} -result {1 1}

test leaf-4 "a missing drawing script fails and is named" -body {
    set missing $root/tests/cases/no_such_script.tcl
    lassign [drawLeaf DRAW=$missing] status output
    list $status [string match "*leaf: no draw script $missing*" $output]
} -result {1 1}

# Cells that the tiler places by their port columns
set tiled {short_pmos short_nmos third_finger clamp_stack}

# Port rules of the tiled cells in um
set padSize 0.40
set columnPitch 0.60
set columnMargin 0.30
set wellMargin 0.30
set diffusionMargin 0.18

# Draw the leaf cells once for the cases that read them
proc drawnFolder {} {
    if {![info exists ::leafFolder]} {
        puts "  drawing the leaf cells"
        lassign [drawLeaf] status output out
        if {$status} {error "leaf drawing failed: $output"}
        set ::leafFolder $out
    }
    return $::leafFolder
}

# Read a drawn cell's frame, ports and rectangles in um
proc readCell {cell} {
    set channel [open [file join [drawnFolder] $cell.mag]]
    set text [read $channel]
    close $channel
    set scale 0.01
    set layer ""
    set cellData [dict create frame {} ports {}]
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [scaled $scale $x0 $y0 $x1 $y1]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> labelLayer x0 y0 x1 y1 name]} {
            set label [list $name $labelLayer {*}[scaled $scale $x0 $y0 $x1 $y1]]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            dict set cellData ports $index $label
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            dict set cellData frame [scaled $scale {*}$box]
        }
    }
    set ordered {}
    foreach index [lsort -integer [dict keys [dict get $cellData ports]]] {
        lappend ordered [dict get $cellData ports $index]
    }
    dict set cellData ports $ordered
    dict set cellData rects $rects
    return $cellData
}

# Scale Magic units to um
proc scaled {scale args} {
    set values {}
    foreach value $args {lappend values [expr {round($value * $scale * 1000) / 1000.0}]}
    return $values
}

# Find the longest x-range of a port that no other port covers
proc privateRange {ports name left right} {
    set free {}
    foreach port $ports {
        lassign $port portName layer x0 y0 x1 y1
        if {$portName eq $name} {set free [list [list [expr {max($x0, $left)}] [expr {min($x1, $right)}]]]}
    }
    foreach port $ports {
        lassign $port portName layer x0 y0 x1 y1
        if {$portName eq $name} continue
        set remaining {}
        foreach range $free {
            lassign $range a b
            if {$x0 > $a} {lappend remaining [list $a [expr {min($b, $x0)}]]}
            if {$x1 < $b} {lappend remaining [list [expr {max($a, $x1)}] $b]}
        }
        set free $remaining
    }
    set best {0 0}
    foreach range $free {
        lassign $range a b
        if {$b - $a > [lindex $best 1] - [lindex $best 0]} {set best $range}
    }
    return $best
}

test leaf-5 "the tiled cells have ports D G S B as metal1 pads of at least 0.40 um" -body {
    set problems {}
    foreach cell $tiled {
        set ports [dict get [readCell $cell] ports]
        set names {}
        foreach port $ports {
            lassign $port name layer x0 y0 x1 y1
            lappend names $name
            if {$layer ne "metal1"} {lappend problems "$cell $name is on $layer"}
            if {$x1 - $x0 < $padSize - 1e-6 || $y1 - $y0 < $padSize - 1e-6} {
                lappend problems "$cell $name is [format %.2f [expr {$x1 - $x0}]] by [format %.2f [expr {$y1 - $y0}]] um"
            }
        }
        if {$names ne {D G S B}} {lappend problems "$cell has ports $names"}
        puts "  $cell ports $names"
    }
    set problems
} -result {}

test leaf-6 "each port of a tiled cell has a column of its own inside the frame" -body {
    set problems {}
    foreach cell $tiled {
        set cellData [readCell $cell]
        lassign [dict get $cellData frame] left bottom right top
        set ports [dict get $cellData ports]
        set centres {}
        set words {}
        foreach port $ports {
            set name [lindex $port 0]
            lassign [privateRange $ports $name [expr {$left + $columnMargin}] [expr {$right - $columnMargin}]] a b
            if {$b - $a < $padSize - 1e-6} {lappend problems "$cell $name has a free column of [format %.2f [expr {$b - $a}]] um"}
            lappend centres $name [expr {($a + $b) / 2.0}]
            lappend words "$name [format %.2f $a]-[format %.2f $b]"
        }
        foreach {name centre} $centres {
            foreach {other otherCentre} $centres {
                if {$name ne $other && abs($centre - $otherCentre) < $columnPitch - 1e-6} {
                    set pair [lsort [list $name $other]]
                    lappend problems "$cell [join $pair { and }] columns are [format %.2f [expr {abs($centre - $otherCentre)}]] um apart"
                }
            }
        }
        puts "  $cell columns [join $words {, }]"
    }
    lsort -unique $problems
} -result {}

test leaf-7 "the tiled cells use no metal above metal1 and keep clear of the top and bottom edges" -body {
    set problems {}
    foreach cell $tiled {
        set cellData [readCell $cell]
        lassign [dict get $cellData frame] left bottom right top
        foreach value [dict get $cellData frame] {
            if {abs($value * 100 - round($value * 100)) > 1e-6} {lappend problems "$cell frame $value is off the 0.01 um grid"}
        }
        dict for {layer rects} [dict get $cellData rects] {
            if {[regexp {^(metal[2-9]|via|topmetal|topvia|mimcap)} $layer]} {lappend problems "$cell has $layer"}
            switch -regexp -- $layer {
                {^nwell$} {set margin $wellMargin}
                {diff$} {set margin $diffusionMargin}
                default {continue}
            }
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$y0 - $bottom < $margin - 1e-6 || $top - $y1 < $margin - 1e-6} {
                    lappend problems "$cell $layer at $rect is within $margin um of an edge"
                }
            }
        }
        puts "  $cell frame [format %.2f [expr {$right - $left}]] by [format %.2f [expr {$top - $bottom}]] um"
    }
    lsort -unique $problems
} -result {}

cleanupTests
