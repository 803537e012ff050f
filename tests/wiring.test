# Wiring estimate

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::wiring
package require ladex::extraction
package require ladex::predict

set cases [file join $::ladex::root tests cases wiring]
set leaf [file join $::ladex::root layout leaf]

# Limits of the comparisons with the extraction
set netLimit 0.25
set marginLimit 2.0
set marginItem "ff esr=10m iload=0 temp=-40"

# Weigh some hand-drawn shapes and give the capacitance of a pair in aF
proc pairOf {shapes a b} {
    set caps [::ladex::wiring::weigh [::ladex::wiring::pieces $shapes] VSS]
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}

# Sum each net's capacitance in Magic's extraction
# Add every capacitor to the nets of both its ends, each end a piece of a
# net named NET__..., and leave out a capacitor between two pieces of one net.
proc magicTotals {path} {
    lassign [::ladex::extraction::readNetlist $path] header elements
    set totals {}
    foreach element $elements {
        lassign $element number fields
        if {![string match {[Cc]*} $fields]} continue
        lassign $fields name a b value
        set netA [::ladex::extraction::base $a]
        set netB [::ladex::extraction::base $b]
        if {$netA eq $netB} continue
        foreach net [list $netA $netB] {
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $value}]
        }
    }
    return $totals
}

# Compare a net's estimate with Magic's figure, both in F
# Print the pair and the difference, and give whether it lies within the limit.
proc compareNet {net estimate magic limit} {
    set difference [expr {($estimate - $magic) / $magic}]
    puts [format "  %-4s estimate %7.2f fF, Magic %7.2f fF, %+.1f%%" $net [expr {$estimate * 1e15}] \
        [expr {$magic * 1e15}] [expr {100 * $difference}]]
    return [expr {abs($difference) <= $limit}]
}

# Read one figure of the sign-off values
# Refuse a missing file, a line that does not hold five fields, a missing
# row and a value that is no number, naming the file.
proc signoffValue {path row where netlist} {
    if {![file exists $path]} {
        error "no sign-off values $path: run make signoff first"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path line 1: '[lindex $lines 0]' is not the column line row,where,value,unit,netlist"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, not 5 (cut short or garbled)"
        }
        lassign $fields name place value unit source
        if {$name ne $row || $place ne $where || $source ne $netlist} continue
        if {![string is double -strict $value]} {
            error "$path line $number: $row at $where is '$value', not a number"
        }
        return $value
    }
    error "$path gives no row $row at $where on the $netlist"
}

# Predict the phase margin of a sizing with its wiring estimate
proc predictedMargin {sizingFile tables leaf set load esr {scale 1.0}} {
    lassign [::ladex::netlist::readSizing $sizingFile] design sizing
    set estimate [dict get [::ladex::wiring::forDesign $design $sizing $leaf] estimate]
    set stamps [::ladex::wiring::stamps $estimate]
    set op [::ladex::operating::solve $design [dict create m5_fingers [dict get $sizing second,m5_fingers]] \
        $tables $set $load [dict get $sizing units,$set,rppd]]
    set model [::ladex::model::build $design $sizing $tables $set $op $stamps]
    set margin [::ladex::predict::margin [::ladex::predict::compile $model] [dict get $design cload] $esr 20]
    return [dict get $margin pm_deg]
}

# Estimate the built layout once per run
proc builtEstimate {} {
    global leaf
    if {![info exists ::builtEstimate]} {
        set layout [::ladex::floorplan::readLayout [file join $::ladex::root build ldo layout.tcl]]
        set start [clock milliseconds]
        set plan [::ladex::floorplan::plan $layout $leaf wiring]
        set ::builtEstimate [::ladex::wiring::totals [::ladex::wiring::estimate $plan $leaf]]
        puts "  estimated build/ldo/layout.tcl in [expr {[clock milliseconds] - $start}] ms"
    }
    return $::builtEstimate
}

# Hand calculations
# One metal4 track of 100 um by 0.3 um alone over the substrate. Its area of
# 30 um2 at 36.72 / 4.06 = 9.044 aF/um2 gives 271.3 aF, and its 200.6 um of
# edge at 36.72 x 1.40 x (0.49 / 4.06)^0.222 = 32.15 aF/um give 6449.0 aF,
# 6720.3 aF in all.
test wiring-1.1 "one metal4 track over the substrate against the hand calculation" -body {
    set value [pairOf {{A metal4 plain 1 0 0 100 0.3}} A VSS]
    puts [format "  track to VSS %.1f aF for 6720.3 aF" $value]
    expr {[relative $value 6720.3] < 0.005}
} -result 1

