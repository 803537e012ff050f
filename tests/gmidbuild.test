# gm/ID table builder

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::gmidbuild

# Narrow the builder's axes to one length, one bulk voltage and three points
# of VGS and VDS, so that a run folder of nine rows a file fills them
set savedAxes [list $::ladex::gmidbuild::lengths $::ladex::gmidbuild::bulks $::ladex::gmidbuild::vmax $::ladex::gmidbuild::lowDrain]
set ::ladex::gmidbuild::lengths {10 {0.2} 2 {0.2} 0.75 {0.2} 0.15 {0.2}}
set ::ladex::gmidbuild::bulks {0}
set ::ladex::gmidbuild::vmax 0.05
set ::ladex::gmidbuild::lowDrain {0.025 0.025 0.05}

# Write a run folder as ngspice would leave it
# Give one data file per polarity and finger width, with a row of the given
# number of columns at each point of the narrowed axes, and a log with or
# without the finish marker.
proc runFolder {columns finished} {
    set folder [file join [makeDirectory set_[clock clicks]] run]
    file mkdir $folder
    set files {}
    foreach {kind model} $::ladex::gmidbuild::devices {
        foreach width [dict keys $::ladex::gmidbuild::lengths] {
            set name ${kind}_[string map {. p} $width].dat
            set axes [::ladex::gmidbuild::axes $width]
            set channel [open [file join $folder $name] w]
            puts $channel "header line"
            foreach vgs [dict get $axes vgs] {
                foreach vds [dict get $axes vds] {
                    set row [concat 0 $vgs $vds [lrepeat [expr {$columns - 3}] 1.0e-06]]
                    puts $channel " [join $row {  }]"
                }
            }
            close $channel
            lappend files [list $kind $width 0.2 0 [list $name] {}]
        }
    }
    set log "ngspice run\n"
    if {$finished} {append log "gmid deck finished\n"}
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $log
    close $channel
    return [list $folder $files]
}

test gmidbuild-1.1 "a run whose files hold 16 columns converts" -body {
    lassign [runFolder 16 1] folder files
    list [::ladex::gmidbuild::convert tt_27 $folder $files] [file exists [file join [file dirname $folder] pmos_w0.75.tsv]]
} -result {ok 1}

test gmidbuild-1.2 "a run file of 15 columns fails and names the file" -body {
    lassign [runFolder 15 1] folder files
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -result "nmos_10.dat line 2 has 15 columns, not 16"

test gmidbuild-1.3 "a run file of 17 columns fails" -body {
    lassign [runFolder 17 1] folder files
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -result "nmos_10.dat line 2 has 17 columns, not 16"

test gmidbuild-1.4 "a log without the finish marker fails" -body {
    lassign [runFolder 16 0] folder files
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -match glob -result "ngspice did not finish the deck, see *ngspice.out"

test gmidbuild-1.5 "a run folder without a log fails" -body {
    lassign [runFolder 16 1] folder files
    file delete [file join $folder ngspice.out]
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -match glob -result "ngspice left no output in *ngspice.out"

test gmidbuild-1.6 "a missing data file fails" -body {
    lassign [runFolder 16 1] folder files
    file delete [file join $folder pmos_2.dat]
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -result "ngspice wrote no pmos_2.dat"

test gmidbuild-1.7 "a run that gives no rows for a finger width fails" -body {
    lassign [runFolder 16 1] folder files
    ::ladex::gmidbuild::convert tt_27 $folder [lrange $files 1 end]
} -result "the run gave no rows for nmos of 10 um fingers"

test gmidbuild-1.8 "a run file one row short of its axes fails and names the polarity and width" -body {
    lassign [runFolder 16 1] folder files
    set path [file join $folder nmos_2.dat]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    ::ladex::gmidbuild::convert tt_27 $folder $files
} -result "the run gave 8 rows for nmos of 2 um fingers, not the 9 of its axes"

test gmidbuild-1.9 "a run that converts writes the axes into each table's header" -body {
    lassign [runFolder 16 1] folder files
    ::ladex::gmidbuild::convert tt_27 $folder $files
    set channel [open [file join [file dirname $folder] nmos_w0.15.tsv]]
    set axes [lsearch -all -inline [split [read $channel] \n] {# axis *}]
    close $channel
    set axes
} -result {{# axis l_um 0.2} {# axis vsb 0} {# axis vgs 0 0.02 0.04} {# axis vds 0 0.025 0.05}}

lassign $savedAxes ::ladex::gmidbuild::lengths ::ladex::gmidbuild::bulks ::ladex::gmidbuild::vmax ::ladex::gmidbuild::lowDrain

test gmidbuild-2.1 "the axes of the built tables span 71736 points, and 23912 for the 0.15 um fingers" -body {
    lmap width {10 2 0.75 0.15} {
        set points 1
        dict for {axis values} [::ladex::gmidbuild::axes $width] {set points [expr {$points * [llength $values]}]}
        set points
    }
} -result {71736 71736 71736 23912}

cleanupTests
