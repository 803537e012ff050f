# Supply rejection figures

package provide ladex::psr 1.0
package require ladex::wrdata

namespace eval ::ladex::psr {
    variable figures {psr_dc_db psr_min_db psr_1m_db psr_2m_db psr_10m_db}

    # Read each figure at a frequency, and the least over a band, in Hz
    variable points {psr_dc_db 1 psr_1m_db 1e6 psr_2m_db 2e6 psr_10m_db 1e7}
    variable band {1 1e6}
}

# Read, measure and print for the command line
proc ::ladex::psr::main {options} {
    variable figures
    if {[llength $options] > 1} {
        error "too many arguments (usage: ladex psr ?FILE?)"
    }
    if {[llength $options] == 1} {
        set file [lindex $options 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set file [file join $::env(SIGNOFF_DIR) psr.dat]
    } else {
        error "no supply rejection file given and SIGNOFF_DIR is not set (usage: ladex psr ?FILE?)"
    }
    set result [measure $file]
    foreach name $figures {
        puts "$name = [format %.6g [dict get $result $name]]"
    }
}

# Measure a file of VOUT over VDD
proc ::ladex::psr::measure {file} {
    return [measureRows [::ladex::wrdata::readComplex $file psr] $file]
}

# Measure rows of frequency and the complex gain from VDD to VOUT
# The rejection is the gain's loss in dB. Figures between two points are
# interpolated linearly in dB against the logarithm of the frequency.
proc ::ladex::psr::measureRows {rows source} {
    variable points
    variable band
    set logs {}
    set values {}
    set previous ""
    foreach row $rows {
        lassign $row lineNumber frequency real imaginary
        if {$frequency <= 0} {
            error "$source line $lineNumber: frequency $frequency is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "$source line $lineNumber: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$source line $lineNumber: the gain from VDD is zero, so its rejection is unbounded"
        }
        lappend logs [expr {log10($frequency)}]
        lappend values [expr {-20.0 * log10($magnitude)}]
    }
    if {[llength $logs] < 2} {
        error "$source holds [llength $logs] points, fewer than 2"
    }

    # Read the rejection at each figure's frequency
    set result {}
    foreach {name frequency} $points {
        dict set result $name [at $logs $values [expr {log10($frequency)}] $name $source]
    }

    # Take the least over the band, its edges included
    lassign $band low high
    set least [at $logs $values [expr {log10($low)}] psr_min_db $source]
    set least [expr {min($least, [at $logs $values [expr {log10($high)}] psr_min_db $source])}]
    foreach log $logs value $values {
        if {$log > log10($low) && $log < log10($high)} {
            set least [expr {min($least, $value)}]
        }
    }
    dict set result psr_min_db $least
    return $result
}

# Interpolate a curve at one log frequency, which the sweep must reach
proc ::ladex::psr::at {logs values log name source} {
    set tolerance 1e-9
    if {$log < [lindex $logs 0] - $tolerance || $log > [lindex $logs end] + $tolerance} {
        error [format "%s: the sweep from %.4g to %.4g Hz does not reach %.4g Hz, so %s cannot be read" \
            $source [expr {10 ** [lindex $logs 0]}] [expr {10 ** [lindex $logs end]}] [expr {10 ** $log}] $name]
    }
    set last [expr {[llength $logs] - 1}]
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$log <= [lindex $logs $i+1]} break
    }
    set log0 [lindex $logs $i]
    set log1 [lindex $logs $i+1]
    set fraction [expr {$log1 == $log0 ? 0.0 : ($log - $log0) / ($log1 - $log0)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {[lindex $values $i] + $fraction * ([lindex $values $i+1] - [lindex $values $i])}]
}
