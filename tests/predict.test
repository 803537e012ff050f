# Prediction and its check

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::predict
package require ladex::check

# Give a complex pair in dB and degrees
proc decibels {value} {
    lassign $value re im
    set degrees [expr {atan2($im, $re) * 180 / acos(-1)}]
    return [list [format %.2f [expr {20 * log10(hypot($re, $im))}]] [format %.1f [expr {abs($degrees) < 0.05 ? 0.0 : $degrees}]]]
}

# A one-stage regulator made up for a hand calculation
# VOUT has 10 uS to ground and 1 uS to VDD, and EAIN pulls 1 mS times its
# voltage out of VOUT. R1 = 40 kOhm and R2 = 60 kOhm give beta = 0.6 and
# 10 uS more at VOUT. With 1 uF and no ESR, and G = 21 uS + s 1 uF at VOUT:
#   T = 0.6 mS / G,  G_ol = 1 uS / G,  VOUT/VDD = 1 uS / (G + 0.6 mS).
# At DC: T = 28.57 (29.12 dB), G_ol = 0.04762 (-26.44 dB), rejection 55.86 dB.
# At 10 Hz, s C = j 62.83 uS: |G| = 66.25 uS, T = 9.057 (19.14 dB) at
# -71.5 degrees, G_ol -36.42 dB, rejection 55.91 dB.
set madeUp [dict create stamps {
    {vccs VOUT VSS EAIN VSS 1e-3 MP}
    {g VOUT VSS 1e-5 MP}
    {g VDD VOUT 1e-6 MP}
    {g VOUT FB 2.5e-5 R}
    {g FB VSS 1.6666666666666667e-5 R}
}]

test predict-1.1 "the extended form of the made-up regulator at DC against the hand values" -body {
    lassign [::ladex::predict::extendedPoint [::ladex::predict::compile $madeUp] 1e-6 0 0] t h gol
    list [decibels $t] [lindex [decibels $gol] 0] [format %.2f [expr {-[lindex [decibels $h] 0]}]]
} -result {{29.12 0.0} -26.44 55.86}

test predict-1.2 "the extended form of the made-up regulator at 10 Hz against the hand values" -body {
    lassign [::ladex::predict::extendedPoint [::ladex::predict::compile $madeUp] 1e-6 0 10] t h gol
    list [decibels $t] [lindex [decibels $gol] 0] [format %.2f [expr {-[lindex [decibels $h] 0]}]]
} -result {{19.14 -71.5} -36.42 55.91}

test predict-1.3 "a model without a feedback node fails" -body {
    ::ladex::predict::compile [dict create stamps {{g VOUT VSS 1e-5 MP}}]
} -returnCodes error -result "the model has no node FB"

# The made-up regulator with 1 nF from EAIN to VSS and no output capacitor
# FB's source side is A = 0.6 mS / 21 uS = 28.57 behind Zo = R2 // (R1 +
# 1 / 11 uS) = 41.14 kOhm, and the gate load draws s 1 nF v(EAIN). Where
# w 1 nF Zo = 1, at 3868.4 Hz, the loop gain is A / (1 + j), 26.11 dB at
# -45.0 degrees, while the voltage reading alone is A + j = 29.12 dB at
# +2.0 degrees.
test predict-1.4 "the loop gain of the made-up regulator with a load on EAIN is the double injection's, not the voltage reading's" -body {
    set loaded [dict create stamps [concat [dict get $madeUp stamps] {{c EAIN VSS 1e-9 M1}}]]
    lassign [::ladex::predict::extendedPoint [::ladex::predict::compile $loaded] 0 0 3868.4] t
    set loop [::ladex::predict::loopPoint [::ladex::predict::compile $loaded] 0 0 3868.4]
    list [decibels $t] [decibels $loop]
} -result {{26.11 -45.0} {26.11 -45.0}}

