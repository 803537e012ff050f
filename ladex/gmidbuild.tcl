# gm/ID table builder

package provide ladex::gmidbuild 1.0
package require ladex::kit
package require ladex::gmid
package require ladex::output

namespace eval ::ladex::gmidbuild {
    variable devices {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # Finger widths and their channel lengths, in um
    # Give the 0.15 um finger only the long lengths of the clamp's pull-down.
    variable lengths {
        10   {0.13 0.2 0.3 0.5 1 2}
        2    {0.13 0.2 0.3 0.5 1 2}
        0.75 {0.13 0.2 0.3 0.5 1 2}
        0.15 {5 10}
    }
    variable bulks {0 0.1 0.2 0.3 0.4 0.5 0.6}
    variable vgsStep 0.02
    variable vdsStep 0.05
    variable vmax 1.2

    # Add drain points between the coarse steps below 0.15 V, where a device
    # in weak inversion leaves saturation too sharply for the coarse step
    variable lowDrain {0.025 0.125 0.05}
    variable operating {ids gm gds gmb vth cgg cgs cgd cdd cgsol cgdol cjd vdss}
}

# Parse the options
proc ::ladex::gmidbuild::main {options} {
    set sets $::ladex::kit::sets
    lassign [::ladex::kit::where] kit pdkRoot
    set out [file join $::ladex::root build gmid]
    set jobs {}
    set chosen [dict keys $sets]
    foreach {key value} $options {
        switch -- $key {
            -out {set out [file normalize $value]}
            -jobs {set jobs [list $value]}
            -sets {set chosen $value}
            default {error "unknown option $key (use -out, -jobs, -sets)"}
        }
    }
    set jobs [::ladex::kit::jobs {*}$jobs]
    foreach name $chosen {
        if {![dict exists $sets $name]} {
            error "unknown corner set $name (known: [dict keys $sets])"
        }
    }
    set models [file join $pdkRoot $kit libs.tech ngspice models]
    if {![file exists [file join $models cornerMOSlv.lib]]} {
        error "kit $kit has no cornerMOSlv.lib under $pdkRoot/$kit/libs.tech/ngspice/models"
    }
    run $chosen $out $jobs
}

# Give the axes of the tables of one finger width, written as the rows write them
proc ::ladex::gmidbuild::axes {width} {
    variable lengths
    variable bulks
    variable vgsStep
    variable vdsStep
    variable vmax
    variable lowDrain
    set vgs [sweep 0 $vmax $vgsStep]
    lassign $lowDrain start stop step
    set vds [lsort -real -unique [concat [sweep 0 $vmax $vdsStep] [sweep $start $stop $step]]]
    return [dict create l_um [dict get $lengths $width] vsb $bulks vgs $vgs vds $vds]
}

# List the points of a linear sweep as the rows write them
proc ::ladex::gmidbuild::sweep {start stop step} {
    set points {}
    for {set i 0} {$start + $i * $step <= $stop + 1e-9} {incr i} {
        lappend points [format %.4g [expr {$start + $i * $step}]]
    }
    return $points
}

# Write the deck of one set
proc ::ladex::gmidbuild::deck {name process temp} {
    variable devices
    variable lengths
    variable bulks
    variable vgsStep
    variable vdsStep
    variable vmax
    variable lowDrain
    variable operating
    set lines [list "gm/ID table $name" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ""]

    # Drive the gates and drains of both polarities from two sweeps
    lappend lines "vgs gn 0 0" "vds dn 0 0" "egp gp 0 gn 0 -1" "edp dp 0 dn 0 -1"
    set saves {}
    set index 0
    foreach bulk $bulks {
        lappend lines "vbn$index bn$index 0 [expr {-$bulk}]" "vbp$index bp$index 0 $bulk"
        incr index
    }

    # Place one device per length and source-bulk voltage
    set files {}
    foreach {kind model} $devices {
        set pin [string index $kind 0]
        foreach {width widthLengths} $lengths {
            foreach length $widthLengths {
                set index 0
                foreach bulk $bulks {
                    set instance x${kind}_w[string map {. p} $width]_[string map {. p} $length]_$index
                    lappend lines "$instance d$pin g$pin 0 b$pin$index $model w=${width}u l=${length}u ng=1"
                    set vectors {}
                    foreach quantity $operating {
                        lappend vectors "@n.$instance.n$model\[$quantity\]"
                    }
                    lappend saves {*}$vectors
                    lappend files [list $kind $width $length $bulk [list $instance.dat ${instance}_low.dat] $vectors]
                    incr index
                }
            }
        }
    }
    lappend lines "" ".save v(gn) v(dn) [join $saves]" ".control" "set num_threads=1" \
        "dc vgs 0 $vmax $vgsStep vds 0 $vmax $vdsStep" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7"
    foreach entry $files {
        lassign $entry kind width length bulk names vectors
        lappend lines "wrdata [lindex $names 0] v(gn) v(dn) [join $vectors]"
    }
    lappend lines "dc vgs 0 $vmax $vgsStep vds $lowDrain"
    foreach entry $files {
        lassign $entry kind width length bulk names vectors
        lappend lines "wrdata [lindex $names 1] v(gn) v(dn) [join $vectors]"
    }
    lappend lines "echo gmid deck finished" ".endc" ".end"
    return [list [join $lines \n] $files]
}

# Run every set, a few at a time
proc ::ladex::gmidbuild::run {chosen out jobs} {
    set sets $::ladex::kit::sets
    variable pending
    variable running
    variable done
    set start [clock milliseconds]
    set pending {}
    set running {}
    set done {}
    foreach name $chosen {
        lassign [dict get $sets $name] process temp
        set folder [file join $out $name run]
        file delete -force $folder
        file mkdir $folder
        lassign [deck $name $process $temp] text files
        write [file join $folder gmid.sp] $text
        set command [::ladex::kit::prepare $folder]
        lappend pending [list $name $folder $files $command]
    }
    puts "gmid: [llength $chosen] sets on $jobs jobs, tables in $out"
    set failures {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending entry]
            launch $entry
        }
        vwait ::ladex::gmidbuild::finished
        set entry $::ladex::gmidbuild::finished
        lassign $entry name status seconds
        if {$status ne "ok"} {
            lappend failures "$name: $status"
            puts "gmid: $name FAILED after $seconds s: $status"
        } else {
            puts "gmid: $name done in $seconds s"
        }
    }
    set total [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "gmid: all sets in %.1f s" $total]
    if {[llength $failures]} {
        error "[llength $failures] of [llength $chosen] sets failed: [join $failures {; }]"
    }
}

