# Complex vectors written by ngspice

package provide ladex::wrdata 1.0

namespace eval ::ladex::wrdata {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read the non-empty lines of a wrdata file as lists of fields
proc ::ladex::wrdata::readLines {file kind} {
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

    set result {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        lappend result [list $lineNumber $fields]
    }
    return $result
}

# Check that the fields of a row are numbers
proc ::ladex::wrdata::checkRow {file lineNumber fields names} {
    variable numberPattern
    if {[llength $fields] != [llength $names]} {
        error "$file line $lineNumber: [llength $fields] fields, not [llength $names] (truncated or garbled line)"
    }
    foreach field $fields name $names {
        if {![regexp $numberPattern $field] || !(abs(double($field)) < 1e300)} {
            error "$file line $lineNumber: the $name part is '$field', not a number"
        }
    }
}

# Check the rows below the header, each a list of the parts named
proc ::ladex::wrdata::readRows {file lines parts} {
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry lineNumber fields
        checkRow $file $lineNumber $fields $parts
        lappend rows [list $lineNumber {*}$fields]
    }
    return $rows
}

# Give the line number and fields of the header of a wrdata file
proc ::ladex::wrdata::readHeader {file kind} {
    return [lindex [readLines $file $kind] 0]
}

# Read a wrdata file of one complex vector
proc ::ladex::wrdata::readComplex {file kind} {
    set lines [readLines $file $kind]

    # Check the wrdata header
    lassign [lindex $lines 0] lineNumber fields
    lassign $fields first second third
    if {[llength $fields] != 3 || $first ne "frequency" || $second ne $third} {
        error "$file line $lineNumber: '[join $fields]' is not a wrdata header of one complex vector, such as 'frequency $kind $kind' (set wr_vecnames and wr_singlescale before wrdata)"
    }
    return [readRows $file $lines {frequency real imaginary}]
}

# Read a wrdata file of complex vectors against frequency, in the order named
# Each row holds the frequency, then the real and imaginary parts of each vector.
proc ::ladex::wrdata::readVectors {file kind names} {
    set lines [readLines $file $kind]

    # Check the wrdata header
    lassign [lindex $lines 0] lineNumber fields
    set header frequency
    set parts frequency
    foreach name $names {
        lappend header $name $name
        lappend parts "$name real" "$name imaginary"
    }
    if {$fields ne $header} {
        error "$file line $lineNumber: '[join $fields]' is not the wrdata header '[join $header]' of the complex vectors [join $names {, }] (set wr_vecnames and wr_singlescale before wrdata)"
    }
    return [readRows $file $lines $parts]
}

# Read a wrdata file of real vectors against time, in the order named
proc ::ladex::wrdata::readReal {file kind names} {
    set lines [readLines $file $kind]
    lassign [lindex $lines 0] lineNumber fields
    set header [concat time $names]
    if {$fields ne $header} {
        error "$file line $lineNumber: '[join $fields]' is not the wrdata header '[join $header]' (set wr_vecnames and wr_singlescale before wrdata)"
    }
    return [readRows $file $lines $header]
}
