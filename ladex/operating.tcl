# Operating point from the tables

package provide ladex::operating 1.0
package require ladex::gmid

namespace eval ::ladex::operating {
    variable steps 50
}

# Find where a function of one voltage crosses zero, by bisection
proc ::ladex::operating::bisect {function low high what} {
    variable steps
    set atLow [{*}$function $low]
    set atHigh [{*}$function $high]
    if {$atLow * $atHigh > 0} {
        error "no $what between $low and $high V"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set here [{*}$function $middle]
        if {$here * $atLow > 0} {
            set low $middle
            set atLow $here
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Give the current of a device of some width at a point
proc ::ladex::operating::current {handle width l vgs vds {vsb 0}} {
    return [expr {$width * [::ladex::gmid::lookup $handle id $l $vgs $vds $vsb]}]
}

# Solve the regulator's operating point at one corner set and load
#
# The currents follow from the output backwards: MP sets vg, M8 and Ibleed2
# set M7's current, M7 sets n2, n2 sets M5 and v1. The first stage then finds
# the input that balances the pair against the load mirror, and that input
# over beta gives VOUT for the next pass. The mirrors are read at their own
# drain voltages, because the bias units run in weak inversion where the
# drain voltage moves the current by tens of percent.
proc ::ladex::operating::solve {design sizing tables set load ohms} {
    dict with design {}
    set table [list ::ladex::gmid::table $tables $set]
    set unitN [{*}$table nmos $unit_width]
    set unitP [{*}$table pmos $unit_width]
    set passP [{*}$table pmos $finger_width]
    set stageN [{*}$table nmos $m6_width]
    set mpWidth [expr {$mp_fingers * $finger_width}]
    set m8Width [expr {$m8_fingers * $finger_width}]
    set m7Width [expr {$k * $m6_width}]
    set pairWidth [expr {$pair_units * $unit_width}]
    set tailWidth [expr {$tail_units * $unit_width}]
    set referenceWidth [expr {$reference_units * $unit_width}]
    set beta [expr {double($r2_units) / ($r1_units + $r2_units)}]
    set sized [dict exists $sizing m5_fingers]

    # Bias diode
    set vb [::ladex::gmid::solve $unitN id [expr {$ibias / $bias_units / $unit_width}] $unit_length 0 0 1]

    # Reference branch, MBN into the pMOS diode MBP
    set balance [list apply {{unitN unitP width l vb vdd pb} {
        expr {[::ladex::operating::current $unitN $width $l $vb $pb]
            - [::ladex::operating::current $unitP $width $l [expr {$vdd - $pb}] [expr {$vdd - $pb}]]}
    }} $unitN $unitP $referenceWidth $unit_length $vb $vdd]
    set pb [bisect $balance 0.0 $vdd "reference node voltage"]
    set reference [current $unitN $referenceWidth $unit_length $vb $pb]

    set vout [expr {$vref / $beta}]
    set x3 [expr {$vdd - 0.4}]
    set i1 [expr {$tail_units * $ibias / $bias_units / 2}]
    for {set outer 0} {$outer < 4} {incr outer} {

        # Divider and pass device
        set divider [expr {$vout / (($r1_units + $r2_units) * $ohms)}]
        set iMP [expr {$load + $divider}]
        set vsgP [::ladex::gmid::solve $passP id [expr {$iMP / $mpWidth}] $mp_length [expr {$vdd - $vout}] 0]
        set vg [expr {$vdd - $vsgP}]

        # M8 at the gate voltage of MP, as a diode
        set i8 [current $passP $m8Width $mp_length $vsgP $vsgP]

        # Ibleed2 into vg
        set bleed2 [current $unitP [expr {$bleed2_units * $unit_width}] $unit_length [expr {$vdd - $pb}] $vsgP]

        # M7 sinks M8 and Ibleed2
        set i7 [expr {$i8 + $bleed2}]
        set n2 [::ladex::gmid::solve $stageN id [expr {$i7 / $m7Width}] $m6_length $vg 0]

        # M6 and Ibleed1 at n2
        set i6 [current $stageN $m6_width $m6_length $n2 $n2]
        set bleed1 [current $unitN [expr {$bleed1_units * $unit_width}] $unit_length $vb $n2]
        set i5 [expr {$i6 + $bleed1}]

        # M5 sets v1
        if {$sized} {
            set m5Width [expr {[dict get $sizing m5_fingers] * $unit_width}]
            set v1 [expr {$vdd - [::ladex::gmid::solve $unitP id [expr {$i5 / $m5Width}] $m5_length [expr {$vdd - $n2}] 0]}]
        }

        # Balance the pair against the load mirror
        # Without a sized M5, put v1 on the level of the M3 diode, as the
        # sizing of M5 asks, which leaves the input at VREF.
        for {set inner 0} {$inner < 8} {incr inner} {
            set vsg3 [::ladex::gmid::solve $unitP id [expr {$i1 / $pairWidth}] $unit_length 0 0 1]
            set x3 [expr {$vdd - $vsg3}]
            if {!$sized} {set v1 $x3}
            set i4 [current $unitP $pairWidth $unit_length $vsg3 [expr {$vdd - $v1}]]
            set right [list apply {{unitN width l vref v1 i4 tail} {
                expr {[::ladex::operating::current $unitN $width $l [expr {$vref - $tail}] [expr {$v1 - $tail}] $tail] - $i4}
            }} $unitN $pairWidth $unit_length $vref $v1 $i4]
            set tail [bisect $right 0.0 [expr {$vref - 0.05}] "tail node voltage"]
            set itail [current $unitN $tailWidth $unit_length $vb $tail]
            # Step half way, since the mirror moves i4 almost one to one with i1
            set i1 [expr {($i1 + $itail - $i4) / 2.0}]
            if {$i1 <= 0} {
                error "the load mirror takes all of the tail at $set"
            }
            set vgs1 [::ladex::gmid::solve $unitN id [expr {$i1 / $pairWidth}] $unit_length [expr {$x3 - $tail}] $tail]
            set eain [expr {$tail + $vgs1}]
        }
        if {!$sized} break
        set vout [expr {$eain / $beta}]
    }

    # Gather the figures
    set op [dict create set $set load $load vout $vout eain $eain vb $vb pb $pb reference $reference \
        divider $divider mp $iMP vg $vg m8 $i8 bleed2 $bleed2 m7 $i7 n2 $n2 m6 $i6 bleed1 $bleed1 m5 $i5 \
        v1 $v1 tail_node $tail tail $itail m1 $i1 m2 $i4 x3 $x3 vsg3 $vsg3]
    dict set op supply [expr {$ibias + $itail + $reference + $i7 + $i5 + $iMP}]

    # Give every node of the netlist its voltage
    # Put the clamp's gate node at VDD, where its pull-up holds it while the
    # bias flows.
    dict set op nodes [dict create VDD $vdd VSS 0.0 VREF $vref IBIAS $vb tail $tail x3 $x3 v1 $v1 \
        n2 $n2 vg $vg VOUT $vout FB [expr {$vout * $beta}] EAIN $eain pb $pb cg $vdd]
    return $op
}
