# Prediction error against ngspice

package provide ladex::check 1.0
package require ladex::kit
package require ladex::predict
package require ladex::output

namespace eval ::ladex::check {
    # Figure, bench, how the error is taken, and the goal of the schematic form
    variable figures {
        loop_dc_db loop dB  2
        ugf_hz     loop pct {}
        pm_deg     loop deg 5
        psr_dc_db  psr  dB  3
        psr_1m_db  psr  dB  3
        psr_2m_db  psr  dB  {}
        psr_10m_db psr  dB  {}
    }
    variable columns {form set load esr figure predicted simulated error}
}

# Write a value as ngspice reads it
proc ::ladex::check::spiceNumber {value} {
    if {$value == 0} {return 0}
    foreach {scale suffix} {1e-6 u 1e-3 m 1 ""} {
        set scaled [expr {$value / $scale}]
        if {abs($scaled) < 1000 && abs($scaled - round($scaled)) < 1e-9} {
            return [format %d [expr {round($scaled)}]]$suffix
        }
    }
    return [format %g $value]
}

# Read a number that signoff prints, with an ngspice scale suffix
proc ::ladex::check::readNumber {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpfk])?$} $text -> number suffix]} {
        error "cannot read '$text' as a number"
    }
    # Divide by the inverse of a small scale, which rounds 100u to 0.0001 exactly
    set multipliers {"" 1.0 meg 1e6 k 1e3}
    set divisors {m 1e3 u 1e6 n 1e9 p 1e12 f 1e15}
    set suffix [string tolower $suffix]
    if {[dict exists $divisors $suffix]} {
        return [expr {$number / [dict get $divisors $suffix]}]
    }
    return [expr {$number * [dict get $multipliers $suffix]}]
}

# Find the corner set of a process corner and a temperature
proc ::ladex::check::setOf {corner temp} {
    foreach {name entry} $::ladex::kit::sets {
        lassign $entry process setTemp
        if {$process eq $corner && $setTemp == $temp} {return $name}
    }
    error "no corner set is $corner at $temp C"
}

# Read the figures that signoff sim prints, one line per run
# Give a dictionary from {set load esr} to the figures of each bench.
proc ::ladex::check::parse {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(loop|psr) (\S+) ([^:]*): (.*)$} $line -> bench corner where rest]} continue
        set parameters {}
        foreach pair [split $where] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                error "cannot read '$pair' in '$line'"
            }
            dict set parameters $key [readNumber $value]
        }
        foreach key {temp iload esr} {
            if {![dict exists $parameters $key]} {
                error "no $key in '$line'"
            }
        }
        set item [list [setOf $corner [dict get $parameters temp]] \
            [format %g [dict get $parameters iload]] [format %g [dict get $parameters esr]]]
        foreach pair [split $rest ,] {
            # Take plain decimals only, since Tcl reads nan and inf as numbers too
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                    || ![regexp {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "cannot read '[string trim $pair]' in '$line'"
            }
            dict set result $item $bench $name $value
        }
    }
    return $result
}

# List the signoff sim runs of both benches at every corner set, load and ESR
# Give each as its bench, its process corner, its temperatures and its command.
proc ::ladex::check::commands {config design defines jobs} {
    set loads [lmap value [::ladex::predict::loads $design] {spiceNumber $value}]
    set esrs [lmap value [::ladex::predict::esrs $design] {spiceNumber $value}]
    set corners {}
    foreach {name entry} $::ladex::kit::sets {
        lassign $entry process temp
        dict lappend corners $process $temp
    }
    set runs {}
    foreach bench {loop psr} {
        dict for {corner temps} $corners {
            set command [list signoff sim $config $bench -j $jobs --schematic --corner $corner --samples 0 \
                --at temp=[join $temps ,] --at iload=[join $loads ,] --at esr=[join $esrs ,]]
            foreach define $defines {lappend command -D $define}
            lappend runs [list $bench $corner $temps $command]
        }
    }
    return $runs
}

# Run both benches through signoff and give what it printed
proc ::ladex::check::simulate {config design defines jobs} {
    set text ""
    foreach run [commands $config $design $defines $jobs] {
        lassign $run bench corner temps command
        puts "check: $bench at $corner, [join $temps { and }] C on $jobs jobs"
        if {[catch {exec {*}$command 2>@1} output]} {
            error "signoff sim failed on $bench at $corner: [string range $output end-400 end]"
        }
        append text $output \n
    }
    return $text
}

# Take the error of one figure, in its own unit
proc ::ladex::check::difference {kind predicted simulated} {
    if {$kind eq "pct"} {
        return [expr {100.0 * ($predicted - $simulated) / $simulated}]
    }
    return [expr {$predicted - $simulated}]
}

# Pick the largest error by magnitude, the first one on a tie
proc ::ladex::check::worst {errors} {
    set best ""
    foreach entry $errors {
        lassign $entry item value
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best $entry
        }
    }
    return $best
}

