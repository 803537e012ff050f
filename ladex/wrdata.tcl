# Complex vectors written by ngspice

package provide ladex::wrdata 1.0

namespace eval ::ladex::wrdata {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a wrdata file of one complex vector
proc ::ladex::wrdata::readComplex {file kind} {
    variable numberPattern
    if {![file exists $file]} {
        error "no $kind file: $file is missing"
    }
    if {[catch {open $file} channel]} {
        error "cannot read $kind file $file: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$file is empty: the $kind bench wrote no data"
    }

    # Refuse a last line cut off before its newline
    if {[string index $text end] ne "\n"} {
        set lines [split $text \n]
        error "$file line [llength $lines]: the file ends inside a line (truncated file)"
    }

    set rows {}
    set header 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue

        # Check the wrdata header
        if {!$header} {
            lassign $fields first second third
            if {[llength $fields] != 3 || $first ne "frequency" || $second ne $third} {
                error "$file line $lineNumber: '[string trim $line]' is not a wrdata header of one complex vector, such as 'frequency $kind $kind' (set wr_vecnames and wr_singlescale before wrdata)"
            }
            set header 1
            continue
        }

        # Check the frequency, real and imaginary fields of a row
        if {[llength $fields] != 3} {
            error "$file line $lineNumber: [llength $fields] fields, not 3 (truncated or garbled line)"
        }
        foreach field $fields name {frequency real imaginary} {
            if {![regexp $numberPattern $field] || !(abs(double($field)) < 1e300)} {
                error "$file line $lineNumber: the $name part is '$field', not a number"
            }
        }
        lappend rows [list $lineNumber {*}$fields]
    }
    return $rows
}
