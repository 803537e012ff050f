# Sigma of the phase margin under mismatch

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::mismatch
package require ladex::netlist
package require ladex::size

set built [file join $::ladex::root build]
set valuesFile [file join $built signoff ldo spec values.csv]
set caseFile [file join $::ladex::root tests cases mismatch_values.csv]
set item "ff esr=10m iload=0 temp=-40"

# Read the built design, the one that the sign-off run sampled
proc builtDesign {} {
    if {![info exists ::builtDesign]} {
        set ::builtDesign [::ladex::netlist::readSizing [file join $::built ldo sizing.tcl]]
    }
    return $::builtDesign
}

# Read the built design's wiring estimate as model stamps, as the search weighs it
proc builtWiring {} {
    package require ladex::wiring
    if {![info exists ::builtWiring]} {
        set ::builtWiring [::ladex::wiring::stamps [dict get [::ladex::wiring::readFile [file join $::built ldo wiring.tcl]] estimate]]
    }
    return $::builtWiring
}

# Measure the spreads of the units and fingers once per run
proc measuredSpreads {} {
    if {![info exists ::measuredSpreads]} {
        file delete -force [file join [temporaryDirectory] mismatch_spreads]
        set folder [makeDirectory mismatch_spreads]
        set ::measuredSpreads [::ladex::size::spreads [lindex [builtDesign] 0] $folder]
        puts [format "  spreads of one unit or finger: nMOS %.2f%%, pMOS %.2f%%, pass %.2f%%, third %.2f%%" \
            {*}[lmap key {nmos pmos pass third} {expr {100 * [dict get $::measuredSpreads $key]}}]]
    }
    return $::measuredSpreads
}

# Predict the sigma at one corner set, no load and 10 mOhm, once per run
proc predicted {set} {
    if {![info exists ::predicted($set)]} {
        lassign [builtDesign] design sizing
        measuredSpreads
        set start [clock milliseconds]
        set ::predicted($set) [::ladex::mismatch::pmSigma $design $sizing [file join $::built gmid] $set 0 \
            [dict get $design esr_low] [measuredSpreads] [builtWiring]]
        set result $::predicted($set)
        puts [format "  %s: nominal %.2f degrees, sigma %.3f degrees in %d ms" $set \
            [dict get $result pm] [dict get $result sigma] [expr {[clock milliseconds] - $start}]]
        dict for {mirror part} [dict get $result parts] {
            puts [format "    %-9s spread %6.2f%%, slope %7.2f degrees per unit error, part %.3f degrees" $mirror \
                [expr {100 * [dict get $result spreads $mirror]}] [dict get $result slopes $mirror] $part]
        }
    }
    return $::predicted($set)
}

# Give the margin of the built design with one count changed
proc marginWith {set name count} {
    lassign [builtDesign] design sizing
    set design [dict replace $design $name $count]
    set pm [lindex [::ladex::mismatch::margin $design $sizing [file join $::built gmid] $set 0 \
        [dict get $design esr_low] {} [builtWiring]] 0]
    puts [format "  %s %d: %.3f degrees" $name $count $pm]
    return $pm
}

# Write a changed copy of the case file and give its path
proc changedCase {name edit} {
    set channel [open $::caseFile]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    return [makeFile [join $lines \n] $name]
}

