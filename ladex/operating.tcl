# Operating point from the tables

package provide ladex::operating 1.0
package require ladex::gmid

namespace eval ::ladex::operating {
    # Mirrors that a mismatch study may move, each by its output device
    variable mirrors {
        pass M8 bleed2 MBL2 reference MBN third M7 minload MBV
        bias MB bleed1 MBL1 tail M0 load M4 pair M1
    }
}

# Find where a function of one voltage crosses zero, naming it when it does not
proc ::ladex::operating::bisect {function low high what} {
    if {[{*}$function $low] * [{*}$function $high] > 0} {
        error "no $what between $low and $high V"
    }
    return [::ladex::gmid::root $function $low $high]
}

# Give the current of a device of some width at a point
proc ::ladex::operating::current {handle width l vgs vds {vsb 0}} {
    return [expr {$width * [::ladex::gmid::lookup $handle id $l $vgs $vds $vsb]}]
}

# Find a drain voltage at which a device carries a current, or give "" past its reach
proc ::ladex::operating::drainFor {handle width l vgs vsb current limit} {
    set function [list apply {{handle width l vgs vsb current vds} {
        expr {[::ladex::operating::current $handle $width $l $vgs $vds $vsb] - $current}
    }} $handle $width $l $vgs $vsb $current]
    if {[{*}$function $limit] < 0} {return ""}
    if {[{*}$function 0.0] >= 0} {return 0.0}
    return [bisect $function 0.0 $limit "drain voltage"]
}

# Give the current and inner nodes of equal nMOS in series from top to VSS
# Bisect on the current. For each trial, stack the devices from VSS up at
# that current, and compare the last one's current at the top voltage.
proc ::ladex::operating::stack {handle width l gate count top} {
    set highest [current $handle $width $l $gate $top]
    if {$count == 1} {return [list $highest {}]}
    # Keep each inner node within the table's source-bulk range
    upvar #0 $handle data
    set ceiling [expr {min($top, [lindex $data(axis,vsb) end])}]
    set function [list apply {{handle width l gate count top ceiling trial} {
        set source 0.0
        for {set k 1} {$k < $count} {incr k} {
            set vds [::ladex::operating::drainFor $handle $width $l [expr {$gate - $source}] $source $trial [expr {$ceiling - $source}]]
            if {$vds eq ""} {return [expr {-$trial}]}
            set source [expr {$source + $vds}]
        }
        expr {[::ladex::operating::current $handle $width $l [expr {$gate - $source}] [expr {$top - $source}] $source] - $trial}
    }} $handle $width $l $gate $count $top $ceiling]
    set found [bisect $function 0.0 $highest "current of the series pull-down"]

    # Walk up once more at the found current for the inner nodes
    set inner {}
    set source 0.0
    for {set k 1} {$k < $count} {incr k} {
        set vds [drainFor $handle $width $l [expr {$gate - $source}] $source $found [expr {$ceiling - $source}]]
        if {$vds eq ""} {set vds [expr {$ceiling - $source}]}
        set source [expr {$source + $vds}]
        lappend inner $source
    }
    return [list $found $inner]
}

# Solve the clamp's detector node cg, held up by MCP and pulled down by the stack
# Keep each answer, since it depends only on the corner set, pb and the clamp.
# Take the stack's current with cg at VDD first, then once more at the
# voltage that MCP leaves, since the stack runs in saturation and hardly
# feels its top voltage.
proc ::ladex::operating::clamp {design tables set pb} {
    variable clamps
    set key [list $tables $set $pb {*}[lmap name {vdd unit_width unit_length clamp_pullup_units clamp_width clamp_length clamp_stack} {dict get $design $name}]]
    if {[info exists clamps($key)]} {return $clamps($key)}
    dict with design {}
    set unitP [::ladex::gmid::table $tables $set pmos $unit_width]
    set weakN [::ladex::gmid::table $tables $set nmos $clamp_width]
    set pullupWidth [expr {$clamp_pullup_units * $unit_width}]
    set cg $vdd
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [stack $weakN $clamp_width $clamp_length $pb $clamp_stack $cg] current inner
        set vsd [drainFor $unitP $pullupWidth $unit_length [expr {$vdd - $pb}] 0 $current $vdd]
        if {$vsd eq ""} {
            error "the clamp's pull-down sinks more than MCP gives at $set, so the clamp is on with the bias present"
        }
        set cg [expr {$vdd - $vsd}]
    }
    set clamps($key) [dict create cg $cg current $current inner $inner]
    return $clamps($key)
}

