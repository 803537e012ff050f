# Offset from the spread of the units

package provide ladex::mismatch 1.0
package require ladex::gmid

namespace eval ::ladex::mismatch {}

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