# Compare the prediction with the samples at ff, and print it at ss and tt
# The tables hold no tt at -40 C, so tt_27 stands beside tt's samples for
# information only.
test mismatch-1.1 "the predicted sigma at ff_m40, no load and 10 mOhm lies within 30% of the 30 samples' sigma" -body {
    set sizingFile [file join $::built ldo sizing.tcl]
    if {[file exists $valuesFile] && [file mtime $valuesFile] < [file mtime $sizingFile]} {
        error "the values file $valuesFile is older than the sizing $sizingFile: run make signoff"
    }
    set result {}
    foreach {set corner} {ff_m40 ff ss_m40 ss tt_27 tt} {
        set samples [::ladex::mismatch::samples $valuesFile pm_mismatch "$corner esr=10m iload=0 temp=-40" 30]
        set measured [::ladex::mismatch::spread $samples]
        set sigma [dict get [predicted $set] sigma]
        set error [expr {$sigma / $measured - 1}]
        puts [format "  %s predicted %.3f degrees, %s samples %.3f degrees (least %.2f), %+.1f%%" \
            $set $sigma $corner $measured [tcl::mathfunc::min {*}$samples] [expr {100 * $error}]]
        if {$set eq "ff_m40"} {
            set result [expr {abs($error) <= 0.30}]
        }
    }
    set result
} -result 1

# Weigh the mirrors that the prediction leaves out
# Add MB's own share, Ibleed1, the load mirror and the pair to the mirrors
# for one call, and compare the sigma with the prediction's.
test mismatch-1.2 "the mirrors left out move the predicted sigma at ff_m40 and ss_m40 by less than 2%" -body {
    lassign [builtDesign] design sizing
    set kept $::ladex::mismatch::mirrors
    dict set ::ladex::mismatch::mirrors bias {kind nmos units {bias_units} current ibias}
    dict set ::ladex::mismatch::mirrors bleed1 {kind nmos units {bleed1_units} current bleed1}
    dict set ::ladex::mismatch::mirrors load {kind pmos units {pair_units pair_units} current m2}
    dict set ::ladex::mismatch::mirrors pair {kind nmos units {pair_units pair_units} current m1}
    set results {}
    set status [catch {
        foreach set {ff_m40 ss_m40} {
            dict set results $set [::ladex::mismatch::pmSigma $design $sizing [file join $::built gmid] $set 0 \
                [dict get $design esr_low] [measuredSpreads] [builtWiring]]
        }
    } message]
    set ::ladex::mismatch::mirrors $kept
    if {$status} {error $message}
    set changes {}
    dict for {set all} $results {
        foreach mirror {bias bleed1 load pair} {
            puts [format "    %s %-9s spread %6.2f%%, slope %7.2f degrees per unit error, part %.3f degrees" $set $mirror \
                [expr {100 * [dict get $all spreads $mirror]}] [dict get $all slopes $mirror] [dict get $all parts $mirror]]
        }
        set sigma [dict get [predicted $set] sigma]
        set change [expr {[dict get $all sigma] / $sigma - 1}]
        puts [format "  %s with the mirrors left out %.3f degrees against %.3f degrees, %+.2f%%" \
            $set [dict get $all sigma] $sigma [expr {100 * $change}]]
        lappend changes [expr {abs($change) < 0.02}]
    }
    set changes
} -result {1 1}

# Second ways to the two largest slopes
# One finger more or less in M8 moves its share of MP's current by one
# sixth of six fingers, and the margin of the rebuilt model gives the slope
# by a central difference. One finger more or less in M7 does the same for
# the third-stage mirror, but also moves the capacitance at n2 by the
# finger's gate, about 15% of the slope.
test mismatch-2.1 "the slope of the pass mirror lies within 10% of the slope from M8 with one finger more and one less" -body {
    set count [dict get [lindex [builtDesign] 0] m8_fingers]
    set low [marginWith ff_m40 m8_fingers [expr {$count - 1}]]
    set high [marginWith ff_m40 m8_fingers [expr {$count + 1}]]
    set reference [expr {($high - $low) / (2.0 / $count)}]
    set slope [dict get [predicted ff_m40] slopes pass]
    puts [format "  slope %.2f degrees per unit error, from the counts %.2f" $slope $reference]
    expr {[relative $slope $reference] <= 0.10}
} -result 1