# Weigh the clamp's detector without bias
# With no bias the bias diode and MBN leak only, so pb rises toward VDD. Give
# the stack's current with cg at the given voltage against what MCP then
# sources, and pb itself.
proc ::ladex::operating::unbiasedClamp {design tables set cg} {
    dict with design {}
    set unitN [::ladex::gmid::table $tables $set nmos $unit_width]
    set unitP [::ladex::gmid::table $tables $set pmos $unit_width]
    set weakN [::ladex::gmid::table $tables $set nmos $clamp_width]
    set referenceWidth [expr {$reference_units * $unit_width}]
    set balance [list apply {{unitN unitP width l vdd pb} {
        expr {[::ladex::operating::current $unitN $width $l 0.0 $pb]
            - [::ladex::operating::current $unitP $width $l [expr {$vdd - $pb}] [expr {$vdd - $pb}]]}
    }} $unitN $unitP $referenceWidth $unit_length $vdd]
    set pb [bisect $balance 0.0 $vdd "reference node voltage without bias"]
    set down [lindex [stack $weakN $clamp_width $clamp_length $pb $clamp_stack $cg] 0]
    set up [current $unitP [expr {$clamp_pullup_units * $unit_width}] $unit_length [expr {$vdd - $pb}] [expr {$vdd - $cg}]]
    return [dict create pb $pb down $down up $up]
}

# Give the gate voltage of the nMOS bias diode
proc ::ladex::operating::biasVoltage {design tables set {errors {}}} {
    dict with design {}
    set unitN [::ladex::gmid::table $tables $set nmos $unit_width]
    set density [expr {$ibias / $bias_units / $unit_width / [factor $errors bias]}]
    return [::ladex::gmid::solve $unitN id $density $unit_length 0 0 1]
}

# Give one plus a mirror's relative current error, one where it has none
proc ::ladex::operating::factor {errors mirror} {
    return [expr {[dict exists $errors $mirror] ? 1.0 + [dict get $errors $mirror] : 1.0}]
}

# Refuse errors of an unknown mirror or of no number
proc ::ladex::operating::checkErrors {errors} {
    variable mirrors
    if {[catch {dict size $errors}]} {
        error "the mirror errors '$errors' are no dictionary"
    }
    dict for {mirror value} $errors {
        if {![dict exists $mirrors $mirror]} {
            error "no mirror '$mirror' to move (known: [join [dict keys $mirrors] {, }])"
        }
        if {![string is double -strict $value] || $value <= -1} {
            error "the error of mirror $mirror is '$value', not a relative current error above -1"
        }
    }
}

# Solve the regulator's operating point at one corner set and load
# Keep each answer, since a search asks the same points again. CZ carries no
# current and leaves the point alone. Errors give a mirror's output current
# relative to its nominal share, at the same voltages, as a dictionary of
# the names of the variable mirrors.
#
# The currents follow from the output backwards: MP sets vg, M8 and Ibleed2
# set M7's current, M7 sets n2, n2 sets M5 and v1. The first stage then finds
# the input that balances the pair against the load mirror, and that input
# over beta gives VOUT for the next pass. The mirrors are read at their own
# drain voltages, because the bias units run in weak inversion where the
# drain voltage moves the current by tens of percent.
proc ::ladex::operating::solve {design sizing tables set load ohms {errors {}}} {
    variable solved
    checkErrors $errors
    set m5 [expr {[dict exists $sizing m5_fingers] ? [dict get $sizing m5_fingers] : ""}]
    set key [list [dict remove $design cz_units] $m5 $tables $set $load $ohms $errors]
    if {[info exists solved($key)]} {return $solved($key)}
    set solved($key) [solveRegulator $design $sizing $tables $set $load $ohms $errors]
}

# Solve the regulator's operating point, which no earlier call has solved
# Each step reads the point after the design, so that the point's VOUT
# replaces the design's aim of the same name.
proc ::ladex::operating::solveRegulator {design sizing tables set load ohms {errors {}}} {
    set beta [expr {double([dict get $design r2_units]) / ([dict get $design r1_units] + [dict get $design r2_units])}]
    set sized [dict exists $sizing m5_fingers]
    set handles [handles $design $tables $set]
    set point [solveReference $design $tables $set $errors]

    # Clamp, off while the bias flows
    set detector [clamp $design $tables $set [dict get $point pb]]
    dict set point cg [dict get $detector cg]
    dict set point cn 0.0

    # Start from VOUT on its aim and the pair at half the tail
    dict set point vout [expr {[dict get $design vref] / $beta}]
    dict set point i1 [expr {[dict get $design tail_units] * [dict get $design ibias] / [dict get $design bias_units] / 2}]
    for {set outer 0} {$outer < 2} {incr outer} {
        set point [dict merge $point [solvePassDevice $design $handles $load $ohms $point $errors]]
        set point [dict merge $point [solveGainStages $design $sizing $handles $point $errors]]
        set point [dict merge $point [balanceInputPair $design $handles $set $sized $point $errors]]
        if {!$sized} break
        dict set point vout [expr {[dict get $point eain] / $beta}]
    }
    set op [gatherPoint $design $set $load $beta $point $detector]

    # Name the moved devices for the model
    variable mirrors
    dict for {mirror value} $errors {
        dict set op errors [dict get $mirrors $mirror] $value
    }
    return $op
}

