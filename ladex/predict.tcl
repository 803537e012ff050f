# Loop gain and supply rejection predicted from the sizing

package provide ladex::predict 1.0
package require ladex::kit
package require ladex::netlist
package require ladex::operating
package require ladex::model
package require ladex::linear
package require ladex::output
package require ladex::loop
package require ladex::psr
package require ladex::wiring

namespace eval ::ladex::predict {
    variable forms {paper schematic extended}
    variable lowest 0.01
    variable highest 1e8
    variable perDecade 20
    variable columns {form set load esr frequency_hz t_db t_deg g_ol_db psr_db}
    variable figures {loop_dc_db ugf_hz pm_deg gm_db psr_dc_db psr_min_db psr_1m_db psr_2m_db psr_10m_db t_dc_db g_ol_dc_db}
}

# List the frequencies of the sweep, the loop bench's own
proc ::ladex::predict::frequencies {} {
    variable lowest
    variable highest
    variable perDecade
    set count [expr {round(log10($highest / $lowest) * $perDecade)}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$lowest * 10.0 ** (double($i) / $perDecade)}]
    }
    return $result
}

# List the loads and the ESR values of the design
proc ::ladex::predict::loads {design} {
    return [list 0 1e-4 1e-3 [dict get $design iload_max]]
}

proc ::ladex::predict::esrs {design} {
    return [list [dict get $design esr_low] [dict get $design esr_high]]
}