# A made-up loop of three equal poles for a hand calculation
# Each of two inner stages gains 10 with its pole at 100 krad/s, and the
# output stage gains 1/15 into the divider's 10 uS and 100 pF, so with
# beta = 0.6, T = 4 / (1 + s / 100 krad/s)^3. The phase reaches -180 degrees
# at sqrt(3) 100 krad/s, 27.57 kHz, where |T| = 4 / 8, a gain margin of
# 6.02 dB. |T| = 1 at 1.2328 times the pole, 19.62 kHz, where the phase is
# -152.9 degrees, a phase margin of 27.1 degrees.
set threePoles [dict create stamps {
    {vccs a VSS EAIN VSS 1e-4 M1} {g a VSS 1e-5 M1} {c a VSS 1e-10 M1}
    {vccs b VSS a VSS 1e-4 M5} {g b VSS 1e-5 M5} {c b VSS 1e-10 M5}
    {vccs VOUT VSS b VSS 6.666666666666667e-7 MP} {c VOUT VSS 1e-10 MP}
    {g VOUT FB 2.5e-5 R} {g FB VSS 1.6666666666666667e-5 R}
}]

test predict-1.5 "the margins of a made-up loop of three equal poles against the hand values" -body {
    set figures [::ladex::predict::margin [::ladex::predict::compile $threePoles] 0 0]
    list [format %.3g [dict get $figures ugf_hz]] [format %.1f [dict get $figures pm_deg]] [format %.2f [dict get $figures gm_db]]
} -result {1.96e+04 27.1 6.02}

# Made-up symbols for the paper's form
# gm1 ro = 100, the second and third stages gain 1, gmp RL = 1, beta = 0.6
# without CZ, so Eq. (5) gives T = 60 (35.56 dB) at DC, and Eq. (4) gives no
# supply gain at DC, since its bracket is 1 - 1 + 0. At 1 MHz the poles sit
# at w ro Cp1 = 6.283, w Cp2/gm6 = w Cp3/gm8 = 0.0628 and w RL CL = 628.3:
#   |T| = 60 / (6.362 * 1.00395 * 628.3) = 0.01495 (-36.51 dB), at
#   -(80.96 + 2 * 3.60 + 89.91) = -178.1 degrees.
# Z_TOT = 1 / (10 mS + 10 uS + j 6.283 S), and the bracket
# 1 - 1/(1 + j0.0628) + A2 A3 j6.283 / (1 + j6.283) gives G_ol = -56.04 dB
# and a rejection of 55.91 dB.
set symbols [dict create gm1 1e-4 ro 1e6 cp1 1e-12 gm5 1e-5 gm6 1e-5 cp2 1e-13 \
    gm7 1e-4 gm8 1e-4 cp3 1e-12 gmp 1e-2 rl 100 r1 40e3 r2 60e3 cz 0]

test predict-2.1 "the paper's form at DC: T of 35.56 dB and no supply gain" -body {
    lassign [::ladex::predict::paperPoint $symbols 1e-6 0] t h gol
    list [decibels $t] [expr {hypot([lindex $gol 0], [lindex $gol 1])}]
} -result {{35.56 0.0} 0.0}

test predict-2.2 "the paper's form at 1 MHz against the hand values" -body {
    lassign [::ladex::predict::paperPoint $symbols 1e-6 1e6] t h gol
    list [decibels $t] [lindex [decibels $gol] 0] [format %.2f [expr {-[lindex [decibels $h] 0]}]]
} -result {{-36.51 -178.1} -56.04 55.91}

# Worst error, in both orders
test predict-3.1 "the worst error is the larger in size, given second" -body {
    ::ladex::check::worst {{a 1.5} {b -2.5}}
} -result {b -2.5}

test predict-3.2 "the worst error is the larger in size, given first" -body {
    ::ladex::check::worst {{b -2.5} {a 1.5}}
} -result {b -2.5}

test predict-3.3 "the percentage error takes the simulation as reference" -body {
    list [::ladex::check::difference pct 110.0 100.0] [::ladex::check::difference dB 40.0 42.5]
} -result {10.0 -2.5}

