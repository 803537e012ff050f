# Offset and phase margin from the spread of the units

package provide ladex::mismatch 1.0
package require ladex::gmid
package require ladex::operating
package require ladex::model
package require ladex::predict

namespace eval ::ladex::mismatch {
    # Mirrors that move the phase margin at no load
    # Each gives the spread run's kind of device, the units of each side and
    # the current of its output device, from the operating point or else the
    # design. The bias diode MB
    # also feeds the minimum load, the tail and the reference branch, so
    # these count their output units alone, and MB's own share is left out
    # with the other small ones.
    variable mirrors {
        pass      {kind pass  units {mp_fingers m8_fingers} current m8}
        third     {kind third units {1 k} current m7}
        tail      {kind nmos  units {tail_units} current tail}
        bleed2    {kind pmos  units {reference_units bleed2_units} current bleed2}
        reference {kind nmos  units {reference_units} current reference}
        minload   {kind nmos  units {minload_units} current minload}
    }

    # Step of each mirror's relative current error
    variable step 0.01

    # Keys that the spreads must give, as numbers above zero
    variable spreadKeys {vgs vds finger_vgs finger_vds nmos pmos pass third}
}

# Give the sigma of VOUT and its parts from the measured spread of the units
# The spread run gives the relative spread of one unit's current at a bias.
# Over gm/ID at that bias it is the unit's spread of threshold. Each device
# of M1 to M4 is pair_units separate units, so its spread falls as the square
# root of their count. The pair's spread and the load's, referred back
# through gm3 over gm1, add as squares at the input and reach VOUT over beta.
# The divider's ratio adds its own spread at VOUT.
proc ::ladex::mismatch::parts {design tables set op spreads} {
    dict with design {}
    set unitN [::ladex::gmid::table $tables tt_27 nmos $unit_width]
    set unitP [::ladex::gmid::table $tables tt_27 pmos $unit_width]
    set vgs [dict get $spreads vgs]
    set vds [dict get $spreads vds]
    lassign [::ladex::gmid::lookup $unitN {id gm} $unit_length $vgs $vds 0] idN gmN
    lassign [::ladex::gmid::lookup $unitP {id gm} $unit_length $vgs $vds 0] idP gmP
    set thresholdN [expr {[dict get $spreads nmos] * $idN / $gmN}]
    set thresholdP [expr {[dict get $spreads pmos] * $idP / $gmP}]

    # Read gm1 and gm3 at the operating point
    set pairN [::ladex::gmid::table $tables $set nmos $unit_width]
    set loadP [::ladex::gmid::table $tables $set pmos $unit_width]
    set nodes [dict get $op nodes]
    set tail [dict get $nodes tail]
    set x3 [dict get $nodes x3]
    set gm1 [::ladex::gmid::lookup $pairN gm $unit_length [expr {[dict get $nodes EAIN] - $tail}] [expr {$x3 - $tail}] $tail]
    set gm3 [::ladex::gmid::lookup $loadP gm $unit_length [expr {$vdd - $x3}] [expr {$vdd - $x3}] 0]

    set root [expr {sqrt(2.0 / $pair_units)}]
    set beta [expr {double($r2_units) / ($r1_units + $r2_units)}]
    set pair [expr {$root * $thresholdN / $beta}]
    set load [expr {$root * $thresholdP * $gm3 / $gm1 / $beta}]
    set divider [expr {$vout * (1 - $beta) * [dict get $spreads rppd] * sqrt(1.0 / $r1_units + 1.0 / $r2_units)}]
    return [dict create pair $pair load $load divider $divider \
        total [expr {sqrt($pair ** 2 + $load ** 2 + $divider ** 2)}]]
}

# Give the sigma of VOUT
proc ::ladex::mismatch::sigma {design tables set op spreads} {
    return [dict get [parts $design $tables $set $op $spreads] total]
}

# Refuse spreads that lack a key or give no positive number for it
proc ::ladex::mismatch::checkSpreads {spreads} {
    variable spreadKeys
    if {[catch {dict size $spreads}]} {
        error "the spreads '$spreads' are no dictionary"
    }
    foreach key $spreadKeys {
        if {![dict exists $spreads $key]} {
            error "the spreads give no $key: run ladex size for the spread of the fingers"
        }
        set value [dict get $spreads $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the spreads give $key = '$value', not a number above zero"
        }
    }
}

# Give the spread of threshold of one finger or unit of each kind
# Divide the relative spread of the current by gm/ID at the spread run's
# bias, read from the tables at tt, 27 C, where the run was made.
proc ::ladex::mismatch::thresholds {design tables spreads} {
    dict with design {}
    set result {}
    foreach {kind polarity width length bias} [list \
            nmos nmos $unit_width $unit_length {vgs vds} \
            pmos pmos $unit_width $unit_length {vgs vds} \
            pass pmos $finger_width $mp_length {finger_vgs finger_vds} \
            third nmos $m6_width $m6_length {finger_vgs finger_vds}] {
        set table [::ladex::gmid::table $tables tt_27 $polarity $width]
        lassign [lmap key $bias {dict get $spreads $key}] vgs vds
        lassign [::ladex::gmid::lookup $table {id gm} $length $vgs $vds 0] id gm
        dict set result $kind [expr {[dict get $spreads $kind] * $id / $gm}]
    }
    return $result
}