# Gather the stamps into matrices for the closed and the open loop
#
# VDD is the excitation. In the closed loop EAIN is FB, and the loop probe
# adds its 1 V between them, so one matrix serves both the rejection and the
# loop gain. In the open loop EAIN is held at ground. EAIN's own row is kept
# apart as well, so that the current that a probe at FB drives into M1's gate
# can be read.
proc ::ladex::predict::compile {model} {
    variable ::ladex::model::grounds
    set nodes {}
    foreach stamp [dict get $model stamps] {
        foreach node [::ladex::model::nodesOf $stamp] {
            if {$node ni $grounds && $node ni {VDD EAIN} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    foreach needed {VOUT FB} {
        if {$needed ni $nodes} {error "the model has no node $needed"}
    }
    set n [llength $nodes]
    set index {}
    foreach node $nodes {dict set index $node [llength [dict keys $index]]}

    # Add one entry of the full admittance, split by mode
    set zero [lrepeat $n [lrepeat $n 0.0]]
    foreach name {closedG closedC openG openC} {set $name $zero}
    foreach name {psrG psrC loopG loopC openPsrG openPsrC eainG eainC} {set $name [lrepeat $n 0.0]}
    set add {{index row column value kind} {
        upvar closedG closedG closedC closedC openG openG openC openC
        upvar psrG psrG psrC psrC loopG loopG loopC loopC openPsrG openPsrG openPsrC openPsrC eainG eainG eainC eainC
        if {$row in $::ladex::model::grounds || $column in $::ladex::model::grounds || $row eq "VDD"} return
        set suffix [expr {$kind eq "g" ? "G" : "C"}]
        set closedRow [dict get $index [expr {$row eq "EAIN" ? "FB" : $row}]]
        if {$column eq "VDD"} {
            lset psr$suffix $closedRow [expr {[lindex [set psr$suffix] $closedRow] - $value}]
            if {$row ne "EAIN"} {
                set openRow [dict get $index $row]
                lset openPsr$suffix $openRow [expr {[lindex [set openPsr$suffix] $openRow] - $value}]
            }
            return
        }
        if {$column eq "EAIN"} {
            lset loop$suffix $closedRow [expr {[lindex [set loop$suffix] $closedRow] - $value}]
            set closedColumn [dict get $index FB]
        } else {
            set closedColumn [dict get $index $column]
        }
        lset closed$suffix $closedRow $closedColumn \
            [expr {[lindex [set closed$suffix] $closedRow $closedColumn] + $value}]
        if {$row eq "EAIN"} {
            lset eain$suffix $closedColumn [expr {[lindex [set eain$suffix] $closedColumn] + $value}]
        }
        if {$row ne "EAIN" && $column ne "EAIN"} {
            set openRow [dict get $index $row]
            set openColumn [dict get $index $column]
            lset open$suffix $openRow $openColumn [expr {[lindex [set open$suffix] $openRow $openColumn] + $value}]
        }
    }}
    foreach stamp [dict get $model stamps] {
        switch -- [lindex $stamp 0] {
            g - c {
                lassign $stamp kind a b value
                foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    apply $add $index $row $column [expr {$sign * $value}] $kind
                }
            }
            vccs {
                lassign $stamp kind from to plus minus value
                foreach {row column sign} [list $from $plus 1 $from $minus -1 $to $plus -1 $to $minus 1] {
                    apply $add $index $row $column [expr {$sign * $value}] g
                }
            }
        }
    }
    return [dict create nodes $nodes index $index closedG $closedG closedC $closedC openG $openG openC $openC \
        psrG $psrG psrC $psrC loopG $loopG loopC $loopC openPsrG $openPsrG openPsrC $openPsrC \
        eainG $eainG eainC $eainC]
}

# Solve the extended form at one frequency
# Give the loop gain T, the closed-loop gain from VDD to VOUT and the
# open-loop gain G_ol, each as a real and imaginary pair.
proc ::ladex::predict::extendedPoint {compiled cload esr frequency} {
    dict with compiled {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set out [dict get $index VOUT]

    # Add the output capacitor in series with its ESR
    set x [expr {$omega * $cload * $esr}]
    set yRe [expr {$omega * $cload * $x / (1 + $x * $x)}]
    set yIm [expr {$omega * $cload / (1 + $x * $x)}]

    set results {}
    foreach mode {closed open} {
        set matrixRe [set ${mode}G]
        set matrixIm {}
        foreach row [set ${mode}C] {
            lappend matrixIm [lmap value $row {expr {$omega * $value}}]
        }
        lset matrixRe $out $out [expr {[lindex $matrixRe $out $out] + $yRe}]
        lset matrixIm $out $out [expr {[lindex $matrixIm $out $out] + $yIm}]
        if {$mode eq "closed"} {
            set sides [list [list $psrG [lmap value $psrC {expr {$omega * $value}}]] \
                [list $loopG [lmap value $loopC {expr {$omega * $value}}]] [injection $index]]
        } else {
            set sides [list [list $openPsrG [lmap value $openPsrC {expr {$omega * $value}}]]]
        }
        lappend results {*}[::ladex::linear::solve $matrixRe $matrixIm $sides]
    }
    lassign $results closedPsr closedLoop closedCurrent openPsr
    set h [list [lindex $closedPsr 0 $out] [lindex $closedPsr 1 $out]]
    set gol [list [lindex $openPsr 0 $out] [lindex $openPsr 1 $out]]
    return [list [loopGain $compiled $omega $closedLoop $closedCurrent] $h $gol]
}

# Solve the rejection alone at one frequency, with the closed-loop matrix
# Give the closed-loop gain from VDD to VOUT as a real and imaginary pair.
proc ::ladex::predict::psrPoint {compiled cload esr frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [closedMatrix $compiled $cload $esr $omega] matrixRe matrixIm
    set side [list [dict get $compiled psrG] [lmap value [dict get $compiled psrC] {expr {$omega * $value}}]]
    set h [lindex [::ladex::linear::solve $matrixRe $matrixIm [list $side]] 0]
    set out [dict get $compiled index VOUT]
    return [list [lindex $h 0 $out] [lindex $h 1 $out]]
}

# Give the closed loop's matrix at one frequency, with the output capacitor and its ESR at VOUT
proc ::ladex::predict::closedMatrix {compiled cload esr omega} {
    set out [dict get $compiled index VOUT]
    set x [expr {$omega * $cload * $esr}]
    set matrixRe [dict get $compiled closedG]
    set matrixIm {}
    foreach row [dict get $compiled closedC] {
        lappend matrixIm [lmap value $row {expr {$omega * $value}}]
    }
    lset matrixRe $out $out [expr {[lindex $matrixRe $out $out] + $omega * $cload * $x / (1 + $x * $x)}]
    lset matrixIm $out $out [expr {[lindex $matrixIm $out $out] + $omega * $cload / (1 + $x * $x)}]
    return [list $matrixRe $matrixIm]
}

# Give the right-hand side of 1 A driven into FB
proc ::ladex::predict::injection {index} {
    set n [dict size $index]
    set unit [lrepeat $n 0.0]
    lset unit [dict get $index FB] 1.0
    return [list $unit [lrepeat $n 0.0]]
}

# Combine the voltage and the current injection into the loop gain
# Read Tv = -v(fb) / v(eain) with v(eain) = v(fb) + 1 from the voltage probe,
# and the share y of 1 A driven into FB that enters M1's gate, and give the
# loop gain (Tv (1 - y) - y) / (1 + y (Tv + 1)), as the loop bench does.
proc ::ladex::predict::loopGain {compiled omega voltage current} {
    set fb [dict get $compiled index FB]
    lassign [list [lindex $voltage 0 $fb] [lindex $voltage 1 $fb]] fbRe fbIm
    set tv [complexDivide [list [expr {-$fbRe}] [expr {-$fbIm}]] [list [expr {$fbRe + 1.0}] $fbIm]]
    set share {0.0 0.0}
    foreach g [dict get $compiled eainG] c [dict get $compiled eainC] re [lindex $current 0] im [lindex $current 1] {
        set share [complexAdd $share [complexMultiply [list $g [expr {$omega * $c}]] [list $re $im]]]
    }
    return [::ladex::loop::combine $tv $share]
}

# Solve the loop gain T alone at one frequency, with the closed-loop matrix
proc ::ladex::predict::loopPoint {compiled cload esr frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [closedMatrix $compiled $cload $esr $omega] matrixRe matrixIm
    set side [list [dict get $compiled loopG] [lmap value [dict get $compiled loopC] {expr {$omega * $value}}]]
    lassign [::ladex::linear::solve $matrixRe $matrixIm [list $side [injection [dict get $compiled index]]]] voltage current
    return [loopGain $compiled $omega $voltage $current]
}

# Find the first crossover of the loop gain, its phase margin and its gain margin
# Step at a few points a decade from 1 Hz, unwrapping the phase, and home in
# on the crossing in log frequency. The full sweep of ladex predict and the
# loop bench remain the reference for a loop with several crossings.
proc ::ladex::predict::margin {compiled cload esr {perDecade 2}} {
    lassign [gainPhase $compiled $cload $esr 0.0] gain phase
    if {$gain <= 0} {
        error "the loop gain is under 0 dB at 1 Hz"
    }
    set previous [list 0.0 $gain $phase]
    set step [expr {1.0 / $perDecade}]
    while {[lindex $previous 0] < 8.0 - 1e-9} {
        lassign $previous log lastGain lastPhase
        lassign [nextStep $compiled $cload $esr $previous $step] next gain phase
        if {$lastGain > 0 && $gain <= 0} {
            set function [list apply {{compiled cload esr log} {
                lindex [::ladex::predict::gainPhase $compiled $cload $esr $log] 0
            }} $compiled $cload $esr]
            set crossing [::ladex::gmid::root $function $log $next 1e-4]
            set at [lindex [gainPhase $compiled $cload $esr $crossing] 1]
            set at [expr {$at - 360.0 * round(($at - $lastPhase) / 360.0)}]

            # Refuse a crossing whose phase has risen above zero, which a
            # doublet near the crossover leaves and no margin describes
            if {$at > 0} {
                error [format "the loop crosses 0 dB at %.4g Hz with its phase at %+.1f degrees, risen past a doublet" \
                    [expr {10.0 ** $crossing}] $at]
            }
            set result [dict create ugf_hz [expr {10.0 ** $crossing}] pm_deg [expr {180.0 + $at}]]
            set gm [gainMargin $compiled $cload $esr [list $crossing 0.0 $at] $step]
            if {$gm ne ""} {dict set result gm_db $gm}
            return $result
        }
        set previous [list $next $gain $phase]
    }
    error "the loop gain never falls under 0 dB up to 100 MHz"
}

# Find the gain margin where the phase first reaches -180 degrees past the crossover
# Step on from the crossover as the margin does and give the loss there, or
# nothing when the phase stays above -180 degrees up to 100 MHz, as the
# loop bench reads it.
proc ::ladex::predict::gainMargin {compiled cload esr previous step} {
    while {[lindex $previous 0] < 8.0 - 1e-9} {
        lassign $previous log lastGain lastPhase
        lassign [nextStep $compiled $cload $esr $previous $step] next gain phase
        if {$lastPhase > -180.0 && $phase <= -180.0} {
            set function [list apply {{compiled cload esr reference log} {
                set phase [lindex [::ladex::predict::gainPhase $compiled $cload $esr $log] 1]
                expr {$phase - 360.0 * round(($phase - $reference) / 360.0) + 180.0}
            }} $compiled $cload $esr $lastPhase]
            set at [::ladex::gmid::root $function $log $next 1e-4]
            return [expr {-[lindex [gainPhase $compiled $cload $esr $at] 0]}]
        }
        set previous [list $next $gain $phase]
    }
    return ""
}

# Take one step up in log frequency from a point of gain and unwrapped phase
# Halve the step while the phase moves more than 45 degrees over it, since a
# step past a sharp pair of poles would unwrap onto the wrong turn. Give the
# new log frequency, gain and phase.
proc ::ladex::predict::nextStep {compiled cload esr previous step} {
    lassign $previous log lastGain lastPhase
    set next [expr {min(8.0, $log + $step)}]
    for {set depth 0} {1} {incr depth} {
        lassign [gainPhase $compiled $cload $esr $next] gain phase
        set phase [expr {$phase - 360.0 * round(($phase - $lastPhase) / 360.0)}]
        if {abs($phase - $lastPhase) <= 45.0 || $depth >= 10} break
        set next [expr {$log + ($next - $log) / 2.0}]
    }
    return [list $next $gain $phase]
}

# Give the loop gain in dB and its phase in degrees at a log frequency
proc ::ladex::predict::gainPhase {compiled cload esr log} {
    set t [loopPoint $compiled $cload $esr [expr {10.0 ** $log}]]
    return [list [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1]))}] [expr {atan2([lindex $t 1], [lindex $t 0]) * 180.0 / acos(-1)}]]
}