# Two such tracks 0.5 um apart. Their facing edges couple at 49.526 /
# (0.5 + 0.004) aF/um over 100 um, 9826.6 aF. Each keeps its area, its outer
# edge and its two ends, and of its inner edge's fringe the share 2/pi
# atan(0.5 / 4.06) = 0.0780 within the gap, 3756.3 aF to VSS in all.
test wiring-1.2 "two parallel metal4 tracks against the hand calculation" -body {
    set shapes {{A metal4 plain 1 0 0 100 0.3} {B metal4 plain 1 0 0.8 100 1.1}}
    set coupling [pairOf $shapes A B]
    set ground [pairOf $shapes A VSS]
    puts [format "  A to B %.1f aF for 9826.6 aF, A to VSS %.1f aF for 3756.3 aF" $coupling $ground]
    list [expr {[relative $coupling 9826.6] < 0.005}] [expr {[relative $ground 3756.3] < 0.005}]
} -result {1 1}

test wiring-1.3 "a track couples to the nearer of two tracks on one side, in either order" -body {
    set a {A metal4 plain 1 0 0 100 0.3}
    set b {B metal4 plain 1 0 0.8 100 1.1}
    set c {C metal4 plain 1 0 1.6 100 1.9}
    set result {}
    foreach shapes [list [list $a $b $c] [list $c $b $a] [list $a $c $b]] {
        lappend result [format "%.1f %.1f" [pairOf $shapes A B] [pairOf $shapes A C]]
    }
    set result
} -result {{9826.6 0.0} {9826.6 0.0} {9826.6 0.0}}

# At 3.1 um the facing edges couple at 49.526 / 3.104 aF/um, 1595.6 aF over 100 um.
test wiring-1.4 "a track 3.1 um away couples and one 3.3 um away, past the halo of 3.2 um, does not" -body {
    set near [pairOf {{A metal4 plain 1 0 0 100 0.3} {B metal4 plain 1 0 3.4 100 3.7}} A B]
    set far [pairOf {{A metal4 plain 1 0 0 100 0.3} {B metal4 plain 1 0 3.6 100 3.9}} A B]
    list [expr {[relative $near 1595.6] < 0.001}] $far
} -result {1 0.0}

# A metal4 track over a metal3 track of another net, crossing under it. The
# crossing of 0.3 um by 0.3 um gives 0.09 um2 at the specification's 68
# aF/um2, 6.12 aF. Each long edge of the metal4 track hands the metal3
# track 0.3 um of its fringe at 36.72 x 1.40 x (0.49 / 0.54)^0.222 = 50.31
# aF/um, of which the share 2/pi atan(3.2 / 0.54) = 0.8936 lies within the
# halo, 13.49 aF. Together 33.09 aF.
test wiring-1.5 "a metal4 track over a crossing metal3 track against the hand calculation" -body {
    set value [pairOf {{A metal4 plain 1 0 0 100 0.3} {B metal3 plain 0 50 -10 50.3 10}} A B]
    puts [format "  metal4 to metal3 %.2f aF for 33.09 aF" $value]
    expr {[relative $value 33.09] < 0.005}
} -result 1

# Refusals
test wiring-1.6 "a plan with a garbled layer name fails and names it" -body {
    set plan [dict create wiring {v1 {{metl4 0 0 10 0.3 0.3 10 route}}} cells {} array {mp 0 m8 0} outline {0 0 10 10}]
    ::ladex::wiring::estimate $plan $leaf
} -returnCodes error -result "layer 'metl4' is not a layer of the wiring estimate (known: well, diff, poly, metal1, metal2, metal3, metal4, metal5, mim, metal6, metal7)"

test wiring-1.7 "a leaf cell with a garbled layer name fails and names it" -body {
    ::ladex::wiring::readMagic $cases garbled_layer
} -returnCodes error -match glob -result "*garbled_layer.mag line 6: layer 'metl2' is not a layer the wiring estimate knows"

test wiring-1.8 "a missing leaf cell fails and names it" -body {
    ::ladex::wiring::readMagic $cases absent
} -returnCodes error -match glob -result "no leaf cell */tests/cases/wiring/absent.mag"

test wiring-1.9 "a missing wiring file fails and names it" -body {
    ::ladex::wiring::readFile [file join $cases absent.tcl]
} -returnCodes error -match glob -result "no wiring estimate */absent.tcl: run ladex size first"

test wiring-1.10 "a wiring file with a value that is no capacitance fails and names the pair" -body {
    ::ladex::wiring::readFile [file join $cases wiring_garbled.tcl]
} -returnCodes error -match glob -result "*wiring_garbled.tcl gives wiring(n2,vg) = 'some', not a capacitance in F"

test wiring-1.11 "a wiring file with a pair of one net fails and names it" -body {
    ::ladex::wiring::readFile [file join $cases wiring_one_net.tcl]
} -returnCodes error -match glob -result "*wiring_one_net.tcl gives wiring(vg), which does not name two nets"

