# Kit and corner sets

package provide ladex::kit 1.0

namespace eval ::ladex::kit {
    # Corner sets: process, temperature and passive corner
    variable sets {
        tt_27  {tt 27 typ}
        ss_125 {ss 125 wcs}
        ss_m40 {ss -40 wcs}
        ff_m40 {ff -40 bcs}
        ff_125 {ff 125 bcs}
    }
}

# Give the kit name and its root folder from the environment
proc ::ladex::kit::where {} {
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "ihp-sg13g2"}]
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [list $kit $pdkRoot]
}

# Copy the kit's ngspice start-up with one thread
proc ::ladex::kit::spiceinit {kit pdkRoot} {
    set source [file join $pdkRoot $kit libs.tech ngspice .spiceinit]
    if {![file exists $source]} {
        error "kit $kit has no ngspice .spiceinit under $pdkRoot/$kit/libs.tech/ngspice"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    return "$text\nset num_threads=1\n"
}
