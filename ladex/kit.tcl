# Kit, corner sets and ngspice runs

package provide ladex::kit 1.0

namespace eval ::ladex::kit {
    variable kit ihp-sg13g2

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

# Give the kit name and its root folder
# Take only the root from the environment, because a shell set up for
# another kit still names that kit in PDK.
proc ::ladex::kit::where {} {
    variable kit
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [list $kit $pdkRoot]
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
proc ::ladex::kit::prepare {folder {kit ""} {pdkRoot ""}} {
    lassign [where] defaultKit defaultRoot
    if {$kit eq ""} {set kit $defaultKit}
    if {$pdkRoot eq ""} {set pdkRoot $defaultRoot}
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
proc ::ladex::kit::ngspice {folder deck {name deck.sp} {kit ""} {pdkRoot ""}} {
    set command [prepare $folder $kit $pdkRoot]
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
