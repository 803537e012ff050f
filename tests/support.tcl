# Shared test helpers

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ladex {}
set ::ladex::root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $::ladex::root ladex]] < 0} {
    lappend auto_path [file join $::ladex::root ladex]
}
package require ladex::kit

# Keep temporary files in the build tree, also when a file runs alone
file mkdir [file join $::ladex::root build tests]
configure -tmpdir [file join $::ladex::root build tests] {*}$::argv

# Run an ngspice deck in a fresh folder with one thread
proc spiceRun {title body} {
    set folder [makeDirectory spice_[clock clicks]]
    set output [::ladex::kit::ngspice $folder "$title\n$body\n.end"]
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

# Run a deck and return its folder
proc spiceFolder {title body} {
    return [lindex [spiceRun $title $body] 0]
}

# Relative difference of a value from its reference
proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Run a ladex command and return its status and output
proc ladexRun {args} {
    set status [catch {exec tclsh [file join $::ladex::root ladex ladex] {*}$args 2>@1} output]
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

# Size the regulator's design once per test run, with its netlist
# The folder carries the process id, so that a run never reads the sizing of
# an earlier product.
proc sizedDesign {} {
    set parent [file join $::ladex::root build tests_sizing]
    set folder [file join $parent [pid]]
    if {![file exists [file join $folder netlist ldo_core.spice]]} {
        file delete -force $parent
        lassign [ladexRun size -out [file join $folder ldo]] status output
        if {$status} {error "ladex size failed: $output"}
        lassign [ladexRun netlist -sizing [file join $folder ldo sizing.tcl] -out $folder] status output
        if {$status} {error "ladex netlist failed: $output"}
    }
    return $folder
}

# Read one value of the design's sizing
proc sizingValue {key} {
    set channel [open [file join [sizedDesign] ldo sizing.tcl]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "set" && [lindex $line 1] eq $key} {return [lindex $line 2]}
    }
    error "no $key in the sizing"
}

# Give the lines of a corner set's models and temperature
proc cornerLines {set} {
    lassign [dict get $::ladex::kit::sets $set] process temp passive
    return [list ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$passive" \
        ".lib cornerCAP.lib cap_$passive" ".temp $temp"]
}
