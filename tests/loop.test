# Loop gain margins

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::loop

set loopCases [file join $::ladex::root tests cases]

# Hand figures of the networks
#
# Two poles, T = A0 / ((1 + s/p1) (1 + s/p2)), with A0 = 1000 (60 dB) and
# p1 = 100 Hz, so the gain-bandwidth A0 p1 is 100 kHz. Above p1,
# |T| = (100 kHz / f) / sqrt(1 + (f/p2)^2) and the phase is
# -90 + atan(p1/f) - atan(f/p2) degrees.
#
# 60 degrees, p2 = 150 kHz. Take f/p2 = tan 30 = 0.5774, then
# |T| = (100 / 86.60) / 1.1547 = 1, so the crossover is 86.60 kHz.
# PM = 90 + atan(100 / 86603) - 30 = 60 + 0.066 = 60.07 degrees.
#
# 45 degrees, p2 = 70.71 kHz = 100 kHz / sqrt(2). Take f = p2, then
# |T| = sqrt(2) / sqrt(2) = 1, so the crossover is 70.71 kHz.
# PM = 90 + atan(100 / 70710) - 45 = 45 + 0.081 = 45.08 degrees.
#
# The phase of two poles stays above -180 degrees, so neither has a
# gain margin. At 1 Hz, the lowest point, |T| = 60 - 0.0004 dB.
#
# Three equal poles, T = A0 / (1 + s/p)^3, with A0 = 4 (12.04 dB) and
# p = 1 kHz, x = f/p.
# Crossover where (1 + x^2)^1.5 = 4, so 1 + x^2 = 2.520 and x = 1.2328,
# f = 1.233 kHz. PM = 180 - 3 atan(1.2328) = 180 - 152.86 = 27.14 degrees.
# Phase -180 where atan(x) = 60, so x = sqrt(3), |T| = 4 / 4^1.5 = 0.5,
# GM = 6.02 dB.
set twoPole60 {a0 1000 p1 100 p2 150k}
set twoPole45 {a0 1000 p1 100 p2 70.71k}
set threePole {a0 4 p 1k}

# The networks draw no current at EAIN, so their share is 0 and the loop
# gain is the voltage reading. loop_loaded.sp works out by hand a network
# whose EAIN does draw current, and loop_reversed_probe.sp one whose FB
# draws none.

# Run one network deck and return its loop file
proc loopFile {deck parameters} {
    set values [join [lmap {name value} $parameters {string cat $name = $value}]]
    set folder [spiceFolder "loop $deck" [join [list \
        ".param $values" \
        ".include [file join $::loopCases $deck.sp]"] \n]]
    return [file join $folder loop.dat]
}

# Print the figures of one measurement
proc printFigures {figures} {
    set words {}
    dict for {name value} $figures {lappend words "$name [format %.5g $value]"}
    puts "  [join $words {, }]"
}

# Give the loop file of a network of known margin, running it once
proc knownLoop {name} {
    global knownLoops
    if {![info exists knownLoops($name)]} {
        switch -- $name {
            good60 {set knownLoops($name) [loopFile loop_two_pole $::twoPole60]}
            good45 {set knownLoops($name) [loopFile loop_two_pole $::twoPole45]}
            good3 {set knownLoops($name) [loopFile loop_three_pole $::threePole]}
            default {error "no known loop '$name'"}
        }
    }
    return $knownLoops($name)
}

test loop-1.1 "two poles at 45 degrees read within 1 degree of 45.08" -body {
    set figures [::ladex::loop::measure [knownLoop good45]]
    printFigures $figures
    expr {abs([dict get $figures pm_deg] - 45.08) < 1.0}
} -result 1

test loop-1.2 "two poles at 60 degrees read within 1 degree of 60.07" -body {
    set figures [::ladex::loop::measure [knownLoop good60]]
    printFigures $figures
    expr {abs([dict get $figures pm_deg] - 60.07) < 1.0}
} -result 1

test loop-1.3 "two poles at 60 degrees give crossover and low-frequency gain within 2% of 86.60 kHz and 60 dB" -body {
    set figures [::ladex::loop::measure [knownLoop good60]]
    list [expr {[relative [dict get $figures ugf_hz] 86.60e3] < 0.02}] \
        [expr {[relative [dict get $figures loop_dc_db] 60.0] < 0.02}]
} -result {1 1}

test loop-1.4 "two poles give no gain margin" -body {
    dict exists [::ladex::loop::measure [knownLoop good60]] gm_db
} -result 0

