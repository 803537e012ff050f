# Loop gain margins

package provide ladex::loop 1.0
package require ladex::wrdata

namespace eval ::ladex::loop {
    variable fewest 10
    variable phaseWindow 45.0
    variable figures {loop_dc_db ugf_hz pm_deg gm_db}
}

# Read, measure and print for the command line
proc ::ladex::loop::main {options} {
    variable figures
    if {[llength $options] > 1} {
        error "too many arguments (usage: ladex loop ?FILE?)"
    }
    if {[llength $options] == 1} {
        set file [lindex $options 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set file [file join $::env(SIGNOFF_DIR) loop.dat]
    } else {
        error "no loop file given and SIGNOFF_DIR is not set (usage: ladex loop ?FILE?)"
    }
    set result [measure $file]
    foreach name $figures {
        if {[dict exists $result $name]} {
            puts "$name = [format %.6g [dict get $result $name]]"
        }
    }
}

# Measure loop gain, crossover, phase margin and gain margin
proc ::ladex::loop::measure {file} {
    return [measureRows [loopRows $file] $file]
}

# Combine the two injections of a loop file into rows of the loop gain
#
# The file holds tv = -v(fb)/v(eain) with voltage injected, and the share
# y = -i(vprobe) of a current injected into FB that enters EAIN. For a
# single loop, T = (tv (1 - y) - y) / (1 + y (tv + 1)), which is the
# double-injection loop gain (tv ti - 1) / (tv + ti + 2) with ti = 1/y - 1,
# written so that y = 0 gives T = tv.
proc ::ladex::loop::loopRows {file} {

    # Refuse the voltage reading alone
    lassign [::ladex::wrdata::readHeader $file loop] lineNumber fields
    lassign $fields first second third
    if {[llength $fields] == 3 && $first eq "frequency" && $second eq $third} {
        error "$file line $lineNumber: '[join $fields]' is one vector, a voltage reading alone, which misreads the margin where EAIN loads FB, so the loop bench must write tv and share (wrdata loop.dat tv share)"
    }

    set rows {}
    foreach row [::ladex::wrdata::readVectors $file loop {tv share}] {
        lassign $row lineNumber frequency tvReal tvImaginary shareReal shareImaginary
        set tv [list $tvReal $tvImaginary]
        set share [list $shareReal $shareImaginary]

        # Refuse a point where the two injections give no loop gain
        if {[catch {combine $tv $share} gain]} {
            error "$file line $lineNumber: the loop gain cannot be formed from tv and share ($gain)"
        }
        lappend rows [list $lineNumber $frequency {*}$gain]
    }
    return $rows
}

# Give T = (tv (1 - y) - y) / (1 + y (tv + 1)) as a real and imaginary pair
proc ::ladex::loop::combine {tv share} {
    set numerator [subtract [multiply $tv [subtract {1.0 0.0} $share]] $share]
    set denominator [add {1.0 0.0} [multiply $share [add $tv {1.0 0.0}]]]
    if {[lindex $denominator 0] == 0 && [lindex $denominator 1] == 0} {
        error "1 + share (tv + 1) is zero"
    }
    return [divide $numerator $denominator]
}

# Complex arithmetic on real and imaginary pairs
proc ::ladex::loop::add {a b} {
    lassign $a aRe aIm
    lassign $b bRe bIm
    return [list [expr {$aRe + $bRe}] [expr {$aIm + $bIm}]]
}

proc ::ladex::loop::subtract {a b} {
    lassign $a aRe aIm
    lassign $b bRe bIm
    return [list [expr {$aRe - $bRe}] [expr {$aIm - $bIm}]]
}

proc ::ladex::loop::multiply {a b} {
    lassign $a aRe aIm
    lassign $b bRe bIm
    return [list [expr {$aRe * $bRe - $aIm * $bIm}] [expr {$aRe * $bIm + $aIm * $bRe}]]
}

proc ::ladex::loop::divide {a b} {
    lassign $a aRe aIm
    lassign $b bRe bIm
    set scale [expr {$bRe * $bRe + $bIm * $bIm}]
    return [list [expr {($aRe * $bRe + $aIm * $bIm) / $scale}] [expr {($aIm * $bRe - $aRe * $bIm) / $scale}]]
}

# Measure rows of frequency, real and imaginary parts, named by their source
proc ::ladex::loop::measureRows {rows file} {
    variable fewest
    variable phaseWindow

    # Refuse a sweep too short to place a crossing
    if {[llength $rows] < $fewest} {
        error "$file holds [llength $rows] points, fewer than $fewest: too few to place a crossing"
    }

    # Convert to log frequency, dB and unwrapped phase
    set degree [expr {180.0 / acos(-1)}]
    set logs {}
    set gains {}
    set phases {}
    set previousFrequency ""
    foreach row $rows {
        lassign $row lineNumber frequency real imaginary
        if {$frequency <= 0} {
            error "$file line $lineNumber: frequency $frequency is not positive"
        }
        if {$previousFrequency ne "" && $frequency <= $previousFrequency} {
            error "$file line $lineNumber: frequency $frequency does not rise above $previousFrequency"
        }
        set previousFrequency $frequency
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$file line $lineNumber: the loop gain is zero, so its phase is undefined"
        }
        set phase [expr {atan2($imaginary, $real) * $degree}]

        # Unwrap against the previous point. A step of more than 180 degrees
        # between two points unwraps the wrong way, so the sweep must be
        # fine enough to follow a sharp resonance.
        if {[llength $phases]} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend logs [expr {log10($frequency)}]
        lappend gains [expr {20.0 * log10($magnitude)}]
        lappend phases $phase
    }

    # Check the sense of the loop at the lowest frequency
    set lowest [lindex $rows 0 1]
    set startGain [lindex $gains 0]
    set startPhase [lindex $phases 0]
    if {abs($startPhase) > 180.0 - $phaseWindow} {
        error "$file: the loop phase at $lowest Hz is [format %.1f $startPhase] degrees, not within $phaseWindow of 0, so the feedback is positive (swapped amplifier inputs read -T, and a probe turned round reads -T/(1 + 2T))"
    }
    if {abs($startPhase) > $phaseWindow} {
        error "$file: the loop phase at $lowest Hz is [format %.1f $startPhase] degrees, not within $phaseWindow of 0, so the sense of the loop is unclear (start the sweep below the first pole)"
    }
    if {$startGain <= 0} {
        error "$file: |T| is [format %.2f $startGain] dB at $lowest Hz, the lowest frequency, not above 0 dB (a loop file whose tv is written the wrong way round, -v(eain)/v(fb), reads 1/T)"
    }

    # Find every 0 dB crossing and keep the one of least margin
    set crossings 0
    set last [expr {[llength $gains] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set gain0 [lindex $gains $i]
        set gain1 [lindex $gains $i+1]
        if {($gain0 > 0) == ($gain1 > 0)} continue
        incr crossings
        set fraction [expr {$gain0 / ($gain0 - $gain1)}]
        set logCrossing [interpolate $logs $i $fraction]
        set margin [expr {180.0 + [interpolate $phases $i $fraction]}]
        if {$crossings == 1 || $margin < $leastMargin} {
            set leastMargin $margin
            set crossover [expr {10.0 ** $logCrossing}]
        }
    }
    if {$crossings == 0} {
        set floor [tcl::mathfunc::min {*}$gains]
        error "$file: |T| never falls below 0 dB in the sweep (least [format %.2f $floor] dB, up to [lindex $rows end 1] Hz), so there is no crossover to measure"
    }
    set result [dict create loop_dc_db $startGain ugf_hz $crossover pm_deg $leastMargin]

    # Read the gain margin where the phase first reaches -180 degrees
    for {set i 0} {$i < $last} {incr i} {
        set phase0 [lindex $phases $i]
        set phase1 [lindex $phases $i+1]
        if {$phase0 > -180.0 && $phase1 <= -180.0} {
            set fraction [expr {($phase0 + 180.0) / ($phase0 - $phase1)}]
            dict set result gm_db [expr {-[interpolate $gains $i $fraction]}]
            break
        }
    }
    return $result
}

# Interpolate a list between entries i and i+1
proc ::ladex::loop::interpolate {values i fraction} {
    set low [lindex $values $i]
    set high [lindex $values $i+1]
    return [expr {$low + $fraction * ($high - $low)}]
}