# Complex helpers on real and imaginary pairs
proc ::ladex::predict::complexDivide {a b} {
    lassign $a aRe aIm
    lassign $b bRe bIm
    set scale [expr {$bRe * $bRe + $bIm * $bIm}]
    return [list [expr {($aRe * $bRe + $aIm * $bIm) / $scale}] [expr {($aIm * $bRe - $aRe * $bIm) / $scale}]]
}

proc ::ladex::predict::complexMultiply {args} {
    set result {1.0 0.0}
    foreach value $args {
        lassign $result re im
        lassign $value vRe vIm
        set result [list [expr {$re * $vRe - $im * $vIm}] [expr {$re * $vIm + $im * $vRe}]]
    }
    return $result
}

proc ::ladex::predict::complexAdd {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc ::ladex::predict::parallel {args} {
    set admittance {0.0 0.0}
    foreach value $args {
        set admittance [complexAdd $admittance [complexDivide {1.0 0.0} $value]]
    }
    return [complexDivide {1.0 0.0} $admittance]
}

# Give the paper's symbols from the model's device totals
proc ::ladex::predict::symbols {model compiled op load} {
    set totals [dict get $model totals]
    set value {{totals base quantity} {
        if {![dict exists $totals $base $quantity]} {error "the model has no $quantity of $base"}
        dict get $totals $base $quantity
    }}
    set capacitance {{stamps node} {
        set sum 0.0
        foreach stamp $stamps {
            if {[lindex $stamp 0] eq "c" && $node in [lrange $stamp 1 2] && [lindex $stamp 4] ne "wiring"} {
                set sum [expr {$sum + [lindex $stamp 3]}]
            }
        }
        return $sum
    }}
    set stamps [dict get $model stamps]
    set r1 [apply $value $totals R1 ohms]
    set r2 [apply $value $totals R2 ohms]
    set cz [expr {[dict exists $totals CZ farads] ? [dict get $totals CZ farads] : 0.0}]
    set vout [dict get $op vout]
    set rl [expr {$load > 0 ? $vout / $load : $r1 + $r2}]
    return [dict create \
        gm1 [apply $value $totals M1 gm] \
        ro [expr {1.0 / ([apply $value $totals M2 gds] + [apply $value $totals M4 gds])}] \
        cp1 [apply $capacitance $stamps v1] \
        gm5 [apply $value $totals M5 gm] \
        gm6 [apply $value $totals M6 gm] \
        cp2 [apply $capacitance $stamps n2] \
        gm7 [apply $value $totals M7 gm] \
        gm8 [apply $value $totals M8 gm] \
        cp3 [apply $capacitance $stamps vg] \
        gmp [apply $value $totals MP gm] \
        rl $rl r1 $r1 r2 $r2 cz $cz]
}

# Evaluate the paper's Eq. (5) and Eq. (4) at one frequency
proc ::ladex::predict::paperPoint {symbols cload frequency} {
    dict with symbols {}
    set s [list 0.0 [expr {2 * acos(-1) * $frequency}]]
    set one {1.0 0.0}
    set scale {{s k} {list [expr {[lindex $s 0] * $k}] [expr {[lindex $s 1] * $k}]}}
    set plusOne {{value} {list [expr {1.0 + [lindex $value 0]}] [lindex $value 1]}}

    # Feedback network and the output impedance, by admittances so that DC works
    set upper [complexDivide $one [list [expr {1.0 / $r1}] [expr {[lindex $s 1] * $cz}]]]
    set feedback [complexAdd $upper [list $r2 0.0]]
    set beta [complexDivide [list $r2 0.0] $feedback]
    set admittance [complexAdd [complexDivide $one $feedback] [apply $scale $s $cload] [list [expr {1.0 / $rl}] 0.0]]
    set ztot [complexDivide $one $admittance]

    # Stage gains
    set pole1 [apply $plusOne [apply $scale $s [expr {$ro * $cp1}]]]
    set a1 [complexDivide [list [expr {$gm1 * $ro}] 0.0] $pole1]
    set a2 [complexDivide [list $gm5 0.0] [complexAdd [list $gm6 0.0] [apply $scale $s $cp2]]]
    set a3 [complexDivide [list $gm7 0.0] [complexAdd [list $gm8 0.0] [apply $scale $s $cp3]]]

    # Loop gain of Eq. (5)
    set numerator [complexMultiply [list [expr {$gm1 * $ro * $gm5 / $gm6 * $gm7 / $gm8 * $gmp * $rl}] 0.0] $beta]
    set denominator [complexMultiply $pole1 [apply $plusOne [apply $scale $s [expr {$cp2 / $gm6}]]] \
        [apply $plusOne [apply $scale $s [expr {$cp3 / $gm8}]]] [apply $plusOne [apply $scale $s [expr {$rl * $cload}]]]]
    set t [complexDivide $numerator $denominator]

    # Supply gain of Eq. (4)
    set track [complexDivide $one [apply $plusOne [apply $scale $s [expr {$cp3 / $gm8}]]]]
    set first [complexDivide [apply $scale $s [expr {$ro * $cp1}]] $pole1]
    set bracket [complexAdd $one [list [expr {-[lindex $track 0]}] [expr {-[lindex $track 1]}]] \
        [complexMultiply $a2 $a3 $first]]
    set gol [complexMultiply [list $gmp 0.0] $ztot $bracket]
    set loop [complexMultiply [list $gmp 0.0] $ztot $a1 $a2 $a3 $beta]
    set h [complexDivide $gol [apply $plusOne $loop]]
    return [list $t $h $gol]
}

# Sweep one form and give its rows
proc ::ladex::predict::sweep {form context cload esr} {
    set rows {}
    foreach frequency [frequencies] {
        switch -- $form {
            paper {lassign [paperPoint [dict get $context symbols] $cload $frequency] t h gol}
            schematic {lassign [extendedPoint [dict get $context schematic] $cload $esr $frequency] t h gol}
            default {lassign [extendedPoint [dict get $context compiled] $cload $esr $frequency] t h gol}
        }
        lappend rows [list $frequency $t $h $gol]
    }
    return $rows
}

# Measure the summary figures of rows of frequency, T, closed-loop and open-loop gain
proc ::ladex::predict::measure {rows source} {
    set loopRows {}
    set psrRows {}
    set number 0
    foreach row $rows {
        lassign $row frequency t h
        incr number
        lappend loopRows [list $number $frequency {*}$t]
        lappend psrRows [list $number $frequency {*}$h]
    }
    set result [dict merge [::ladex::loop::measureRows $loopRows $source] [::ladex::psr::measureRows $psrRows $source]]
    lassign [lindex $rows 0] frequency t h gol
    dict set result t_dc_db [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1]))}]
    dict set result g_ol_dc_db [expr {20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]
    return $result
}