test loop-1.5 "three poles give a margin within 1 degree of 27.14 and a gain margin within 0.2 dB of 6.02" -body {
    set figures [::ladex::loop::measure [knownLoop good3]]
    printFigures $figures
    list [expr {abs([dict get $figures pm_deg] - 27.14) < 1.0}] \
        [expr {abs([dict get $figures gm_db] - 6.02) < 0.2}]
} -result {1 1}

test loop-1.6 "at 10 points a decade each margin reads within 0.2 degree" -body {
    set outside {}
    foreach file [list [knownLoop good45] [knownLoop good60] [knownLoop good3]] margin {45.08 60.07 27.14} {
        set offset [expr {[dict get [::ladex::loop::measure $file] pm_deg] - $margin}]
        puts "  [format %+.3f $offset] degrees against $margin"
        if {abs($offset) >= 0.2} {lappend outside $margin}
    }
    set outside
} -result {}

# Wrong probe and wrong feedback
test loop-2.1 "two poles with the probe reversed read -T/(1 + 2T) and fail" -body {
    ::ladex::loop::measure [loopFile loop_reversed_probe $twoPole60]
} -returnCodes error -match glob -result "*the loop phase at 1.0* Hz is 180.0 degrees, not within 45.0 of 0, so the feedback is positive*"

test loop-2.2 "two poles with positive feedback fail" -body {
    ::ladex::loop::measure [loopFile loop_positive_feedback $twoPole60]
} -returnCodes error -match glob -result "*the loop phase at * Hz is 179.* degrees, not within 45.0 of 0, so the feedback is positive*"

# Read a straight-line curve at one log frequency
proc lineAt {corners log} {
    for {set i 0} {$i < [llength $corners] - 2} {incr i} {
        if {$log <= [lindex $corners $i+1 0]} break
    }
    lassign [lindex $corners $i] log0 value0
    lassign [lindex $corners $i+1] log1 value1
    return [expr {$value0 + ($log - $log0) / ($log1 - $log0) * ($value1 - $value0)}]
}

# Write a loop file, 10 points a decade, from dB and phase corners against log frequency
# Give it a share of 0, so that the loop gain is the curve as written.
proc piecewiseLoop {name gains phases} {
    set radian [expr {acos(-1) / 180.0}]
    set lines [list " frequency tv tv share share"]
    for {set step [expr {round([lindex $gains 0 0] * 10)}]} {$step <= round([lindex $gains end 0] * 10)} {incr step} {
        set log [expr {$step / 10.0}]
        set magnitude [expr {10.0 ** ([lineAt $gains $log] / 20.0)}]
        set phase [expr {[lineAt $phases $log] * $radian}]
        lappend lines [format " %.8e %.8e %.8e %.8e %.8e " [expr {10.0 ** $log}] \
            [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}] 0.0 0.0]
    }
    return [makeFile [join $lines \n] $name]
}

# Two downward crossings
#
# |T| falls from 41 dB at 20 dB a decade through 0 dB at 11.22 kHz
# (10^4.05), dips to -1 dB at 12.59 kHz, climbs back through 0 dB at
# 14.68 kHz (10^4.167), holds 2 dB from 20 to 31.6 kHz and falls at 40 dB
# a decade through 0 dB again at 35.48 kHz (10^4.55). The phase corners
# set the margin at each crossing.
set twoCrossingGain {{0 41} {2 41} {4.1 -1} {4.3 2} {4.5 2} {6 -58}}

test loop-3.1 "two crossings, the worse first: 30 degrees at 11.22 kHz" -body {
    # Set 30 degrees at the first crossing, 43.3 on the way up, 70 at the second
    set phases {{0 0} {3 -90} {3.9 -150} {4.1 -150} {4.3 -110} {6 -110}}
    set file [piecewiseLoop worse_first.dat $twoCrossingGain $phases]
    set figures [::ladex::loop::measure $file]
    printFigures $figures
    list [format %.2f [dict get $figures pm_deg]] [format %.0f [dict get $figures ugf_hz]]
} -result {30.00 11220}

test loop-3.2 "two crossings, the worse second: 30 degrees at 35.48 kHz" -body {
    # Set 60 degrees at the first crossing, 50 on the way up, 30 at the second
    set phases {{0 0} {3 -90} {3.9 -120} {4.1 -120} {4.3 -150} {6 -150}}
    set file [piecewiseLoop worse_second.dat $twoCrossingGain $phases]
    set figures [::ladex::loop::measure $file]
    printFigures $figures
    list [format %.2f [dict get $figures pm_deg]] [format %.0f [dict get $figures ugf_hz]]
} -result {30.00 35481}