# Start one ngspice run in its folder
proc ::ladex::gmidbuild::launch {entry} {
    variable running
    lassign $entry name folder files command
    set here [pwd]
    cd $folder
    set channel [open [list | {*}$command gmid.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set log [open [file join $folder ngspice.out] w]
    dict set running $name [list $channel $log [clock milliseconds] $folder $files]
    fileevent $channel readable [list ::ladex::gmidbuild::collect $name]
    puts "gmid: $name started"
}

# Gather output and finish a run at its end
proc ::ladex::gmidbuild::collect {name} {
    variable running
    lassign [dict get $running $name] channel log started folder files
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error, see [file join $folder ngspice.out]"
    }
    close $log
    if {$status eq "ok" && [catch {convert $name $folder $files} status]} {
        set status "the tables of the run do not read: $status"
    }
    dict unset running $name
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set ::ladex::gmidbuild::finished [list $name $status $seconds]
}

# Turn the run's columns into one table per polarity
proc ::ladex::gmidbuild::convert {name folder files} {
    variable devices
    variable lengths
    set widths [dict keys $lengths]
    variable operating
    set columns $::ladex::gmid::columns
    set expected [expr {[llength $operating] + 3}]
    lassign [dict get $::ladex::kit::sets $name] process temp
    set logFile [file join $folder ngspice.out]
    if {![file exists $logFile]} {
        return "ngspice left no output in $logFile"
    }
    set channel [open $logFile]
    set log [read $channel]
    close $channel
    if {![string match "*gmid deck finished*" $log]} {
        return "ngspice did not finish the deck, see [file join $folder ngspice.out]"
    }
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        return "ngspice reported '[string trim $line]'"
    }
    foreach {kind model} $devices {
        foreach width $widths {
            set rows($kind,$width) {}
        }
    }
    foreach entry $files {
        lassign $entry kind width length bulk names vectors
        foreach file $names {
            set path [file join $folder $file]
            if {![file exists $path]} {
                return "ngspice wrote no $file"
            }
            set channel [open $path]
            gets $channel
            set count 0
            while {[gets $channel line] >= 0} {
                set values [regexp -all -inline {\S+} $line]
                if {[llength $values] != $expected} {
                    close $channel
                    return "$file line [expr {$count + 2}] has [llength $values] columns, not $expected"
                }
                lassign $values - vgs vds ids gm gds gmb vth cgg cgs cgd cdd cgsol cgdol cjd vdss
                set vgs [format %.4g $vgs]
                set vds [format %.4g $vds]
                set scaled {}
                foreach value [list $ids $gm $gds $gmb] {
                    lappend scaled [format %.6e [expr {$value / $width}]]
                }
                lappend scaled [format %.6f $vth]
                foreach value [list [expr {$cgg + $cgsol + $cgdol}] [expr {$cgs + $cgsol}] \
                                   [expr {$cgd + $cgdol}] [expr {$cdd + $cgdol + $cjd}]] {
                    lappend scaled [format %.6e [expr {$value / $width}]]
                }
                lappend scaled [format %.6f $vdss]
                lappend rows($kind,$width) [join [list $length $bulk $vgs $vds {*}$scaled] \t]
                incr count
            }
            close $channel
            file delete $path
        }
    }
    foreach {kind model} $devices {
        foreach width $widths {
            set count [llength $rows($kind,$width)]
            if {!$count} {
                return "the run gave no rows for $kind of $width um fingers"
            }
            set expected 1
            dict for {axis values} [axes $width] {
                set expected [expr {$expected * [llength $values]}]
            }
            if {$count != $expected} {
                return "the run gave $count rows for $kind of $width um fingers, not the $expected of its axes"
            }
        }
    }
    foreach {kind model} $devices {
        foreach width $widths {
            set header [list \
                "# ladex gmid table" \
                "# device $model" \
                "# corner $process" \
                "# temp $temp" \
                "# width_um $width" \
                "# Values per um of width of a single finger. For pmos, vgs, vds and vsb are VSG, VSD and VBS, and id flows from source to drain." \
                "# Capacitances include the overlap parts (cgsol, cgdol), and cdd the drain junction. vdss is the saturation voltage." \
                "# The axis lines list every value of each axis, and the rows fill the whole grid."]
            dict for {axis values} [axes $width] {
                lappend header "# axis $axis [join $values]"
            }
            lappend header [join $columns \t]
            set table [file join [file dirname $folder] [::ladex::gmid::tableName $kind $width]]
            write $table "[join $header \n]\n[join $rows($kind,$width) \n]\n"
            ::ladex::gmid::writeCache $table
        }
    }
    return ok
}

# Write a file whole
proc ::ladex::gmidbuild::write {path text} {
    ::ladex::output::writeFiles [list $path $text]
}
