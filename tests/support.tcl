# Shared test helpers

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ladex {}
set ::ladex::root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $::ladex::root ladex]] < 0} {
    lappend auto_path [file join $::ladex::root ladex]
}
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
set ::env(PDK) ihp-sg13g2
package require ladex::kit

# Run an ngspice deck in a fresh folder with one thread
proc spiceRun {title body} {
    set folder [makeDirectory spice_[clock clicks]]
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::ladex::kit::spiceinit ihp-sg13g2 $::env(PDK_ROOT)]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$title\n$body\n.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {error "ngspice failed on '$title': [string range $output end-400 end]"}
    return [list $folder $output]
}

# Run a deck and return its printed figures
proc spiceFigures {title body} {
    lassign [spiceRun $title $body] folder output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Relative difference of a value from its reference
proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Run a deck and return its folder
proc spiceFolder {title body} {
    return [lindex [spiceRun $title $body] 0]
}