# Predict one corner set at every load, ESR and form
# Give the extended form the wiring stamps, and the schematic form and the
# paper's symbols the devices before layout, without them.
proc ::ladex::predict::predictSet {design sizing tables set {wiring {}}} {
    variable forms
    set results {}
    foreach load [loads $design] {
        set op [::ladex::operating::solve $design [dict create m5_fingers [dict get $sizing second,m5_fingers]] \
            $tables $set $load [dict get $sizing units,$set,rppd]]
        set model [::ladex::model::build $design $sizing $tables $set $op $wiring]
        set compiled [compile $model]
        set schematic [expr {[llength $wiring] ? [::ladex::model::build $design $sizing $tables $set $op] : $model}]
        set context [dict create compiled $compiled schematic [compile $schematic] \
            symbols [symbols $schematic $compiled $op $load]]
        foreach esr [esrs $design] {
            foreach form $forms {
                set rows [sweep $form $context [dict get $design cload] $esr]
                set item [list $form $set $load $esr]
                lappend results [dict create item $item rows $rows skipped [dict get $model skipped] \
                    unplaced [dict get $model unplaced] lost [dict get $model lost]]
            }
        }
    }
    return $results
}

# Format one row of predict.tsv
proc ::ladex::predict::tsvRow {item row} {
    lassign $row frequency t h gol
    set degree [expr {180.0 / acos(-1)}]
    return [join [list {*}$item [format %.6g $frequency] \
        [format %.6g [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1]))}]] \
        [format %.6g [expr {atan2([lindex $t 1], [lindex $t 0]) * $degree}]] \
        [format %.6g [expr {20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]] \
        [format %.6g [expr {-20 * log10(hypot([lindex $h 0], [lindex $h 1]))}]]] \t]
}