test mismatch-2.2 "the slope of the third-stage mirror lies within 25% of the slope from M7 with one finger more and one less" -body {
    set count [dict get [lindex [builtDesign] 0] k]
    set low [marginWith ff_m40 k [expr {$count - 1}]]
    set high [marginWith ff_m40 k [expr {$count + 1}]]
    set reference [expr {($high - $low) / (2.0 / $count)}]
    set slope [dict get [predicted ff_m40] slopes third]
    puts [format "  slope %.2f degrees per unit error, from the counts %.2f" $slope $reference]
    expr {[relative $slope $reference] <= 0.25}
} -result 1

test mismatch-2.3 "an error of the pass mirror moves M8's current and gm by its factor and leaves vg within a microvolt" -body {
    lassign [builtDesign] design sizing
    set tables [file join $::built gmid]
    set m5 [dict create m5_fingers [dict get $sizing second,m5_fingers]]
    set ohms [dict get $sizing units,ff_m40,rppd]
    set plain [::ladex::operating::solve $design $m5 $tables ff_m40 0 $ohms]
    set moved [::ladex::operating::solve $design $m5 $tables ff_m40 0 $ohms {pass 0.1}]
    set gm [lmap op [list $plain $moved] {
        dict get [::ladex::model::build $design $sizing $tables ff_m40 $op] totals M8 gm
    }]
    list [format %.4f [expr {[dict get $moved m8] / [dict get $plain m8]}]] \
        [format %.4f [expr {[lindex $gm 1] / [lindex $gm 0]}]] \
        [format %.1f [expr {1e6 * ([dict get $moved vg] - [dict get $plain vg])}]] [dict get $moved errors]
} -result {1.1000 1.1000 0.0 {M8 0.1}}

test mismatch-2.4 "errors of nothing leave the point as it is without errors" -body {
    lassign [builtDesign] design sizing
    set tables [file join $::built gmid]
    set m5 [dict create m5_fingers [dict get $sizing second,m5_fingers]]
    set ohms [dict get $sizing units,ss_m40,rppd]
    set plain [::ladex::operating::solveRegulator $design $m5 $tables ss_m40 0 $ohms]
    set zero [::ladex::operating::solveRegulator $design $m5 $tables ss_m40 0 $ohms \
        [dict create pass 0 third 0 tail 0 bleed2 0 reference 0 minload 0 bias 0 bleed1 0 load 0 pair 0]]
    expr {[dict remove $zero errors] eq $plain}
} -result 1

# Refused errors and spreads
test mismatch-3.1 "an error of an unknown mirror is refused and named" -body {
    ::ladex::operating::checkErrors {pass 0.01 nomirror 0.01}
} -returnCodes error -match glob -result "no mirror 'nomirror' to move (known: pass, *)"

test mismatch-3.2 "an error that is no number is refused and names its mirror" -body {
    ::ladex::operating::checkErrors {third 1x}
} -returnCodes error -result "the error of mirror third is '1x', not a relative current error above -1"

test mismatch-3.3 "an error of -1, which leaves no current, is refused" -body {
    ::ladex::operating::checkErrors {tail -1}
} -returnCodes error -result "the error of mirror tail is '-1', not a relative current error above -1"

test mismatch-3.4 "spreads with a garbled spread of the third-stage finger are refused and name it" -body {
    set spreads {vgs 0.45 vds 0.5 finger_vgs 0.3 finger_vds 0.3 nmos 0.0166 pmos 0.0152 pass 0.0436 third 0.08x5}
    lassign [builtDesign] design sizing
    ::ladex::mismatch::pmSigma $design $sizing [file join $::built gmid] ff_m40 0 0.01 $spreads
} -returnCodes error -result "the spreads give third = '0.08x5', not a number above zero"

test mismatch-3.5 "spreads without the pass finger's spread, as an older spread run gave them, are refused and name it" -body {
    set spreads {vgs 0.45 vds 0.5 count 400 rppd 0.0039 nmos 0.0166 pmos 0.0152}
    lassign [builtDesign] design sizing
    ::ladex::mismatch::pmSigma $design $sizing [file join $::built gmid] ff_m40 0 0.01 $spreads
} -returnCodes error -result "the spreads give no finger_vgs: run ladex size for the spread of the fingers"