test loop-3.3 "a crossing past -180 degrees reads a negative margin and gain margin" -body {
    # Set -200 degrees at 11.22 kHz, reached through -180 at 10^3.818 Hz where |T| is 4.64 dB
    set gains {{0 41} {2 41} {6 -39}}
    set phases {{0 0} {3 -90} {4 -200} {6 -200}}
    set figures [::ladex::loop::measure [piecewiseLoop past_180.dat $gains $phases]]
    printFigures $figures
    list [format %.2f [dict get $figures pm_deg]] [format %.2f [dict get $figures gm_db]]
} -result {-20.00 -4.64}

# Least margin at the upward crossing
#
# On the same |T|, hold the phase at -135 degrees from 7.94 to 12.59 kHz
# (10^3.9 to 10^4.1), so the first crossing has 45 degrees. Let it fall 35
# degrees to -170 at 19.95 kHz (10^4.3). The upward crossing at 10^4.1667
# lies a third of the way along, at -135 - 35/3 = -146.67 degrees, so its
# margin is 33.33 degrees. Past 10^4.3 the phase either climbs to -110 at
# 31.6 kHz (10^4.5), which gives the second downward crossing 70 degrees, or
# falls to -150, which gives it 30. The phase stays above -180 throughout.
set upwardPhases {{0 0} {3 -90} {3.9 -135} {4.1 -135} {4.3 -170}}

test loop-3.4 "three crossings, the least on the way up: 33.33 degrees at 14.68 kHz" -body {
    set phases [list {*}$upwardPhases {4.5 -110} {6 -110}]
    set figures [::ladex::loop::measure [piecewiseLoop least_upward.dat $twoCrossingGain $phases]]
    printFigures $figures
    list [format %.2f [dict get $figures pm_deg]] [format %.0f [dict get $figures ugf_hz]] [dict exists $figures gm_db]
} -result {33.33 14678 0}

test loop-3.5 "three crossings, the least on the way down after 33.33 degrees on the way up: 30 degrees at 35.48 kHz" -body {
    set phases [list {*}$upwardPhases {4.5 -150} {6 -150}]
    set figures [::ladex::loop::measure [piecewiseLoop least_after_upward.dat $twoCrossingGain $phases]]
    printFigures $figures
    list [format %.2f [dict get $figures pm_deg]] [format %.0f [dict get $figures ugf_hz]] [dict exists $figures gm_db]
} -result {30.00 35481 0}

# Positive feedback with |T| near 0 dB at the lowest frequency
# Start at 180 degrees, which a swapped pair gives, with |T| just above and
# just below 0 dB. Both must fail on the sense of the loop, not on the gain.
foreach {name start} {2.3 0.5 2.4 -0.5} {
    test loop-$name "positive feedback starting at $start dB fails" -body {
        set gains [list [list 0 $start] {6 -60}]
        set phases {{0 180} {3 150} {6 90}}
        ::ladex::loop::measure [piecewiseLoop positive_$name.dat $gains $phases]
    } -returnCodes error -match glob -result "*the loop phase at * Hz is 180.0 degrees, not within 45.0 of 0, so the feedback is positive*"
}

# Negative feedback with |T| near 0 dB at the lowest frequency
# Start at 0 degrees with |T| just above and just below 0 dB. Only the
# second must fail, on the gain.
test loop-2.5 "negative feedback starting at 0.5 dB reads its crossing at 1.122 Hz with 179.25 degrees" -body {
    # Fall at 10 dB a decade through 0 dB at 10^0.05 Hz, where the phase is -0.75 degrees
    set figures [::ladex::loop::measure [piecewiseLoop start_above.dat {{0 0.5} {6 -59.5}} {{0 0} {6 -90}}]]
    printFigures $figures
    list [format %.3f [dict get $figures ugf_hz]] [format %.2f [dict get $figures pm_deg]]
} -result {1.122 179.25}
test loop-2.6 "negative feedback starting at -0.5 dB fails on the gain" -body {
    ::ladex::loop::measure [piecewiseLoop start_below.dat {{0 -0.5} {6 -60.5}} {{0 0} {6 -90}}]
} -returnCodes error -match glob -result "*|T| is -0.50 dB at 1.0* Hz, the lowest frequency, not above 0 dB (a loop file whose tv is written the wrong way round, -v(eain)/v(fb), reads 1/T)"