# Open the tables that the regulator's steps read at one corner set
# The switches are unit-width fingers and read the unit tables.
proc ::ladex::operating::handles {design tables set} {
    dict with design {}
    return [dict create \
        unitN [::ladex::gmid::table $tables $set nmos $unit_width] \
        unitP [::ladex::gmid::table $tables $set pmos $unit_width] \
        passP [::ladex::gmid::table $tables $set pmos $finger_width] \
        stageN [::ladex::gmid::table $tables $set nmos $m6_width]]
}

# Solve the bias diode and the reference branch, MBN into the pMOS diode MBP
proc ::ladex::operating::solveReference {design tables set {errors {}}} {
    dict with design {}
    set unitN [::ladex::gmid::table $tables $set nmos $unit_width]
    set unitP [::ladex::gmid::table $tables $set pmos $unit_width]
    set referenceWidth [expr {$reference_units * $unit_width}]
    set vb [biasVoltage $design $tables $set $errors]
    set scale [factor $errors reference]
    set balance [list apply {{unitN unitP width l vb vdd scale pb} {
        expr {$scale * [::ladex::operating::current $unitN $width $l $vb $pb]
            - [::ladex::operating::current $unitP $width $l [expr {$vdd - $pb}] [expr {$vdd - $pb}]]}
    }} $unitN $unitP $referenceWidth $unit_length $vb $vdd $scale]
    set pb [bisect $balance 0.0 $vdd "reference node voltage"]
    set reference [expr {$scale * [current $unitN $referenceWidth $unit_length $vb $pb]}]
    return [dict create vb $vb pb $pb reference $reference]
}

# Solve the pass device's current and gate at the point's VOUT
proc ::ladex::operating::solvePassDevice {design handles load ohms point {errors {}}} {
    dict with design {}
    dict with point {}
    dict with handles {}
    set mpWidth [expr {$mp_fingers * $finger_width}]
    set divider [expr {$vout / (($r1_units + $r2_units) * $ohms)}]
    set discharge [current $unitN $unit_width $switch_length [expr {$cn}] $vout]
    set minimum [expr {$minload_units > 0 ? [current $unitN [expr {$minload_units * $unit_width}] $unit_length $vb $vout] : 0.0}]
    set minimum [expr {$minimum * [factor $errors minload]}]
    set iMP [expr {$load + $divider + $discharge + $minimum}]
    set vsgP [::ladex::gmid::solve $passP id [expr {$iMP / $mpWidth}] $mp_length [expr {$vdd - $vout}] 0]
    set vg [expr {$vdd - $vsgP}]
    return [dict create divider $divider minimum $minimum iMP $iMP vsgP $vsgP vg $vg]
}

# Solve the third and second stages back from the pass device's gate
# M8 and Ibleed2 set M7's current, M7 sets n2, n2 sets M6 and Ibleed1, and a
# sized M5 then sets v1.
proc ::ladex::operating::solveGainStages {design sizing handles point {errors {}}} {
    dict with design {}
    dict with point {}
    dict with handles {}
    set m8Width [expr {$m8_fingers * $finger_width}]
    set m7Width [expr {$k * $m6_width}]

    # M8 at the gate voltage of MP, as a diode
    set i8 [expr {[factor $errors pass] * [current $passP $m8Width $mp_length $vsgP $vsgP]}]

    # Ibleed2 into vg
    set bleed2 [expr {[factor $errors bleed2] * [current $unitP [expr {$bleed2_units * $unit_width}] $unit_length [expr {$vdd - $pb}] $vsgP]}]

    # M7 sinks M8, Ibleed2 and the clamp's leakage into vg
    set holdG [current $unitP $unit_width $switch_length [expr {$vdd - $cg}] $vsgP]
    set i7 [expr {$i8 + $bleed2 + $holdG}]
    set n2 [::ladex::gmid::solve $stageN id [expr {$i7 / $m7Width / [factor $errors third]}] $m6_length $vg 0]

    # M6 and Ibleed1 at n2
    set i6 [current $stageN $m6_width $m6_length $n2 $n2]
    set bleed1 [expr {[factor $errors bleed1] * [current $unitN [expr {$bleed1_units * $unit_width}] $unit_length $vb $n2]}]
    set i5 [expr {$i6 + $bleed1}]
    set stages [dict create i8 $i8 bleed2 $bleed2 i7 $i7 n2 $n2 i6 $i6 bleed1 $bleed1 i5 $i5]

    # M5 sets v1
    if {[dict exists $sizing m5_fingers]} {
        set m5Width [expr {[dict get $sizing m5_fingers] * $unit_width}]
        dict set stages v1 [expr {$vdd - [::ladex::gmid::solve $unitP id [expr {$i5 / $m5Width}] $m5_length [expr {$vdd - $n2}] 0]}]
    }
    return $stages
}

