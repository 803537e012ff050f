# gm/ID tables and lookups

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::gmid
package require ladex::kit

set excerpt [file join $::ladex::root tests cases gmid]
set built [file join $::ladex::root build gmid]

# Operating point of one device, per um of width
proc directPoint {corner device l vgs vds vsb {width 10}} {
    lassign [dict get $::ladex::kit::sets $corner] process temp
    if {$device eq "nmos"} {
        set nets "vs s 0 0.3\nvg g 0 [expr {0.3 + $vgs}]\nvd d 0 [expr {0.3 + $vds}]\nvb b 0 [expr {0.3 - $vsb}]"
    } else {
        set nets "vs s 0 0.9\nvg g 0 [expr {0.9 - $vgs}]\nvd d 0 [expr {0.9 - $vds}]\nvb b 0 [expr {0.9 + $vsb}]"
    }
    set name n.xm1.nsg13_lv_$device
    set figures [spiceFigures "direct point" [join [list \
        ".lib cornerMOSlv.lib mos_$process" ".temp $temp" $nets \
        "xm1 d g s b sg13_lv_$device w=${width}u l=${l}u ng=1" \
        ".control" "op" "print @$name\[ids\]/$width @$name\[gm\]/$width @$name\[gds\]/$width" ".endc"] \n]]
    return [lmap quantity {ids gm gds} {dict get $figures @$name\[$quantity\]/$width}]
}

# Lookups against direct operating points at off-grid points
set number 0
foreach {corner device l vgs vds vsb} {
    tt_27  nmos 0.5 0.61 0.53 0.3
    tt_27  pmos 0.3 0.67 0.42 0.15
    tt_27  nmos 1   0.47 0.36 0.25
    ss_125 nmos 1   0.55 0.47 0.3
    ss_125 pmos 0.2 0.75 0.22 0.05
    ss_125 pmos 2   0.63 0.77 0.35
} {
    incr number
    test gmid-1.$number "$device at $corner, L $l, VGS $vgs, VDS $vds, VSB $vsb: id and gm within 2%" -body {
        set table [::ladex::gmid::openTable $corner $device $built]
        lassign [::ladex::gmid::lookup $table {id gm} $l $vgs $vds $vsb] id gm
        ::ladex::gmid::dropTable $table
        lassign [directPoint $corner $device $l $vgs $vds $vsb] idDirect gmDirect
        puts "  id [format %.4g $id] against [format %.4g $idDirect], gm [format %.4g $gm] against [format %.4g $gmDirect]"
        expr {max([relative $id $idDirect], [relative $gm $gmDirect]) < 0.02}
    } -result 1
}

# Narrow-finger tables against direct operating points
set number 0
foreach {corner device width l vgs vds vsb} {
    ss_125 nmos 0.75 1   0.61 0.53 0.05
    ff_125 nmos 0.75 1   0.07 1.07 0
    tt_27  pmos 2    2   0.47 0.33 0.05
    ss_125 pmos 2    0.5 0.43 0.62 0
} {
    incr number
    test gmid-1.w$number "$device of $width um fingers at $corner, L $l, VGS $vgs, VDS $vds: id and gm within 2%" -body {
        set table [::ladex::gmid::openTable $corner $device $built $width]
        lassign [::ladex::gmid::lookup $table {id gm} $l $vgs $vds $vsb] id gm
        ::ladex::gmid::dropTable $table
        lassign [directPoint $corner $device $l $vgs $vds $vsb $width] idDirect gmDirect
        puts "  id [format %.4g $id] against [format %.4g $idDirect], gm [format %.4g $gm] against [format %.4g $gmDirect]"
        expr {max([relative $id $idDirect], [relative $gm $gmDirect]) < 0.02}
    } -result 1
}