# Write a copy of the 60 degree file with its lines edited
proc brokenLoop {name edit} {
    set channel [open [knownLoop good60]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [makeFile [join [{*}$edit $lines] \n] $name]
}

test loop-4.1 "a missing file fails" -body {
    ::ladex::loop::measure [file join [makeDirectory empty_run] loop.dat]
} -returnCodes error -match glob -result "no loop file: */empty_run/loop.dat is missing"

test loop-4.2 "an empty file fails" -body {
    ::ladex::loop::measure [makeFile "" empty.dat]
} -returnCodes error -match glob -result "*empty.dat is empty: the loop bench wrote no data"

test loop-4.3 "a truncated line fails" -body {
    set file [brokenLoop truncated.dat {apply {{lines} {lset lines 40 [string range [lindex $lines 40] 0 30]; set lines}}}]
    ::ladex::loop::measure $file
} -returnCodes error -match glob -result "*truncated.dat line 41: 2 fields, not 5 (truncated or garbled line)"

test loop-4.4 "a garbled number fails" -body {
    set file [brokenLoop garbled.dat {apply {{lines} {lset lines 20 [string map {e+ x+} [lindex $lines 20]]; set lines}}}]
    ::ladex::loop::measure $file
} -returnCodes error -match glob -result "*garbled.dat line 21: the frequency part is '*x+*', not a number"

test loop-4.5 "a value that is not a number fails" -body {
    set file [brokenLoop nan.dat {apply {{lines} {lset lines 30 [lreplace [lindex $lines 30] 1 1 nan]; set lines}}}]
    ::ladex::loop::measure $file
} -returnCodes error -match glob -result "*nan.dat line 31: the tv real part is 'nan', not a number"

test loop-4.6 "a file cut off inside its last line fails" -body {
    set file [file join [temporaryDirectory] cut.dat]
    set channel [open [knownLoop good60]]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    ::ladex::loop::measure $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result "*cut.dat line *: the file ends inside a line (truncated file)"

test loop-4.7 "a sweep of 9 points fails" -body {
    ::ladex::loop::measure [brokenLoop short.dat {apply {{lines} {lrange $lines 0 9}}}]
} -returnCodes error -match glob -result "*short.dat holds 9 points, fewer than 10*"

test loop-4.8 "a sweep that ends above 0 dB fails" -body {
    ::ladex::loop::measure [brokenLoop early.dat {apply {{lines} {lrange $lines 0 40}}}]
} -returnCodes error -match glob -result "*early.dat: |T| never falls below 0 dB in the sweep*"

test loop-4.9 "frequencies that do not rise fail" -body {
    ::ladex::loop::measure [brokenLoop falling.dat {apply {{lines} {
        set row [lindex $lines 50]
        lset lines 50 [lindex $lines 51]
        lset lines 51 $row
        set lines
    }}}]
} -returnCodes error -match glob -result "*falling.dat line 52: frequency * does not rise above *"

test loop-4.10 "a file without the wrdata header fails" -body {
    ::ladex::loop::measure [brokenLoop bare.dat {apply {{lines} {lrange $lines 1 end}}}]
} -returnCodes error -match glob -result "*bare.dat line 1: * is not the wrdata header 'frequency tv tv share share' of the complex vectors tv, share*"

test loop-4.11 "a sweep that starts above the first pole fails" -body {
    ::ladex::loop::measure [brokenLoop late.dat {apply {{lines} {lreplace $lines 1 30}}}]
} -returnCodes error -match glob -result "*late.dat: the loop phase at * Hz is -84.* degrees, not within 45.0 of 0, so the sense of the loop is unclear (start the sweep below the first pole)"

# Files of the voltage reading alone and garbled shares
test loop-4.12 "a file of tv alone, the old one-vector form, fails" -body {
    ::ladex::loop::measure [brokenLoop tv_only.dat {apply {{lines} {
        lmap line $lines {lrange $line 0 2}
    }}}]
} -returnCodes error -match glob -result "*tv_only.dat line 1: 'frequency tv tv' is one vector, a voltage reading alone, which misreads the margin where EAIN loads FB, so the loop bench must write tv and share (wrdata loop.dat tv share)"

test loop-4.13 "a file of the old form named loop fails" -body {
    ::ladex::loop::measure [brokenLoop old_form.dat {apply {{lines} {
        lset lines 0 {frequency loop loop}
        lmap line $lines {lrange $line 0 2}
    }}}]
} -returnCodes error -match glob -result "*old_form.dat line 1: 'frequency loop loop' is one vector, a voltage reading alone*"

test loop-4.14 "a garbled share fails" -body {
    ::ladex::loop::measure [brokenLoop share_garbled.dat {apply {{lines} {
        lset lines 25 [lreplace [lindex $lines 25] 3 3 0.0x1]
        set lines
    }}}]
} -returnCodes error -match glob -result "*share_garbled.dat line 26: the share real part is '0.0x1', not a number"

test loop-4.15 "a share that is not a number fails" -body {
    ::ladex::loop::measure [brokenLoop share_nan.dat {apply {{lines} {
        lset lines 35 [lreplace [lindex $lines 35] 4 4 -nan]
        set lines
    }}}]
} -returnCodes error -match glob -result "*share_nan.dat line 36: the share imaginary part is '-nan', not a number"

test loop-4.16 "the vectors in the other order fail" -body {
    ::ladex::loop::measure [brokenLoop swapped.dat {apply {{lines} {lset lines 0 {frequency share share tv tv}; set lines}}}]
} -returnCodes error -match glob -result "*swapped.dat line 1: 'frequency share share tv tv' is not the wrdata header 'frequency tv tv share share'*"

test loop-4.17 "a share that leaves no loop gain fails" -body {
    # Set tv = 1 and share = -0.5, so that 1 + share (tv + 1) is 0
    ::ladex::loop::measure [brokenLoop singular.dat {apply {{lines} {
        lset lines 10 [list [lindex $lines 10 0] 1.0 0.0 -0.5 0.0]
        set lines
    }}}]
} -returnCodes error -match glob -result "*singular.dat line 11: the loop gain cannot be formed from tv and share (1 + share (tv + 1) is zero)"

# EAIN loaded through the probe
# Write a copy of the loaded network's file with the share set to 0, which
# is what the voltage injection alone would read.
proc voltageReading {file name} {
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set edited [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend edited [join [lreplace $line 3 4 0.0 0.0]]
    }
    return [makeFile [join $edited \n] $name]
}

test loop-6.1 "a loaded EAIN reads the two-pole margin within 1 degree of 45.08 and the crossover within 2% of 70.71 kHz" -body {
    set figures [::ladex::loop::measure [loopFile loop_loaded $twoPole45]]
    printFigures $figures
    list [expr {abs([dict get $figures pm_deg] - 45.08) < 1.0}] \
        [expr {[relative [dict get $figures ugf_hz] 70.71e3] < 0.02}]
} -result {1 1}

test loop-6.2 "the voltage reading alone of a loaded EAIN misses its margin by more than 10 degrees" -body {
    set figures [::ladex::loop::measure [voltageReading [loopFile loop_loaded $twoPole45] voltage_only.dat]]
    printFigures $figures
    expr {abs([dict get $figures pm_deg] - 45.08) > 10.0 || [relative [dict get $figures ugf_hz] 70.71e3] > 0.02}
} -result 1

test loop-6.3 "the voltage reading alone of a loaded EAIN falls through 0 dB at 55.86 kHz with 90.18 degrees" -body {
    set figures [::ladex::loop::measure [voltageReading [loopFile loop_loaded $twoPole45] voltage_alone.dat]]
    list [expr {abs([dict get $figures pm_deg] - 90.18) < 1.0}] \
        [expr {[relative [dict get $figures ugf_hz] 55.86e3] < 0.02}]
} -result {1 1}

# Command line
proc ladexLoop {args} {
    set errors [file join [temporaryDirectory] ladex_loop_stderr]
    set status [catch {exec tclsh [file join $::ladex::root ladex ladex] loop {*}$args 2> $errors} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        set output ""
    } else {
        set code 0
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    return [list $code $output $message]
}

test loop-5.1 "ladex loop prints the figures of a good file" -body {
    lassign [ladexLoop [knownLoop good60]] code output message
    puts "  [join [split $output \n] {, }]"
    list $code [regexp -line {^pm_deg = 60\.0[0-9]*$} $output] \
        [llength [regexp -all -inline -line {^\S+ = \S+$} $output]] $message
} -result {0 1 3 {}}

test loop-5.2 "ladex loop exits 1 on a bad file and says why on stderr" -body {
    lassign [ladexLoop [brokenLoop cli_short.dat {apply {{lines} {lrange $lines 0 4}}}]] code output message
    list $code $output [string match "ladex loop: *cli_short.dat holds 4 points, fewer than 10*" $message]
} -result {1 {} 1}

test loop-5.3 "ladex loop reads SIGNOFF_DIR/loop.dat when no file is given" -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file dirname [knownLoop good45]]
    lassign [ladexLoop] code output message
    list $code [regexp -line {^pm_deg = 45\.} $output]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 1}

test loop-5.4 "ladex loop without a file or SIGNOFF_DIR fails" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    ladexLoop
} -cleanup {
    array set ::env $saved
} -result {1 {} {ladex loop: no loop file given and SIGNOFF_DIR is not set (usage: ladex loop ?FILE?)}}

cleanupTests
