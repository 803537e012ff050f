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
    foreach cell {pass_finger mirror_pair_p mirror_pair_n cmim_unit rppd_unit} {
        set channel [open $out/$cell.mag]
        set text [read $channel]
        close $channel
        if {[regexp -line {^tech ihp-sg13g2$} $text]} {lappend drawn $cell}
    }
    list $status $drawn
} -result {0 {pass_finger mirror_pair_p mirror_pair_n cmim_unit rppd_unit}}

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

cleanupTests
