# Complex linear equations

package provide ladex::linear 1.0

namespace eval ::ladex::linear {}

# Solve A x = b for several right-hand sides by Gaussian elimination
#
# The matrix comes as two lists of rows, real and imaginary parts, and each
# right-hand side as a pair of real and imaginary columns. The answer is a
# list of such pairs, one per right-hand side. Rows are pivoted on the
# largest magnitude in each column.
proc ::ladex::linear::solve {matrixRe matrixIm sides} {
    set n [llength $matrixRe]
    set count [llength $sides]

    # Append the right-hand sides to each row
    for {set row 0} {$row < $n} {incr row} {
        set re [lindex $matrixRe $row]
        set im [lindex $matrixIm $row]
        foreach side $sides {
            lappend re [lindex $side 0 $row]
            lappend im [lindex $side 1 $row]
        }
        lappend rowsRe $re
        lappend rowsIm $im
    }
    set width [expr {$n + $count}]

    # Eliminate below each pivot
    for {set column 0} {$column < $n} {incr column} {
        set best $column
        set largest -1.0
        for {set row $column} {$row < $n} {incr row} {
            set size [expr {hypot([lindex $rowsRe $row $column], [lindex $rowsIm $row $column])}]
            if {$size > $largest} {
                set largest $size
                set best $row
            }
        }
        if {$largest == 0.0} {
            error "the equations are singular at unknown [expr {$column + 1}] of $n"
        }
        if {$best != $column} {
            set swap [lindex $rowsRe $best]
            lset rowsRe $best [lindex $rowsRe $column]
            lset rowsRe $column $swap
            set swap [lindex $rowsIm $best]
            lset rowsIm $best [lindex $rowsIm $column]
            lset rowsIm $column $swap
        }
        set pivotRe [lindex $rowsRe $column $column]
        set pivotIm [lindex $rowsIm $column $column]
        set scale [expr {$pivotRe * $pivotRe + $pivotIm * $pivotIm}]
        set topRe [lindex $rowsRe $column]
        set topIm [lindex $rowsIm $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set aRe [lindex $rowsRe $row $column]
            set aIm [lindex $rowsIm $row $column]
            if {$aRe == 0.0 && $aIm == 0.0} continue
            set fRe [expr {($aRe * $pivotRe + $aIm * $pivotIm) / $scale}]
            set fIm [expr {($aIm * $pivotRe - $aRe * $pivotIm) / $scale}]
            set re [lindex $rowsRe $row]
            set im [lindex $rowsIm $row]
            for {set j $column} {$j < $width} {incr j} {
                set tRe [lindex $topRe $j]
                set tIm [lindex $topIm $j]
                if {$tRe == 0.0 && $tIm == 0.0} continue
                lset re $j [expr {[lindex $re $j] - ($fRe * $tRe - $fIm * $tIm)}]
                lset im $j [expr {[lindex $im $j] - ($fRe * $tIm + $fIm * $tRe)}]
            }
            lset rowsRe $row $re
            lset rowsIm $row $im
        }
    }

    # Substitute back for each right-hand side
    set answers {}
    for {set k 0} {$k < $count} {incr k} {
        set xRe [lrepeat $n 0.0]
        set xIm [lrepeat $n 0.0]
        for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
            set sumRe [lindex $rowsRe $row [expr {$n + $k}]]
            set sumIm [lindex $rowsIm $row [expr {$n + $k}]]
            for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
                set aRe [lindex $rowsRe $row $j]
                set aIm [lindex $rowsIm $row $j]
                set sumRe [expr {$sumRe - ($aRe * [lindex $xRe $j] - $aIm * [lindex $xIm $j])}]
                set sumIm [expr {$sumIm - ($aRe * [lindex $xIm $j] + $aIm * [lindex $xRe $j])}]
            }
            set pRe [lindex $rowsRe $row $row]
            set pIm [lindex $rowsIm $row $row]
            set scale [expr {$pRe * $pRe + $pIm * $pIm}]
            lset xRe $row [expr {($sumRe * $pRe + $sumIm * $pIm) / $scale}]
            lset xIm $row [expr {($sumIm * $pRe - $sumRe * $pIm) / $scale}]
        }
        lappend answers [list $xRe $xIm]
    }
    return $answers
}