test mismatch-3.6 "a spread of zero is refused" -body {
    ::ladex::mismatch::checkSpreads {vgs 0.45 vds 0.5 finger_vgs 0.3 finger_vds 0.3 nmos 0.0166 pmos 0 pass 0.0436 third 0.085}
} -returnCodes error -result "the spreads give pmos = '0', not a number above zero"

# Samples of the case file
# The 30 samples at the item alternate 50 and 54 degrees, which gives a mean
# of 52 and a sigma of sqrt(30 * 4 / 29) = 2.0342 degrees. Other rows and
# items hold other values, and sample 11 stands before sample 10.
test mismatch-4.1 "the samples of the case file come in the order of their numbers with the hand sigma" -body {
    set values [::ladex::mismatch::samples $caseFile pm_mismatch $item 30]
    list [llength $values] [lrange $values 8 11] [format %.4f [::ladex::mismatch::spread $values]]
} -result {30 {50.0 54.0 50.0 54.0} 2.0342}

test mismatch-4.2 "a missing values file fails and names it" -body {
    ::ladex::mismatch::samples [file join [temporaryDirectory] no_values.csv] pm_mismatch $item 30
} -returnCodes error -match glob -result "no values file */no_values.csv: run make signoff first"

test mismatch-4.3 "a file without the row at the item fails and names both" -body {
    ::ladex::mismatch::samples $caseFile pm_mismatch "ff esr=10m iload=10m temp=-40" 30
} -returnCodes error -match glob -result "*mismatch_values.csv has no samples of pm_mismatch at ff esr=10m iload=10m temp=-40"

test mismatch-4.4 "a file that lacks one of the 30 samples fails and names it" -body {
    set path [changedCase values_short.csv {lsearch -all -inline -not $lines "*temp=-40 sample 17,*"}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_short.csv lacks sample 17 of pm_mismatch at $item (29 of 30 given)"

test mismatch-4.5 "a sample that is no number fails and names its line" -body {
    set path [changedCase values_garbled.csv {string map {"sample 7,50.0," "sample 7,5x.0,"} $lines}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_garbled.csv line 12: sample 7 of pm_mismatch at $item is '5x.0', not a number"

test mismatch-4.6 "a line of the row cut short fails and names its line" -body {
    set path [changedCase values_cut.csv {string map {"sample 20,54.0,deg,layout" "sample 20,54.0"} $lines}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_cut.csv line 25: 3 fields, not 5 (garbled line of pm_mismatch)"

test mismatch-4.7 "a sample given twice fails" -body {
    set path [changedCase values_twice.csv {string map {"sample 4," "sample 3,"} $lines}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_twice.csv line 9: sample 3 of pm_mismatch at $item is given twice"

test mismatch-4.8 "a sample past the count fails" -body {
    set path [changedCase values_past.csv {string map {"sample 30," "sample 31,"} $lines}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_past.csv line 35: sample 31 of pm_mismatch at $item lies outside 1 to 30"

test mismatch-4.9 "a place of the row without a sample number fails" -body {
    set path [changedCase values_unnumbered.csv {string map {"sample 5," "sample five,"} $lines}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_unnumbered.csv line 10: '$item sample five' names no sample number"

test mismatch-4.10 "a file with another column line fails" -body {
    set path [changedCase values_columns.csv {lreplace $lines 0 0 "row,where,value,unit"}]
    ::ladex::mismatch::samples $path pm_mismatch $item 30
} -returnCodes error -match glob -result "*values_columns.csv line 1: the column line is 'row,where,value,unit', not 'row,where,value,unit,netlist'"

test mismatch-4.11 "a spread of one value fails" -body {
    ::ladex::mismatch::spread {52.0}
} -returnCodes error -result "a spread needs at least two values, not 1"

cleanupTests