# Output conductance against direct operating points, MP's full-load point first
set number 0
foreach {corner device width l vgs vds vsb} {
    ss_125 pmos 10   0.2 0.521 0.2  0
    tt_27  nmos 10   0.5 0.61  0.53 0.3
    ss_125 nmos 0.75 1   0.64  0.68 0
    tt_27  pmos 2    2   0.47  0.33 0.05
} {
    incr number
    test gmid-6.$number "gds of $device of $width um fingers at $corner, L $l, VGS $vgs, VDS $vds: within 5%" -body {
        set table [::ladex::gmid::openTable $corner $device $built $width]
        set gds [::ladex::gmid::lookup $table gds $l $vgs $vds $vsb]
        ::ladex::gmid::dropTable $table
        set gdsDirect [lindex [directPoint $corner $device $l $vgs $vds $vsb $width] 2]
        puts "  gds [format %.4g $gds] against [format %.4g $gdsDirect]"
        expr {[relative $gds $gdsDirect] < 0.05}
    } -result 1
}

# Compare cgg with the gate current of a 1 mm pMOS drawn two ways
proc gateCurrent {device} {
    set figures [spiceFigures "gate current" [join [list \
        ".lib cornerMOSlv.lib mos_tt" \
        "vs s 0 1.2" \
        "vg g 0 dc 0.5 ac 1" \
        "vd d 0 0.9" \
        "xm1 d g s s sg13_lv_pmos $device" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let cac = -imag(i(vg))/(2*pi*1e6)" \
        "print cac" \
        ".endc"] \n]]
    return [dict get $figures cac]
}
set number 0
foreach {device drawn} {
    "w=10u l=0.2u ng=1 m=100" "100 single fingers, as the pass array is drawn"
    "w=1000u l=0.2u ng=100" "one device of 100 fingers"
} {
    incr number
    test gmid-2.$number "cgg of a 1 mm pMOS at L 0.2 um, $drawn, against the gate current of an .ac run, within 10%" -body {
        set table [::ladex::gmid::openTable tt_27 pmos $built]
        set cgg [expr {1000 * [::ladex::gmid::lookup $table cgg 0.2 0.7 0.3 0]}]
        ::ladex::gmid::dropTable $table
        set measured [gateCurrent $device]
        puts "  cgg [format %.4g $cgg] F from the table, [format %.4g $measured] F from the gate current"
        expr {[relative $cgg $measured] < 0.10}
    } -result 1
}

# Axis limits of the excerpt: L 0.2 to 0.5, VSB 0 to 0.3, VGS 0.4 to 0.8, VDS 0.2 to 0.6
set table [::ladex::gmid::openTable tt_27 nmos $excerpt]
set number 0
foreach {axis inside outside} {
    L   {0.201 0.5 0.6 0.3} {0.199 0.5 0.6 0.3}
    L   {0.499 0.5 0.6 0.3} {0.501 0.5 0.6 0.3}
    VSB {0.3 0.5 0.6 0.001} {0.3 0.5 0.6 -0.001}
    VSB {0.3 0.5 0.6 0.299} {0.3 0.5 0.6 0.301}
    VGS {0.3 0.401 0.6 0.1} {0.3 0.399 0.6 0.1}
    VGS {0.3 0.799 0.6 0.1} {0.3 0.801 0.6 0.1}
    VDS {0.3 0.5 0.201 0.1} {0.3 0.5 0.199 0.1}
    VDS {0.3 0.5 0.599 0.1} {0.3 0.5 0.601 0.1}
} {
    incr number
    test gmid-3.$number.inside "$axis just inside the table passes" -body {
        string is double -strict [::ladex::gmid::lookup $table id {*}$inside]
    } -result 1
    test gmid-3.$number.outside "$axis just outside the table fails and names the axis" -body {
        ::ladex::gmid::lookup $table id {*}$outside
    } -returnCodes error -match glob -result "$axis = * is outside the table (*"
}
::ladex::gmid::dropTable $table

# Inversion on two entries, written in both orders
test gmid-4.1 "gm/ID inversion on two entries gives the same VGS in both orders" -body {
    set rising [::ladex::gmid::readTable [file join $::ladex::root tests cases gmid_pair_rising.tsv]]
    set falling [::ladex::gmid::readTable [file join $::ladex::root tests cases gmid_pair_falling.tsv]]
    set a [::ladex::gmid::invert $rising 10 0.5 0.5 0]
    set b [::ladex::gmid::invert $falling 10 0.5 0.5 0]
    list [format %.6f [dict get $a vgs]] [format %.6f [dict get $b vgs]]
} -result {0.511429 0.511429}

test gmid-4.2 "gm/ID inversion against a direct operating point at the VGS it returns" -body {
    set table [::ladex::gmid::openTable tt_27 nmos $built]
    set answer [::ladex::gmid::invert $table 15 0.5 0.5 0.2]
    ::ladex::gmid::dropTable $table
    lassign [directPoint tt_27 nmos 0.5 [dict get $answer vgs] 0.5 0.2] id gm
    puts "  VGS [format %.4f [dict get $answer vgs]] V gives gm/ID [format %.3f [expr {$gm / $id}]] in ngspice"
    list [expr {abs($gm / $id - 15) < 0.3}] [expr {[relative [dict get $answer id] $id] < 0.02}]
} -result {1 1}

test gmid-4.3 "a gm/ID beyond what the table reaches fails" -body {
    set table [::ladex::gmid::openTable tt_27 nmos $excerpt]
    ::ladex::gmid::invert $table 60 0.5 0.5 0
} -returnCodes error -match glob -result "gm/ID = 60 is above what the table reaches*"

test gmid-4.4 "a gm/ID below what the table reaches fails" -body {
    set table [::ladex::gmid::openTable tt_27 nmos $excerpt]
    ::ladex::gmid::invert $table 1 0.5 0.5 0
} -returnCodes error -match glob -result "gm/ID = 1 is below what the table reaches*"

# Broken inputs
proc brokenCopy {edit} {
    set folder [makeDirectory broken_[clock clicks]]
    file mkdir [file join $folder tt_27]
    set channel [open [file join $::excerpt tt_27 nmos.tsv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [{*}$edit $lines]
    set channel [open [file join $folder tt_27 nmos.tsv] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test gmid-5.1 "a missing table fails" -body {
    ::ladex::gmid::openTable tt_27 pmos [brokenCopy {apply {{lines} {set lines}}}]
} -returnCodes error -match glob -result "no pmos table of 10 um fingers for corner set 'tt_27'*"

test gmid-5.2 "a truncated line fails" -body {
    set folder [brokenCopy {apply {{lines} {lset lines 100 [join [lrange [split [lindex $lines 100] \t] 0 6] \t]; set lines}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*line 101: 7 fields, not 14 (truncated or garbled line)"

test gmid-5.3 "a garbled number fails" -body {
    set folder [brokenCopy {apply {{lines} {lset lines 200 [string map {e- x-} [lindex $lines 200]]; set lines}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*line 201: * is '*x-*', not a number"

test gmid-5.4 "a table with a row left out fails and names the missing point" -body {
    set folder [brokenCopy {apply {{lines} {lreplace $lines 300 300}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*the table ends after 755 of the 756 rows that its axes span, first missing L = *"

test gmid-5.8 "a table with a wrong column line fails" -body {
    set folder [brokenCopy {apply {{lines} {
        set at [lsearch -regexp $lines {^l_um}]
        lset lines $at [string map {gds gd} [lindex $lines $at]]
        set lines
    }}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*the column line is 'l_um*gd*', not 'l_um vsb vgs vds id gm gds*'"

test gmid-5.9 "a table with no rows fails" -body {
    set folder [brokenCopy {apply {{lines} {lrange $lines 0 [lsearch -regexp $lines {^l_um}]}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*holds no rows"

test gmid-5.10 "a table with a repeated row fails" -body {
    set folder [brokenCopy {apply {{lines} {linsert $lines 101 [lindex $lines 100]}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*line 102: a second row for L = *"

test gmid-5.5 "a missing corner set fails" -body {
    ::ladex::gmid::openTable ss_125 nmos $excerpt
} -returnCodes error -match glob -result "no tables for corner set 'ss_125'*(found: tt_27)"

test gmid-5.6 "the kit name nokit fails" -body {
    set status [catch {exec env PDK=nokit tclsh [file join $::ladex::root ladex ladex] gmid -out [makeDirectory nokit_out]} output]
    list $status $output
} -result [list 1 "ladex gmid: PDK is 'nokit', not ihp-sg13g2: set PDK=ihp-sg13g2"]

test gmid-5.7 "an unknown corner set fails" -body {
    set status [catch {exec tclsh [file join $::ladex::root ladex ladex] gmid -sets tt_99 -out [makeDirectory unknown_out]} output]
    list $status $output
} -result {1 {ladex gmid: unknown corner set tt_99 (known: tt_27 ss_125 ss_m40 ff_m40 ff_125)}}

# Tables cut short or written without their axes
# Write a copy of the excerpt's nmos table cut after a number of characters,
# and give its folder and the number of the line that the cut ends in.
proc cutCopy {length} {
    set folder [makeDirectory cut_[clock clicks]]
    file mkdir [file join $folder tt_27]
    set channel [open [file join $::excerpt tt_27 nmos.tsv]]
    set text [string range [read $channel] 0 $length-1]
    close $channel
    set channel [open [file join $folder tt_27 nmos.tsv] w]
    puts -nonewline $channel $text
    close $channel
    return [list $folder [llength [split [string trimright $text \n] \n]]]
}

# Give the position just after the line end of a table line, counted from 1
proc lineEnd {number} {
    set channel [open [file join $::excerpt tt_27 nmos.tsv]]
    set text [read $channel]
    close $channel
    set at -1
    for {set i 0} {$i < $number} {incr i} {
        set at [string first \n $text $at+1]
    }
    return [expr {$at + 1}]
}

# Count the header lines of the excerpt, the column line included
proc headerLines {} {
    set channel [open [file join $::excerpt tt_27 nmos.tsv]]
    set lines [split [read $channel] \n]
    close $channel
    return [expr {[lsearch -regexp $lines {^l_um}] + 1}]
}

test gmid-7.1 "a table cut inside the last field of a row fails at load and names the line" -body {
    set line [expr {[headerLines] + 300}]
    lassign [cutCopy [expr {[lineEnd $line] - 3}]] folder last
    list $last [catch {::ladex::gmid::openTable tt_27 nmos $folder} message] $message
} -match glob -result [list [expr {[headerLines] + 300}] 1 "*/tt_27/nmos.tsv line [expr {[headerLines] + 300}]: the last line has no line end, so the table is cut inside it"]

test gmid-7.2 "a table cut to half its lines, at a length, fails at load and names the line where it ends" -body {
    set line [expr {[headerLines] + 378}]
    lassign [cutCopy [lineEnd $line]] folder
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line [expr {[headerLines] + 378}]: the table ends after 378 of the 756 rows that its axes span, first missing L = 0.5, VSB = 0, VGS = 0.4, VDS = 0.2"

test gmid-7.3 "a table cut at a line end within a length fails at load and names the line where it ends" -body {
    set line [expr {[headerLines] + 100}]
    lassign [cutCopy [lineEnd $line]] folder
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line [expr {[headerLines] + 100}]: the table ends after 100 of the 756 rows that its axes span, first missing *"

test gmid-7.4 "a cache written before the table was cut does not hide the cut" -body {
    set folder [brokenCopy {apply {{lines} {set lines}}}]
    set file [file join $folder tt_27 nmos.tsv]
    ::ladex::gmid::writeCache $file
    set time [file mtime $file]
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $file w]
    puts $channel [join [lrange $lines 0 [headerLines]+377] \n]
    close $channel
    file mtime $file $time
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line [expr {[headerLines] + 378}]: the table ends after 378 of the 756 rows*"

test gmid-7.5 "a cache with a cut length file is passed over for the table, which gives the same value" -body {
    set folder [brokenCopy {apply {{lines} {set lines}}}]
    set file [file join $folder tt_27 nmos.tsv]
    ::ladex::gmid::writeCache $file
    set slice [file join $folder tt_27 nmos.cache l1.tcl]
    set size [file size $slice]
    set channel [open $slice r+]
    chan truncate $channel [expr {$size / 2}]
    close $channel
    set handle [::ladex::gmid::openTable tt_27 nmos $folder]
    set value [::ladex::gmid::lookup $handle id 0.5 0.61 0.33 0.2]
    set reference [::ladex::gmid::readTable [file join $::excerpt tt_27 nmos.tsv]]
    list [info exists ${handle}(cache)] [expr {$value == [::ladex::gmid::lookup $reference id 0.5 0.61 0.33 0.2]}]
} -result {0 1}

test gmid-7.6 "a length file of the cache damaged after the table was opened fails at its first lookup" -body {
    set folder [brokenCopy {apply {{lines} {set lines}}}]
    set file [file join $folder tt_27 nmos.tsv]
    ::ladex::gmid::writeCache $file
    set handle [::ladex::gmid::openTable tt_27 nmos $folder]
    set slice [file join $folder tt_27 nmos.cache l1.tcl]
    set channel [open $slice]
    set points [read $channel]
    close $channel
    set channel [open $slice w]
    puts $channel [lrange $points 0 end-2]
    close $channel
    ::ladex::gmid::lookup $handle id 0.5 0.61 0.33 0.2
} -returnCodes error -match glob -result "the cache of */tt_27/nmos.tsv holds a damaged file */l1.tcl: run ladex gmid again"

test gmid-7.7 "a row off the table's axis line fails and names the line" -body {
    set folder [brokenCopy {apply {{lines} {
        set at [expr {[headerLines] + 4}]
        set fields [split [lindex $lines $at] \t]
        lset fields 2 0.43
        lset lines $at [join $fields \t]
        set lines
    }}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line [expr {[headerLines] + 5}]: vgs = 0.43 is not on the table's axis line"

test gmid-7.8 "a table without axis lines fails at its column line" -body {
    set folder [brokenCopy {apply {{lines} {lsearch -all -inline -not -regexp $lines {^# axis }}}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line [expr {[headerLines] - 4}]: no axis line for l_um above the column line: run ladex gmid again"

test gmid-7.9 "an axis line that does not rise value by value fails and names the line" -body {
    set folder [brokenCopy {apply {{lines} {
        set at [lsearch -regexp $lines {^# axis l_um }]
        lset lines $at "# axis l_um 0.5 0.2"
        set lines
    }}}]
    ::ladex::gmid::openTable tt_27 nmos $folder
} -returnCodes error -match glob -result "*/tt_27/nmos.tsv line *: the axis line for l_um does not rise value by value"

test gmid-7.10 "every built table carries the axes of its finger width in its header" -body {
    package require ladex::gmidbuild
    set wrong {}
    foreach width [dict keys $::ladex::gmidbuild::lengths] {
        set channel [open [::ladex::gmid::path ss_m40 pmos $built $width]]
        set header {}
        while {[gets $channel line] >= 0 && [string index $line 0] eq "#"} {
            if {[regexp {^# axis (\S+) (.*)$} $line -> axis values]} {dict set header $axis $values}
        }
        close $channel
        if {$header ne [::ladex::gmidbuild::axes $width]} {lappend wrong $width}
    }
    set wrong
} -result {}

cleanupTests
