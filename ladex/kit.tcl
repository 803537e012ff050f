# Kit, corner sets and ngspice runs

package provide ladex::kit 1.0

namespace eval ::ladex::kit {
    # The one kit, and the root folder and number of jobs when the
    # environment gives none
    variable kit ihp-sg13g2
    variable defaultRoot /opt/pdk
    variable defaultJobs 2

    # Corner sets: process, temperature and passive corner
    variable sets {
        tt_27  {tt 27 typ}
        ss_125 {ss 125 wcs}
        ss_m40 {ss -40 wcs}
        ff_m40 {ff -40 bcs}
        ff_125 {ff 125 bcs}
    }

    # Passive units as drawn in rppd_unit and cmim_unit, in um
    variable units {
        rppd {w 1 l 20 b 0}
        cmim {w 20 l 20}
    }
}

# Give the kit name and its root folder from PDK and PDK_ROOT
# Take an unset PDK as the kit and an unset PDK_ROOT as /opt/pdk, as the
# Makefile does. A login shell set up for another kit names that kit in PDK,
# so a set PDK must name this one.
proc ::ladex::kit::where {} {
    variable kit
    variable defaultRoot
    set name $kit
    if {[info exists ::env(PDK)]} {set name $::env(PDK)}
    if {$name ne $kit} {
        error "PDK is '$name', not $kit: set PDK=$kit"
    }
    set root $defaultRoot
    if {[info exists ::env(PDK_ROOT)]} {set root $::env(PDK_ROOT)}
    if {$root eq ""} {
        error "PDK_ROOT is empty: set it to the folder that holds $kit"
    }
    if {![file isdirectory [file join $root $kit]]} {
        error "PDK_ROOT is '$root', which holds no $kit folder"
    }
    return [list $kit $root]
}

# Give the number of runs to keep going at once
# Take the -jobs value when one is given, else JOBS, else two.
proc ::ladex::kit::jobs {args} {
    variable defaultJobs
    if {[llength $args]} {
        lassign $args value
        set name -jobs
    } elseif {[info exists ::env(JOBS)]} {
        set value $::env(JOBS)
        set name JOBS
    } else {
        return $defaultJobs
    }
    if {![regexp {^[0-9]+$} $value] || $value < 1} {
        error "$name is '$value', not a whole number of at least 1"
    }
    return [scan $value %d]
}

# Give the instance parameters of a passive unit
proc ::ladex::kit::unitParameters {name} {
    variable units
    set words {}
    dict for {key value} [dict get $units $name] {
        lappend words [expr {$key eq "b" ? "b=$value" : "$key=${value}u"}]
    }
    return [join $words]
}

# Write the kit's ngspice start-up with one thread into a run folder
proc ::ladex::kit::prepare {folder} {
    lassign [where] kit pdkRoot
    set source [file join $pdkRoot $kit libs.tech ngspice .spiceinit]
    if {![file exists $source]} {
        error "kit $kit has no ngspice .spiceinit under $pdkRoot/$kit/libs.tech/ngspice"
    }
    file mkdir $folder
    set channel [open $source]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
    return [list env PDK=$kit PDK_ROOT=$pdkRoot OMP_NUM_THREADS=1 ngspice -b]
}

# Run one deck in its own folder and return what ngspice printed
proc ::ladex::kit::ngspice {folder deck {name deck.sp}} {
    set command [prepare $folder]
    set channel [open [file join $folder $name] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command $name 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on [file join $folder $name]: [string range $output end-400 end]"
    }
    return $output
}
