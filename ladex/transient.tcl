# Transient bench figures

package provide ladex::transient 1.0
package require ladex::wrdata

namespace eval ::ladex::transient {
    # Files, their vectors and their figures, per bench
    variable benches {
        load_step {files {step.dat} vectors {v(vout) v(load)} figures {undershoot_mv overshoot_mv settle_us}}
        line_step {files {line.dat} vectors {v(vout) v(vdd)} figures {deviation_mv}}
        startup   {files {startup_present.dat startup_late.dat} vectors {v(vout) v(vdd)} figures {vout_peak_v t_settle_us}}
    }

    # Settle to 1% of the deviation, and stay settled over the last tenth of the segment
    variable band 0.01
    variable quiet 0.1

    # Take an edge as starting where the stimulus leaves 1% of its swing
    variable threshold 0.01
}

# Read, measure and print for the command line
proc ::ladex::transient::main {options} {
    variable benches
    lassign $options bench folder
    if {[llength $options] < 1 || [llength $options] > 2 || ![dict exists $benches $bench]} {
        error "usage: ladex transient [join [dict keys $benches] |] ?FOLDER?"
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no folder given and SIGNOFF_DIR is not set (usage: ladex transient $bench ?FOLDER?)"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    foreach file [dict get $benches $bench files] {
        set result [measure $bench [file join $folder $file]]
        foreach name [dict get $benches $bench figures] {
            puts "$name = [format %.6g [dict get $result $name]]"
        }
    }
}

# Measure one file of a bench
proc ::ladex::transient::measure {bench file} {
    variable benches
    set rows [::ladex::wrdata::readReal $file $bench [dict get $benches $bench vectors]]
    set times {}
    set outputs {}
    set stimuli {}
    set previous ""
    foreach row $rows {
        lassign $row lineNumber time output stimulus
        if {$previous ne "" && $time <= $previous} {
            error "$file line $lineNumber: time $time does not rise above $previous"
        }
        set previous $time
        lappend times $time
        lappend outputs $output
        lappend stimuli $stimulus
    }
    if {[llength $times] < 3} {
        error "$file holds [llength $times] points, fewer than 3"
    }
    switch -- $bench {
        load_step {return [loadStep $times $outputs $stimuli $file]}
        line_step {return [lineStep $times $outputs $stimuli $file]}
        startup {return [startup $times $outputs $stimuli $file]}
    }
}

# Find where the stimulus leaves its first level and where it leaves its second
# Give the index of the last point before each edge. The second edge is
# absent for a stimulus that rises only once.
proc ::ladex::transient::edges {stimuli file} {
    variable threshold
    set low [lindex $stimuli 0]
    set high [tcl::mathfunc::max {*}$stimuli]
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "$file: the stimulus never rises, so there is no step to measure"
    }
    set rise ""
    set fall ""
    set index 0
    foreach value $stimuli {
        if {$rise eq "" && $value > $low + $threshold * $swing} {
            set rise [expr {max(0, $index - 1)}]
        }
        if {$rise ne "" && $fall eq "" && $value >= $high - $threshold * $swing} {
            set top $index
        }
        if {[info exists top] && $fall eq "" && $value < $high - $threshold * $swing} {
            set fall [expr {$index - 1}]
        }
        incr index
    }
    return [list $rise $fall]
}

# Find the time from a start at which a segment enters a band round its target and stays
proc ::ladex::transient::settle {times values first last target width figure file} {
    variable quiet
    set settled $first
    for {set i $first} {$i <= $last} {incr i} {
        if {abs([lindex $values $i] - $target) > $width} {
            set settled [expr {$i + 1}]
        }
    }
    set start [lindex $times $first]
    set end [lindex $times $last]
    if {$settled > $last || [lindex $times $settled] > $end - $quiet * ($end - $start)} {
        error [format "%s: %s cannot be read, since VOUT does not settle to within %.3g mV of %.4f V before %.4g us" \
            $file $figure [expr {$width * 1e3}] $target [expr {$end * 1e6}]]
    }
    return [expr {[lindex $times $settled] - $start}]
}

# Give the index of the extreme of a segment, lowest or highest
proc ::ladex::transient::extreme {values first last sense} {
    set best $first
    for {set i $first} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {($sense eq "low" && $value < [lindex $values $best]) || ($sense eq "high" && $value > [lindex $values $best])} {
            set best $i
        }
    }
    return $best
}

# Measure a load step up and back down
proc ::ladex::transient::loadStep {times outputs stimuli file} {
    variable band
    lassign [edges $stimuli $file] rise fall
    if {$fall eq ""} {
        error "$file: the load is never released, so overshoot_mv cannot be read"
    }
    set last [expr {[llength $times] - 1}]
    set before [lindex $outputs $rise]

    # Read the dip while the load is on
    set lowest [extreme $outputs $rise $fall low]
    if {$lowest == $fall} {
        error "$file: undershoot_mv cannot be read, since VOUT still falls when the load is released"
    }
    set undershoot [expr {$before - [lindex $outputs $lowest]}]
    if {$undershoot <= 0} {
        error "$file: undershoot_mv cannot be read, since VOUT never falls under its level before the step"
    }
    set loaded [lindex $outputs $fall]
    set settleTime [settle $times $outputs $rise $fall $loaded [expr {$band * $undershoot}] settle_us $file]

    # Read the peak after the release against the level before the step
    # A VOUT that creeps back to its level from below has no peak, and its
    # overshoot is what is left at the end of the window, at or under zero.
    set highest [extreme $outputs $fall $last high]
    if {$highest == $last && [lindex $outputs $last] > $before} {
        error "$file: overshoot_mv cannot be read, since VOUT still rises above its level before the step at the end of the window"
    }
    return [dict create undershoot_mv [expr {$undershoot * 1e3}] \
        overshoot_mv [expr {([lindex $outputs $highest] - $before) * 1e3}] settle_us [expr {$settleTime * 1e6}]]
}

# Measure the largest deviation for a supply step
proc ::ladex::transient::lineStep {times outputs stimuli file} {
    lassign [edges $stimuli $file] rise fall
    set last [expr {[llength $times] - 1}]
    set before [lindex $outputs $rise]
    set largest $rise
    for {set i $rise} {$i <= $last} {incr i} {
        if {abs([lindex $outputs $i] - $before) > abs([lindex $outputs $largest] - $before)} {
            set largest $i
        }
    }
    if {$largest == $last} {
        error "$file: deviation_mv cannot be read, since VOUT still moves away at the end of the window"
    }
    return [dict create deviation_mv [expr {abs([lindex $outputs $largest] - $before) * 1e3}]]
}

# Measure the peak and settling of a start-up from the supply's first rise
proc ::ladex::transient::startup {times outputs stimuli file} {
    variable band
    lassign [edges $stimuli $file] rise
    set last [expr {[llength $times] - 1}]
    set final [lindex $outputs $last]
    if {$final <= 0} {
        error "$file: t_settle_us cannot be read, since VOUT ends at [format %.4f $final] V"
    }
    set settleTime [settle $times $outputs $rise $last $final [expr {$band * $final}] t_settle_us $file]
    set highest [extreme $outputs 0 $last high]
    return [dict create vout_peak_v [lindex $outputs $highest] t_settle_us [expr {$settleTime * 1e6}]]
}