# Compare every predicted item with its simulation
proc ::ladex::check::compare {predicted simulated} {
    variable figures
    set rows {}
    dict for {item curves} $predicted {
        lassign $item form set load esr
        set key [list $set [format %g $load] [format %g $esr]]
        set name [::ladex::predict::itemName $item]
        if {![dict exists $simulated $key]} {
            error "no simulation of $set at [::ladex::predict::engineering $load A] load and [::ladex::predict::engineering $esr Ohm] ESR"
        }
        set values [::ladex::predict::measure $curves $name]
        foreach {figure bench kind goal} $figures {
            if {![dict exists $simulated $key $bench $figure]} {
                error "the $bench bench gives no $figure for $set at [::ladex::predict::engineering $load A] load and [::ladex::predict::engineering $esr Ohm] ESR"
            }
            if {![dict exists $values $figure]} {
                error "the prediction gives no $figure for $name"
            }
            set simulatedValue [dict get $simulated $key $bench $figure]
            set predictedValue [dict get $values $figure]
            lappend rows [list $form $set $load $esr $figure $predictedValue $simulatedValue \
                [difference $kind $predictedValue $simulatedValue]]
        }
    }
    return $rows
}

# Print the errors and the worst of each figure per form
proc ::ladex::check::report {rows} {
    variable figures
    set lines {}
    set misses {}
    foreach form $::ladex::predict::forms {
        lappend lines "" "Worst error of the $form form"
        foreach {figure bench kind goal} $figures {
            set errors {}
            foreach row $rows {
                lassign $row rowForm set load esr rowFigure predicted simulated error
                if {$rowForm ne $form || $rowFigure ne $figure} continue
                lappend errors [list [list $form $set $load $esr] $error]
            }
            lassign [worst $errors] item error
            set unit [dict get {dB dB pct % deg degrees} $kind]
            set verdict ""
            if {$form eq "schematic" && $goal ne ""} {
                set verdict [expr {abs($error) <= $goal ? "  within $goal $unit" : "  MISSES $goal $unit"}]
            }
            lappend lines [format "  %-11s %+9.2f %-7s at %s%s" $figure $error $unit [::ladex::predict::itemName $item] $verdict]
        }
    }
    foreach {figure bench kind goal} $figures {
        if {$goal eq ""} continue
        foreach row $rows {
            lassign $row form set load esr rowFigure predicted simulated error
            if {$form eq "schematic" && $rowFigure eq $figure && abs($error) > $goal} {
                lappend misses [format "%s %+.2f %s at %s" $figure $error $kind [::ladex::predict::itemName [list $form $set $load $esr]]]
            }
        }
    }
    return [list $lines $misses]
}

# Run the check from the command line
proc ::ladex::check::main {options} {
    variable columns
    set config signoff/ldo.toml
    set sizingFile [file join $::ladex::root build ldo sizing.tcl]
    set predictFile [file join $::ladex::root build ldo predict.tsv]
    set out [file join $::ladex::root build ldo check.tsv]
    set results ""
    set defines {}
    set jobs {}
    foreach {key value} $options {
        switch -- $key {
            -define {lappend defines $value}
            -config {set config $value}
            -sizing {set sizingFile $value}
            -predict {set predictFile $value}
            -results {set results $value}
            -jobs {set jobs [list $value]}
            -out {set out $value}
            default {error "unknown option $key (use -config, -define, -sizing, -predict, -results, -jobs, -out)"}
        }
    }
    if {$results eq ""} {
        ::ladex::kit::where
        set jobs [::ladex::kit::jobs {*}$jobs]
    }
    lassign [::ladex::netlist::readSizing $sizingFile] design sizing
    set predicted [::ladex::predict::readTsv $predictFile]

    # Check that the prediction holds every set, load, ESR and form
    foreach form $::ladex::predict::forms {
        foreach set [dict keys $::ladex::kit::sets] {
            foreach load [::ladex::predict::loads $design] {
                foreach esr [::ladex::predict::esrs $design] {
                    if {![dict exists $predicted [list $form $set [format %g $load] [format %g $esr]]]} {
                        error "$predictFile holds no $form form of $set at [::ladex::predict::engineering $load A] load and [::ladex::predict::engineering $esr Ohm] ESR"
                    }
                }
            }
        }
    }

    # Simulate, or read a saved simulation
    if {$results eq ""} {
        set text [simulate $config $design $defines $jobs]
    } else {
        if {![file exists $results]} {error "no simulation results $results"}
        set channel [open $results]
        set text [read $channel]
        close $channel
    }
    set rows [compare $predicted [parse $text]]

    # Write the table and print the worst errors
    set lines [list [join $columns \t]]
    foreach row $rows {
        lassign $row form set load esr figure predicted simulated error
        lappend lines [join [list $form $set $load $esr $figure [format %.6g $predicted] [format %.6g $simulated] [format %.4g $error]] \t]
    }
    lassign [report $rows] text misses
    lappend text ""
    if {[llength $misses]} {
        lappend text "check: the schematic form misses its goal at [llength $misses] items:"
        foreach miss $misses {lappend text "  $miss"}
    } else {
        lappend text "check: the schematic form meets its goals at every item"
    }
    set summary [file rootname $out]_worst.txt
    ::ladex::output::writeFiles [list $summary "[join $text \n]\n" $out "[join $lines \n]\n"]
    puts [join $text \n]
    puts "check: wrote $out and $summary"
}
