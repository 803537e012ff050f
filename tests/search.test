# Search for the devices

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::search

# Give a made-up result of one candidate from a table of figures
# Each entry gives the rejection in dB, the least phase margin in degrees,
# the quiescent current in uA and how far the candidate lies past its
# budgets, zero where it meets them all.
proc madeUpResult {table candidate} {
    set key [list [dict get $candidate a] [dict get $candidate b]]
    lassign [dict get $table $key] rejection pm iq score
    return [dict create candidate $candidate design {rejection_aim 49} score $score bound "" \
        rejection $rejection pm [list $pm] iq [list [expr {$iq * 1e-6}]] area [list 1000.0] misses {}]
}

# Give a made-up result that a bound refused
proc refusedResult {candidate bound score} {
    return [dict create candidate $candidate design {rejection_aim 49} score $score bound $bound misses {}]
}

# Two names of three values each. Starting from a = 2, b = 2, the search
# first moves a to 3, where the rejection is highest, then b to 1, where the
# phase margin is highest among equal rejections. Worked out from the table, the best is
# a = 3, b = 1: the most rejection, up to the 49 dB aim, and then the most
# margin. a = 1, b = 3 rejects more but misses a budget.
set table {
    {1 1} {44 60 40 0}   {1 2} {45 58 40 0}   {1 3} {52 40 40 0.2}
    {2 1} {45 62 40 0}   {2 2} {46 55 40 0}   {2 3} {47 50 40 0}
    {3 1} {48 61 40 0}   {3 2} {48 57 40 0}   {3 3} {48 52 41 0}
}

test search-1.1 "the search over a made-up table finds the best candidate worked out from the table, a = 3 and b = 1" -body {
    set ranked [::ladex::search::run {a {1 2 3} b {1 2 3}} [list madeUpResult $table]]
    puts "  [llength $ranked] candidates tried"
    dict get [lindex $ranked 0] candidate
} -result {a 3 b 1}

test search-1.2 "of two candidates of equal rejection, the larger least margin comes first, given second" -body {
    set low [madeUpResult {{1 1} {46 55 40 0}} {a 1 b 1}]
    set high [madeUpResult {{2 2} {46 60 40 0}} {a 2 b 2}]
    dict get [lindex [::ladex::search::rank [list $low $high]] 0] candidate
} -result {a 2 b 2}

test search-1.3 "of two candidates of equal rejection, the larger least margin comes first, given first" -body {
    set low [madeUpResult {{1 1} {46 55 40 0}} {a 1 b 1}]
    set high [madeUpResult {{2 2} {46 60 40 0}} {a 2 b 2}]
    dict get [lindex [::ladex::search::rank [list $high $low]] 0] candidate
} -result {a 2 b 2}

test search-1.4 "a rejection past the aim counts as the aim, so the margin decides" -body {
    set far [madeUpResult {{1 1} {55 52 40 0}} {a 1 b 1}]
    set near [madeUpResult {{2 2} {50 58 40 0}} {a 2 b 2}]
    dict get [lindex [::ladex::search::rank [list $far $near]] 0] candidate
} -result {a 2 b 2}

test search-1.5 "a candidate that meets its budgets comes before one that rejects more but misses" -body {
    set missing [madeUpResult {{1 1} {52 40 40 0.2}} {a 1 b 1}]
    set meeting [madeUpResult {{2 2} {44 60 40 0}} {a 2 b 2}]
    list [dict get [lindex [::ladex::search::rank [list $missing $meeting]] 0] candidate] \
        [dict get [lindex [::ladex::search::rank [list $meeting $missing]] 0] candidate]
} -result {{a 2 b 2} {a 2 b 2}}

test search-1.6 "when every candidate misses, the message names the budget and the best figure any reached" -body {
    set first [dict create candidate {a 1} design {rejection_aim 49} score 0.1 \
        misses {{pm_min 44.0 50 {ff_m40 0 0.01}}}]
    set second [dict create candidate {a 2} design {rejection_aim 49} score 0.3 \
        misses {{pm_min 47.5 50 {ss_m40 0 0.01}}}]
    ::ladex::search::unmet [list $first $second] {}
} -result "no candidate meets pm_min (50): the best reaches 47.5 at ss_m40 0 0.01"

test search-1.7 "of two refused candidates, the one that passed more bounds comes first, in either order" -body {
    set shallow [refusedResult {a 1} area 0.001]
    set deep [refusedResult {a 2} pm 0.3]
    list [dict get [lindex [::ladex::search::rank [list $shallow $deep]] 0] candidate] \
        [dict get [lindex [::ladex::search::rank [list $deep $shallow]] 0] candidate]
} -result {{a 2} {a 2}}

test search-1.8 "of two candidates refused by one bound, the one nearer its budget comes first, in either order" -body {
    set far [refusedResult {a 1} pm 0.2]
    set near [refusedResult {a 2} pm 0.05]
    list [dict get [lindex [::ladex::search::rank [list $far $near]] 0] candidate] \
        [dict get [lindex [::ladex::search::rank [list $near $far]] 0] candidate]
} -result {{a 2} {a 2}}

test search-1.9 "a candidate ranked out comes after one scored in full and before one refused" -body {
    set scored [madeUpResult {{1 1} {44 60 40 0}} {a 1 b 1}]
    set pruned [dict merge [madeUpResult {{2 2} {48 0 40 0}} {a 2 b 2}] {bound rank pruned 1}]
    set refused [refusedResult {a 3 b 3} pm 0.01]
    lmap result [::ladex::search::rank [list $refused $pruned $scored]] {dict get $result candidate}
} -result {{a 1 b 1} {a 2 b 2} {a 3 b 3}}

# What stops each count
# The made-up table rises in a, so its best lies at the top of a's range, and
# the step past the range is refused by a bound.
proc edgeResult {candidate} {
    set a [dict get $candidate a]
    if {$a > 3} {
        return [refusedResult $candidate area 0.1]
    }
    return [dict create candidate $candidate design {rejection_aim 49} score 0.0 bound "" \
        rejection [expr {40.0 + $a}] pm {60.0} iq {40e-6} area {1000.0} misses {}]
}

test search-2.1 "the report of a best candidate at the top of its range names the range and the bound past it" -body {
    set grid {a {1 2 3}}
    set ranked [::ladex::search::run $grid edgeResult]
    set chosen [lindex $ranked 0]
    set tried {}
    set stops [::ladex::search::stops $chosen $grid edgeResult tried]
    puts "  chosen [dict get $chosen candidate], up: [dict get $stops a up]"
    list [dict get $chosen candidate] [dict get $stops a up]
} -result {{a 3} {4 {the range, which ends at 3; beyond it area (the outline of the floor plan)}}}

test search-2.2 "the report names the key on which a neighbour inside the range ranks lower" -body {
    set grid {a {1 2 3}}
    set chosen [edgeResult {a 3}]
    set tried {}
    lindex [dict get [::ladex::search::stops $chosen $grid edgeResult tried] a down] 1
} -result {rank (rejection 42 dB against 43)}

test search-2.3 "the report of a best candidate at the foot of a range that starts at zero says no count lies below" -body {
    set tried {}
    set chosen [edgeResult {a 0}]
    lindex [dict get [::ladex::search::stops $chosen {a {0 2}} edgeResult tried] a down] 1
} -result {the range, which starts at 0; no count lies below}

cleanupTests