# Solve one point with some mirror errors and give its margin and the model's device totals
proc ::ladex::mismatch::margin {design flat tables set load esr errors wiring} {
    set op [::ladex::operating::solve $design [dict create m5_fingers [dict get $flat second,m5_fingers]] \
        $tables $set $load [dict get $flat units,$set,rppd] $errors]
    set extra [expr {[llength $wiring] ? [list $wiring] : {}}]
    set model [::ladex::model::build $design $flat $tables $set $op {*}$extra]
    set figures [::ladex::predict::margin [::ladex::predict::compile $model] [dict get $design cload] $esr]
    return [list [dict get $figures pm_deg] $op [dict get $model totals]]
}

# Predict the sigma of the phase margin from the mirrors that set the current in M8
# Move each mirror's output current by a small step, find the margin again,
# and weigh the slope by the mirror's spread at the point: the threshold
# spread of one finger or unit, over the square root of the units on each
# side, times gm/ID of the output device at its bias. The parts add as
# squares. Give the sigma, the nominal margin and each mirror's part, slope
# and spread.
proc ::ladex::mismatch::pmSigma {design flat tables set load esr spreads {wiring {}}} {
    variable mirrors
    variable step
    checkSpreads $spreads
    set thresholds [thresholds $design $tables $spreads]
    lassign [margin $design $flat $tables $set $load $esr {} $wiring] nominal op totals

    set sum 0.0
    set parts {}
    set slopes {}
    set errors {}
    dict for {mirror entry} $mirrors {
        dict with entry {}
        set device [dict get $::ladex::operating::mirrors $mirror]
        set counts [lmap name $units {expr {[string is integer -strict $name] ? $name : [dict get $design $name]}}]
        if {0 in $counts} continue
        set root [expr {sqrt([tcl::mathop::+ {*}[lmap count $counts {expr {1.0 / $count}}]])}]
        set flowing [expr {[dict exists $op $current] ? [dict get $op $current] : [dict get $design $current]}]
        set gmId [expr {[dict get $totals $device gm] / $flowing}]
        set spread [expr {[dict get $thresholds $kind] * $root * $gmId}]
        set moved [lindex [margin $design $flat $tables $set $load $esr [list $mirror $step] $wiring] 0]
        set slope [expr {($moved - $nominal) / $step}]
        set part [expr {abs($slope) * $spread}]
        set sum [expr {$sum + $part ** 2}]
        dict set parts $mirror $part
        dict set slopes $mirror $slope
        dict set errors $mirror $spread
    }
    return [dict create sigma [expr {sqrt($sum)}] pm $nominal parts $parts slopes $slopes spreads $errors]
}

# Read the mismatch samples of one row at one item from a sign-off values file
# Take every line of the row whose place is the item followed by a sample
# number, and give the values in the order of their numbers. Refuse a
# missing file, row or sample, a garbled line of the row, a value that is
# no number and a sample given twice or past the count.
proc ::ladex::mismatch::samples {path row item count} {
    if {![file exists $path]} {
        error "no values file $path: run make signoff first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set columns {row where value unit netlist}
    if {[split [lindex $lines 0] ,] ne $columns} {
        error "$path line 1: the column line is '[lindex $lines 0]', not '[join $columns ,]'"
    }

    # Gather the row's samples at the item
    set found {}
    set number 1
    set prefix "$item sample "
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string equal -length [string length $row,] $row, $line]} continue
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, not [llength $columns] (garbled line of $row)"
        }
        set where [lindex $fields 1]
        if {![string equal -length [string length $prefix] $prefix $where]} continue
        set sample [string range $where [string length $prefix] end]
        if {![regexp {^[1-9][0-9]*$} $sample]} {
            error "$path line $number: '$where' names no sample number"
        }
        set sample [scan $sample %d]
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "$path line $number: sample $sample of $row at $item is '$value', not a number"
        }
        if {$sample < 1 || $sample > $count} {
            error "$path line $number: sample $sample of $row at $item lies outside 1 to $count"
        }
        if {[dict exists $found $sample]} {
            error "$path line $number: sample $sample of $row at $item is given twice"
        }
        dict set found $sample $value
    }
    if {![dict size $found]} {
        error "$path has no samples of $row at $item"
    }
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $found $sample]} {
            error "$path lacks sample $sample of $row at $item ([dict size $found] of $count given)"
        }
        lappend values [dict get $found $sample]
    }
    return $values
}

# Give the sample standard deviation of a list of values
proc ::ladex::mismatch::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
