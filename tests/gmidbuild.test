# gm/ID table builder

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::gmidbuild

# Write a run folder as ngspice would leave it
# Give one data file per polarity and finger width, with one row of the
# given number of columns, and a log with or without the finish marker.
proc runFolder {columns finished} {
    set folder [file join [makeDirectory set_[clock clicks]] run]
    file mkdir $folder
    set files {}
    foreach {kind model} $::ladex::gmidbuild::devices {
        foreach width [dict keys $::ladex::gmidbuild::lengths] {
            set name ${kind}_[string map {. p} $width].dat
            set row [lrepeat $columns 1.0e-06]
            set channel [open [file join $folder $name] w]
            puts $channel "header line"
            puts $channel " [join $row {  }]"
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

cleanupTests