test predict-3.4 "numbers go to and from ngspice's notation" -body {
    list [lmap value {0 1e-4 1e-3 0.01 0.1} {::ladex::check::spiceNumber $value}] \
        [lmap text {0.0 100u 10m 1.2e+05 125.0 -40} {::ladex::check::readNumber $text}]
} -result {{0 100u 1m 10m 100m} {0.0 0.0001 0.01 120000.0 125.0 -40.0}}

# Write a prediction file and a matching simulation, both made up
# Every item has T = 1000 / (1 + j f / 100 Hz), a crossover at 100 kHz and
# 90 degrees of margin, and a flat rejection of 60 dB.
proc madeUpPrediction {name} {
    global madeUpLines
    if {[info exists madeUpLines]} {
        return [makeFile [join $madeUpLines \n] $name]
    }
    set design [lindex [::ladex::netlist::readSizing [file join [sizedDesign] ldo sizing.tcl]] 0]
    set lines [list [join $::ladex::predict::columns \t]]
    foreach form $::ladex::predict::forms {
        foreach set [dict keys $::ladex::kit::sets] {
            foreach load [::ladex::predict::loads $design] {
                foreach esr [::ladex::predict::esrs $design] {
                    foreach frequency [::ladex::predict::frequencies] {
                        set t [::ladex::predict::complexDivide {1000.0 0.0} [list 1.0 [expr {$frequency / 100.0}]]]
                        lappend lines [::ladex::predict::tsvRow [list $form $set $load $esr] \
                            [list $frequency $t {1e-3 0.0} {1.0 0.0}]]
                    }
                }
            }
        }
    }
    set madeUpLines $lines
    return [makeFile [join $lines \n] $name]
}

proc madeUpResults {name {edit {}}} {
    set design [lindex [::ladex::netlist::readSizing [file join [sizedDesign] ldo sizing.tcl]] 0]
    set lines {}
    foreach {set entry} $::ladex::kit::sets {
        lassign $entry corner temp
        foreach load [::ladex::predict::loads $design] {
            foreach esr [::ladex::predict::esrs $design] {
                set where "esr=[::ladex::check::spiceNumber $esr] iload=[::ladex::check::spiceNumber $load] temp=$temp.0"
                lappend lines "loop $corner $where: loop_dc_db=59, ugf_hz=1e+05, pm_deg=90.0" \
                    "psr $corner $where: psr_dc_db=60, psr_min_db=60, psr_1m_db=60, psr_2m_db=60, psr_10m_db=60"
            }
        }
    }
    if {$edit ne ""} {set lines [{*}$edit $lines]}
    return [makeFile [join $lines \n] $name]
}

proc checkRun {predictFile resultsFile} {
    ladexRun check -sizing [file join [sizedDesign] ldo sizing.tcl] -predict $predictFile \
        -results $resultsFile -out [file join [makeDirectory check_[clock clicks]] check.tsv]
}

# The single pole leaves 90.06 degrees at the crossover, against 90.0 in the made-up simulation.
test predict-4.1 "the check of a made-up prediction gives +1 dB of loop gain and meets its other goals" -body {
    lassign [checkRun [madeUpPrediction whole.tsv] [madeUpResults whole.txt]] status output
    list $status [regexp {loop_dc_db\s+\+1.00 dB} $output] [regexp {pm_deg\s+\+0.06 degrees} $output] \
        [regexp {the schematic form meets its goals at every item} $output]
} -result {0 1 1 1}