test wiring-1.12 "the model refuses a wiring stamp of another kind" -body {
    lassign [::ladex::netlist::readSizing [file join [sizedDesign] ldo sizing.tcl]] design sizing
    set tables [file join $::ladex::root build gmid]
    set op [::ladex::operating::solve $design [dict create m5_fingers [dict get $sizing second,m5_fingers]] \
        $tables tt_27 0 [dict get $sizing units,tt_27,rppd]]
    ::ladex::model::build $design $sizing $tables tt_27 $op {{g v1 x3 1e-15 wiring}}
} -returnCodes error -result "'g v1 x3 1e-15 wiring' is no wiring stamp (c NET NET FARADS wiring)"

test wiring-1.13 "a wiring file round-trips through its writer and reader" -body {
    set estimate {{v1 x3} 6.9e-14 {VSS vg} 4.3e-14}
    set path [makeFile [::ladex::wiring::text [dict create estimate $estimate outline {0 0 100 200}] ldo.tcl] wiring_roundtrip.tcl]
    set back [::ladex::wiring::readFile $path]
    list [lsort -stride 2 [dict get $back estimate]] [dict get $back outline]
} -result {{{VSS vg} 4.3e-14 {v1 x3} 6.9e-14} {0.000 0.000 100.000 200.000}}

# Magic's totals and the limits of the comparisons
test wiring-1.14 "Magic's totals sum a net's pieces and leave out a capacitor within one net" -body {
    set totals [magicTotals [file join $cases magic_pieces.spice]]
    lmap net {v1 x3 VSS} {format %.3g [dict get $totals $net]}
} -result {6e-15 5e-15 1e-15}

test wiring-1.15 "a missing extraction fails and names it" -body {
    magicTotals [file join $cases absent.spice]
} -returnCodes error -match glob -result "no extracted netlist */absent.spice"

test wiring-1.16 "a net 24.9% over or under Magic's figure holds the limit and 25.1% does not" -body {
    lmap ratio {1.249 0.751 1.251 0.749} {compareNet v1 [expr {$ratio * 1e-13}] 1e-13 $netLimit}
} -result {1 1 0 0}

test wiring-1.17 "the sign-off value at the item is read from its row on the layout" -body {
    signoffValue [file join $cases values_good.csv] pm $marginItem layout
} -result 52.7032

test wiring-1.18 "sign-off values without the row fail and name it" -body {
    signoffValue [file join $cases values_without_row.csv] pm $marginItem layout
} -returnCodes error -match glob -result "*values_without_row.csv gives no row pm at ff esr=10m iload=0 temp=-40 on the layout"

test wiring-1.19 "a garbled sign-off value fails and names it" -body {
    signoffValue [file join $cases values_garbled.csv] pm $marginItem layout
} -returnCodes error -match glob -result "*values_garbled.csv line 2: pm at ff esr=10m iload=0 temp=-40 is 'fifty', not a number"

test wiring-1.20 "a sign-off line cut short fails and names it" -body {
    signoffValue [file join $cases values_short_line.csv] pm $marginItem layout
} -returnCodes error -match glob -result "*values_short_line.csv line 2: 3 fields, not 5 (cut short or garbled)"

test wiring-1.21 "missing sign-off values fail and name the file" -body {
    signoffValue [file join $cases absent.csv] pm $marginItem layout
} -returnCodes error -match glob -result "no sign-off values */absent.csv: run make signoff first"

# The estimate against Magic's extraction of the same layout
set group 1
foreach net {v1 x3 n2 vg FB} {
    test wiring-2.$group "the estimate of $net lies within 25% of Magic's extraction of build/ldo/layout.tcl" -body {
        set magic [magicTotals [file join $::ladex::root build extracted ldo_core.spice]]
        if {![dict exists $magic $net]} {
            error "the extraction has no net $net"
        }
        compareNet $net [dict get [builtEstimate] $net] [dict get $magic $net] $netLimit
    } -result 1
    incr group
}

# The predicted phase margin against the extracted loop bench
test wiring-3.1 "the extended form with the wiring lies within 2 degrees of the extracted loop bench at ff_m40, no load and 10 mOhm" -body {
    set extracted [signoffValue [file join $::ladex::root build signoff ldo spec values.csv] pm $marginItem layout]
    set predicted [predictedMargin [file join $::ladex::root build ldo sizing.tcl] [file join $::ladex::root build gmid] \
        $leaf ff_m40 0 0.01]
    puts [format "  predicted %.2f deg, extracted loop bench %.2f deg, %+.2f deg" $predicted $extracted [expr {$predicted - $extracted}]]
    expr {abs($predicted - $extracted) <= $marginLimit}
} -result 1

test wiring-3.2 "a margin 1.99 degrees off either way holds the limit and 2.01 degrees does not" -body {
    lmap offset {1.99 -1.99 2.01 -2.01} {expr {abs($offset) <= $marginLimit}}
} -result {1 1 0 0}

cleanupTests