# Read predict.tsv back into rows per item
# Rebuild T from its magnitude and phase, and the gains from VDD from their
# magnitudes, which is all that the figures need.
proc ::ladex::predict::readTsv {file} {
    variable columns
    variable forms
    if {![file exists $file]} {
        error "no prediction file $file: run ladex predict first"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "$file line 1: the column line is '[lindex $lines 0]', not '[join $columns \t]'"
    }
    set radian [expr {acos(-1) / 180.0}]
    set items {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$file line $number: [llength $fields] fields, not [llength $columns] (truncated or garbled line)"
        }
        lassign $fields form set load esr frequency tDb tDeg golDb psrDb
        if {$form ni $forms} {
            error "$file line $number: form '$form' is not one of [join $forms {, }]"
        }
        if {![dict exists $::ladex::kit::sets $set]} {
            error "$file line $number: '$set' is no corner set"
        }
        foreach name [lrange $columns 2 end] field [lrange $fields 2 end] {
            if {![string is double -strict $field]} {
                error "$file line $number: $name is '$field', not a number"
            }
        }
        set magnitude [expr {10 ** ($tDb / 20.0)}]
        set t [list [expr {$magnitude * cos($tDeg * $radian)}] [expr {$magnitude * sin($tDeg * $radian)}]]
        set h [list [expr {10 ** (-$psrDb / 20.0)}] 0.0]
        set gol [list [expr {10 ** ($golDb / 20.0)}] 0.0]
        dict lappend items [list $form $set [format %g $load] [format %g $esr]] [list $frequency $t $h $gol]
    }
    return $items
}