# Write a copy of the made-up prediction with its lines edited
proc editedPrediction {name edit} {
    set channel [open [madeUpPrediction base_$name]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [makeFile [join [{*}$edit $lines] \n] $name]
}

test predict-4.2 "a prediction without the set ff_125 fails and names the item" -body {
    checkRun [editedPrediction no_ff.tsv {apply {{lines} {lsearch -all -inline -not $lines *\tff_125\t*}}}] [madeUpResults r.txt]
} -match glob -result "1 {*holds no paper form of ff_125 at no load and 10 mOhm ESR}"

test predict-4.3 "a garbled line of the prediction fails and names it" -body {
    checkRun [editedPrediction garbled.tsv {apply {{lines} {lset lines 300 [join [lreplace [split [lindex $lines 300] \t] 5 5 x12.5] \t]; set lines}}}] [madeUpResults r.txt]
} -result "1 {ladex check: [temporaryDirectory]/garbled.tsv line 301: t_db is 'x12.5', not a number}"

test predict-4.4 "a line of the prediction without its last column fails" -body {
    checkRun [editedPrediction cut.tsv {apply {{lines} {lset lines 50 [join [lrange [split [lindex $lines 50] \t] 0 end-1] \t]; set lines}}}] [madeUpResults r.txt]
} -match glob -result "1 {*cut.tsv line 51: 8 fields, not 9 (truncated or garbled line)}"

test predict-4.5 "a prediction without the psr_db column fails on its column line" -body {
    checkRun [editedPrediction header.tsv {apply {{lines} {lset lines 0 [join [lrange [split [lindex $lines 0] \t] 0 end-1] \t]; set lines}}}] [madeUpResults r.txt]
} -match glob -result "1 {*header.tsv line 1: the column line is *}"

test predict-4.6 "a simulation without psr_1m_db at ss_125, 10 mA and 10 mOhm fails and names the item" -body {
    set edit {apply {{lines} {
        set at [lsearch -glob $lines "psr ss esr=10m iload=10m temp=125.0:*"]
        lset lines $at [string map {", psr_1m_db=60" ""} [lindex $lines $at]]
        set lines
    }}}
    checkRun [madeUpPrediction p.tsv] [madeUpResults missing_figure.txt $edit]
} -match glob -result "1 {*the psr bench gives no psr_1m_db for ss_125 at 10 mA load and 10 mOhm ESR}"

test predict-4.7 "a simulation without one item fails and names it" -body {
    set edit {apply {{lines} {lsearch -all -inline -not -glob $lines "loop ff esr=100m iload=1m temp=-40.0:*"}}}
    checkRun [madeUpPrediction p.tsv] [madeUpResults missing_item.txt $edit]
} -match glob -result "1 {*the loop bench gives no loop_dc_db for ff_m40 at 1 mA load and 100 mOhm ESR}"

test predict-4.8 "a garbled simulation line fails" -body {
    set edit {apply {{lines} {lset lines 2 [string map {pm_deg=90.0 pm_deg=ninety} [lindex $lines 2]]; set lines}}}
    checkRun [madeUpPrediction p.tsv] [madeUpResults garbled.txt $edit]
} -match glob -result "1 {*cannot read 'pm_deg=ninety' in *}"

# Turn the phase of every row of one form by some degrees
proc turnedForm {form degrees} {
    return [list apply {{form degrees lines} {
        set result [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set fields [split $line \t]
            if {[lindex $fields 0] eq $form} {
                lset fields 6 [expr {[lindex $fields 6] - $degrees}]
            }
            lappend result [join $fields \t]
        }
        return $result
    }} $form $degrees]
}

test predict-4.9 "a margin 10 degrees low in the laid-out form leaves the goals of the schematic form met" -body {
    lassign [checkRun [editedPrediction turned_extended.tsv [turnedForm extended 10]] [madeUpResults r.txt]] status output
    list $status [regexp {the schematic form meets its goals at every item} $output]
} -result {0 1}

test predict-4.10 "a margin 10 degrees low in the schematic form misses the goal at every item" -body {
    lassign [checkRun [editedPrediction turned_schematic.tsv [turnedForm schematic 10]] [madeUpResults r.txt]] status output
    list $status [regexp {the schematic form misses its goal at 40 items} $output]
} -result {0 1}

test predict-4.11 "a simulation figure of nan fails" -body {
    set edit {apply {{lines} {lset lines 2 [string map {pm_deg=90.0 pm_deg=nan} [lindex $lines 2]]; set lines}}}
    checkRun [madeUpPrediction p.tsv] [madeUpResults not_a_number.txt $edit]
} -match glob -result "1 {*cannot read 'pm_deg=nan' in *}"

cleanupTests