# Balance the input pair against its load mirror
# Without a sized M5, put v1 on the level of the M3 diode, as the sizing of
# M5 asks, which leaves the input at VREF.
proc ::ladex::operating::balanceInputPair {design handles set sized point {errors {}}} {
    dict with design {}
    dict with point {}
    dict with handles {}
    set pairWidth [expr {$pair_units * $unit_width}]
    set tailWidth [expr {$tail_units * $unit_width}]
    for {set inner 0} {$inner < 4} {incr inner} {
        set previous $i1
        set vsg3 [::ladex::gmid::solve $unitP id [expr {$i1 / $pairWidth}] $unit_length 0 0 1]
        set x3 [expr {$vdd - $vsg3}]
        if {!$sized} {set v1 $x3}
        set i4 [expr {[factor $errors load] * [current $unitP $pairWidth $unit_length $vsg3 [expr {$vdd - $v1}]]
            + [current $unitP $unit_width $switch_length [expr {$vdd - $cg}] [expr {$vdd - $v1}]]}]
        set right [list apply {{unitN width l vref v1 i4 tail} {
            expr {[::ladex::operating::current $unitN $width $l [expr {$vref - $tail}] [expr {$v1 - $tail}] $tail] - $i4}
        }} $unitN $pairWidth $unit_length $vref $v1 $i4]
        set tail [bisect $right 0.0 [expr {$vref - 0.05}] "tail node voltage"]
        set itail [expr {[factor $errors tail] * [current $unitN $tailWidth $unit_length $vb $tail]}]
        # Step half way, since the mirror moves i4 almost one to one with i1
        set i1 [expr {($i1 + $itail - $i4) / 2.0}]
        if {$i1 <= 0} {
            error "the load mirror takes all of the tail at $set"
        }
        set vgs1 [::ladex::gmid::solve $unitN id [expr {$i1 / $pairWidth / [factor $errors pair]}] $unit_length [expr {$x3 - $tail}] $tail]
        set eain [expr {$tail + $vgs1}]

        # Stop once the current settles to a part in a million
        if {abs($i1 - $previous) < 1e-6 * $i1} break
    }
    return [dict create vsg3 $vsg3 x3 $x3 v1 $v1 i4 $i4 tail $tail itail $itail i1 $i1 eain $eain]
}

# Gather the figures of a solved point and give every node of the netlist its voltage
proc ::ladex::operating::gatherPoint {design set load beta point detector} {
    dict with design {}
    dict with point {}
    set op [dict create set $set load $load vout $vout eain $eain vb $vb pb $pb reference $reference \
        divider $divider mp $iMP vg $vg m8 $i8 bleed2 $bleed2 m7 $i7 n2 $n2 m6 $i6 bleed1 $bleed1 m5 $i5 \
        v1 $v1 tail_node $tail tail $itail m1 $i1 m2 $i4 x3 $x3 vsg3 $vsg3]
    dict set op clamp [dict get $detector current]
    dict set op minload $minimum
    dict set op cg $cg
    dict set op supply [expr {$ibias + $itail + $reference + $i7 + $i5 + $iMP + [dict get $detector current]}]

    # Nodes
    set nodes [dict create VDD $vdd VSS 0.0 VREF $vref IBIAS $vb tail $tail x3 $x3 v1 $v1 \
        n2 $n2 vg $vg VOUT $vout FB [expr {$vout * $beta}] EAIN $eain pb $pb cg $cg cn $cn]
    set index 0
    foreach voltage [dict get $detector inner] {
        dict set nodes cs_[incr index] $voltage
    }
    dict set op nodes $nodes
    return $op
}