# Name an item in words
proc ::ladex::predict::itemName {item} {
    lassign $item form set load esr
    return [format "%s form, %s, %s load, %s ESR" $form $set [engineering $load A] [engineering $esr Ohm]]
}

# Write a value with a unit prefix, or "no" for zero
proc ::ladex::predict::engineering {value unit} {
    if {$value == 0} {return "no"}
    foreach {scale prefix} {1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $scale * 1000} {
            return "[format %g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %g $value] $unit"
}

# Run the prediction from the command line
proc ::ladex::predict::main {options} {
    variable columns
    variable figures
    set sizingFile [file join $::ladex::root build ldo sizing.tcl]
    set tables [file join $::ladex::root build gmid]
    set out [file join $::ladex::root build ldo predict.tsv]
    set chosen [dict keys $::ladex::kit::sets]
    set wiringFile ""
    foreach {key value} $options {
        switch -- $key {
            -sizing {set sizingFile $value}
            -gmid {set tables $value}
            -out {set out $value}
            -sets {set chosen $value}
            -wiring {set wiringFile $value}
            default {error "unknown option $key (use -sizing, -gmid, -out, -sets, -wiring)"}
        }
    }
    if {$wiringFile eq ""} {
        set wiringFile [file join [file dirname $sizingFile] wiring.tcl]
    }
    foreach set $chosen {
        if {![dict exists $::ladex::kit::sets $set]} {
            error "unknown corner set $set (known: [dict keys $::ladex::kit::sets])"
        }
    }
    lassign [::ladex::netlist::readSizing $sizingFile] design sizing
    set wiring [::ladex::wiring::stamps [dict get [::ladex::wiring::readFile $wiringFile] estimate]]
    puts "predict: the extended form carries [llength $wiring] wiring capacitances from $wiringFile"
    set start [clock milliseconds]

    # Predict every set, and write the curves
    set lines [list [join $columns \t]]
    set results {}
    foreach set $chosen {
        set partial [predictSet $design $sizing $tables $set $wiring]
        foreach result $partial {
            foreach row [dict get $result rows] {
                lappend lines [tsvRow [dict get $result item] $row]
            }
        }
        lappend results {*}$partial
        puts [format "predict: %s done, %.1f s" $set [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    ::ladex::output::writeFiles [list $out "[join $lines \n]\n"]

    # Print the summary figures
    set skipped [lsort -unique [concat {*}[lmap result $results {dict get $result skipped}]]]
    if {[llength $skipped]} {
        puts "predict: left out of the extended form, no table for their geometry: [join $skipped {, }]"
    }
    set unplaced [lsort -unique [concat {*}[lmap result $results {dict get $result unplaced}]]]
    if {[llength $unplaced]} {
        set farads [expr {[::tcl::mathop::+ 0.0 {*}[lmap stamp $unplaced {lindex $stamp 3}]] * 1e15}]
        set nets [lsort -unique [concat {*}[lmap result $results {dict get $result lost}]]]
        puts [format "predict: left out of the extended form, %.2f fF of wiring on nets the model merges away: %s" \
            $farads [join $nets {, }]]
    }
    puts [format "%-8s %-6s %6s %5s %8s %9s %7s %7s %8s %8s %8s %8s %8s %8s %8s" \
        form set load esr T_dc_dB ugf_kHz pm_deg gm_dB psr_dc psr_1M psr_2M psr_10M psr_min G_ol_dc T-G_ol]
    foreach result $results {
        lassign [dict get $result item] form set load esr
        set values [measure [dict get $result rows] [itemName [dict get $result item]]]
        set gm [expr {[dict exists $values gm_db] ? [format %.1f [dict get $values gm_db]] : "-"}]
        puts [format "%-8s %-6s %6s %5s %8.1f %9.1f %7.1f %7s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f" \
            $form $set [string map {" " ""} [engineering $load ""]] [string map {" " ""} [engineering $esr ""]] [dict get $values loop_dc_db] \
            [expr {[dict get $values ugf_hz] / 1e3}] [dict get $values pm_deg] $gm \
            [dict get $values psr_dc_db] [dict get $values psr_1m_db] [dict get $values psr_2m_db] \
            [dict get $values psr_10m_db] [dict get $values psr_min_db] [dict get $values g_ol_dc_db] \
            [expr {[dict get $values t_dc_db] - [dict get $values g_ol_dc_db]}]]
    }
    puts [format "predict: wrote %s, %d items in %.1f s" $out [llength $results] [expr {([clock milliseconds] - $start) / 1000.0}]]
}
