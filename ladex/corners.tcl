# Regulation at the extreme corners

package provide ladex::corners 1.0

namespace eval ::ladex::corners {
    variable corners {ss ff}
    variable temps {-40 27 125}
    variable rows {vout_low vout_high}
}

# Read one limit of a row from the limits file
proc ::ladex::corners::limit {path row bound} {
    if {![file exists $path]} {
        error "no limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set inside 0
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            set inside [expr {$name eq $row}]
            continue
        }
        if {$inside && [regexp "^$bound\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: $row has $bound = '$value', not a number"
            }
            return $value
        }
    }
    error "$path gives no $bound for the row $row"
}

# Pick the figures out of one line that signoff sim prints
proc ::ladex::corners::figures {line} {
    if {![regexp {^regulation (\S+) temp=(\S+): (.*)$} $line -> corner temp rest]} {
        error "cannot read '$line' as a regulation result"
    }
    set result [dict create corner $corner temp $temp]
    foreach pair [split $rest ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "cannot read '$pair' in '$line'"
        }
        dict set result $name $value
    }
    foreach name {vout_min_v vout_max_v} {
        if {![dict exists $result $name]} {
            error "no $name in '$line'"
        }
    }
    return $result
}

# Hold one corner's figures against the limits
proc ::ladex::corners::judge {result low high} {
    set failures {}
    set where "[dict get $result corner], [dict get $result temp] C"
    if {[dict get $result vout_min_v] < $low} {
        lappend failures [format "vout_low at %s: %.4f V, below %.3f V" $where [dict get $result vout_min_v] $low]
    }
    if {[dict get $result vout_max_v] > $high} {
        lappend failures [format "vout_high at %s: %.4f V, above %.3f V" $where [dict get $result vout_max_v] $high]
    }
    return $failures
}

# Run the regulation bench at each extreme corner and temperature
proc ::ladex::corners::main {options} {
    variable corners
    variable temps
    set config signoff/ldo.toml
    set limits signoff/ldo.limits.toml
    set view --schematic
    foreach {key value} $options {
        switch -- $key {
            -config {set config $value}
            -limits {set limits $value}
            default {error "unknown option $key (use -config, -limits)"}
        }
    }
    set low [limit $limits vout_low min]
    set high [limit $limits vout_high max]
    set failures {}
    set count 0
    foreach corner $corners {
        foreach temp $temps {
            set status [catch {exec signoff sim $config regulation $view --corner $corner --samples 0 --at temp=$temp 2>@1} output]
            if {$status} {
                error "signoff sim failed at $corner, $temp C: [string range $output end-300 end]"
            }
            set lines [lsearch -all -inline -regexp [split $output \n] {^regulation }]
            if {[llength $lines] != 1} {
                error "signoff sim printed [llength $lines] regulation lines at $corner, $temp C, not one"
            }
            set result [figures [lindex $lines 0]]
            puts [format "corners: %s %4s C  vout_min_v %.4f  vout_max_v %.4f" $corner $temp \
                [dict get $result vout_min_v] [dict get $result vout_max_v]]
            lappend failures {*}[judge $result $low $high]
            incr count
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [expr {2 * $count}] items fail: [join $failures {; }]"
    }
    puts "corners: vout_low and vout_high hold at $count corner and temperature points"
}
