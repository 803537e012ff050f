# Search for the devices from the targets

package provide ladex::search 1.0
package require ladex::size
package require ladex::operating
package require ladex::model
package require ladex::predict
package require ladex::mismatch
package require ladex::floorplan
package require ladex::wiring

namespace eval ::ladex::search {
    # Vary one name at a time in this order, then the pairs that trade
    # against each other, over the whole order up to twice
    variable order {mp_fingers m8_fingers k bleed2_units bleed1_units pair_units tail_units minload_units divider_scale cz_units}
    variable pairs {
        {k bleed2_units} {pair_units tail_units} {pair_units cz_units}
        {mp_fingers m8_fingers} {minload_units bleed1_units} {k cz_units}
        {m8_fingers k} {tail_units bleed1_units}
    }
    variable passes 2

    # Screen each candidate's phase margin at no load at the cold corners,
    # where the pole at vg lies lowest, and check every item only for the
    # candidates that come first
    variable screened {ff_m40 0 ss_m40 0}

    # Take figures this close as equal when ranking, so that a finer
    # difference of one key does not hide a real one of the next
    variable ties {rejection 0.1 pm 0.5 iq 0.2e-6 area 200}

    # Count a candidate that a rule refuses as this far past its budgets
    variable refusedScore 100.0

    # Bounds in the order the ladder tests them, cheapest first
    variable bounds {
        finger_limit "MP's finger limit"
        mirror "M8's place in the pass array"
        divider "the divider's ratio"
        pass_device "MP's VSG and gm/gds at ss, 125 C and full load"
        mp_off "MP's off current against the minimum load"
        m7_off "M7's off current against Ibleed2"
        iq_floor "the quiescent current of the mirrored branches"
        area "the outline of the floor plan"
        operating "the operating point at ss, 125 C and full load"
        rejection_min "the rejection at ss, 125 C and full load"
        psr_1m "the least rejection at 316 kHz and 1 MHz at ss, 125 C and full load"
        psr_2m "the rejection at 2 MHz at ss, 125 C and full load"
        psr_10m "the rejection at 10 MHz at ss, 125 C and full load"
        rank "ranked after the best so far"
        offset "the offset"
        clamp "the clamp with and without bias"
        iq "the quiescent current"
        pm "the phase margin with the wiring"
        gm "the gain margin with the wiring"
        pm_mismatch "the phase margin less three sigmas under mismatch"
    }

    # Screen the quiescent current at the corner sets whose points the
    # margin and the offset need anyway, where it is highest, and check it at
    # every set only for the candidates that come first
    variable quiescentSets {ff_m40 ss_m40 tt_27}

    # Supply of the low-supply items, 5% under nominal
    variable lowSupply 1.14

    # Refuse a candidate on the margin with another floor plan's wiring only
    # this far under the budget
    variable screenAllowance 5.0

    # Leaf cells whose floor plan the wiring estimate reads
    variable leaf [file join $::ladex::root layout leaf]

    # Take the mirrored branches at this share of their set current in the
    # quiescent floor, under the least that any corner set gives them
    variable floorShare 0.8
}

# Size and score one candidate, testing the cheapest bounds first
# Stop at the first bound that refuses it and name that bound. Keep every
# step's answer under the names that it reads, since neighbouring candidates
# share most of them.
proc ::ladex::search::evaluate {values tables units spreads candidate} {
    variable refusedScore
    set result [dict create candidate $candidate misses {} score 0.0 bound ""]
    set status [catch {ladder $values $tables $units $spreads $candidate result} message options]
    if {$status == 0} {
        dict set result full 1
        return $result
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "LADEX" || [lindex $code 1] ne "BOUND"} {
        return -options $options $message
    }
    lassign $code - - bound figure limit item
    dict set result bound $bound
    if {$bound eq "rank"} {
        dict set result pruned 1
        return $result
    }
    dict set result refusal $message
    if {$figure eq ""} {
        dict set result score $refusedScore
    } else {
        set sense [expr {[string match *_min $bound] || $bound in {pm gm pm_mismatch psr_1m psr_2m psr_10m} ? "low" : "high"}]
        set short [expr {$sense eq "low" ? ($limit - $figure) / abs($limit) : ($figure - $limit) / abs($limit)}]
        dict set result score [expr {max($short, 1e-6)}]
    }
    dict lappend result misses [list $bound $figure $limit $item $message]
    return $result
}

# Refuse a candidate on a named bound
proc ::ladex::search::refuse {bound message {figure ""} {limit ""} {item ""}} {
    return -code error -errorcode [list LADEX BOUND $bound $figure $limit $item] $message
}

# Run a step once for each set of the names that it reads
proc ::ladex::search::once {step key script} {
    variable memo
    set slot [list $step $key]
    if {![info exists memo($slot)]} {
        set memo($slot) [list [catch {uplevel 1 $script} answer options] $answer $options]
    }
    lassign $memo($slot) status answer options
    return -options $options $answer
}

# Give the values of some names of a design
proc ::ladex::search::pick {design names} {
    return [lmap name $names {dict get $design $name}]
}

# Run a sizing step, naming the bound of its refusal
proc ::ladex::search::step {bound script} {
    set status [catch {uplevel 1 $script} answer options]
    if {$status == 1 && [string match "refused *" $answer] && [lindex [dict get $options -errorcode] 0] ne "LADEX"} {
        refuse $bound $answer
    }
    return -options $options $answer
}

# Test the bounds of one candidate in turn and score it in full
proc ::ladex::search::ladder {values tables units spreads candidate resultName} {
    upvar 1 $resultName result
    variable floorShare
    variable quiescentSets

    # Rules of the counts alone
    set design [step divider {::ladex::size::designOf $values $candidate}]
    dict set result design $design
    dict with design {}
    if {$mp_fingers > $finger_max} {
        refuse finger_limit "refused (row pm): MP has $mp_fingers fingers, more than $finger_max"
    }
    step mirror {::ladex::size::checkMirror $mp_fingers $m8_fingers $finger_max}
    if {[catch {::ladex::floorplan::arrayRows $mp_fingers $m8_fingers} rows]} {
        refuse mirror "refused (row pm): $rows"
    }
    set current [::ladex::size::biasCurrents $design]
    set beta [step divider {::ladex::size::feedbackFactor $design}]

    # Pass device and the leakage checks, each kept by the names it reads
    set pass [once pass [pick $design {mp_fingers m8_fingers}] {
        step pass_device {::ladex::size::passDevice $design $tables}
    }]
    set pass [dict merge $pass [once off [pick $design {mp_fingers minload_units r1_units r2_units}] {
        step mp_off {::ladex::size::offCurrent $design $tables $units $pass}
    }]]
    set leak [once leak [pick $design {k}] {::ladex::size::m7Leakage $design $tables}]
    step m7_off {::ladex::size::checkLeakage $leak [dict get $current bleed2] $m7_leak_margin [expr {$vdd - $::ladex::size::m7LeakDrop}]}

    # Quiescent floor from the set currents of the mirrored branches and the divider
    set ohms [tcl::mathfunc::min {*}[lmap {name values} $units {lindex $values 0}]]
    set floor [expr {$ibias + $floorShare * ([dict get $current tail] + [dict get $current reference] \
        + [dict get $current bleed1] + [dict get $current bleed2] + $minload_units * [dict get $current unit]) \
        + $vout / (($r1_units + $r2_units) * $ohms)}]
    if {$floor > $iq_max} {
        refuse iq_floor [format "refused (row iq): the mirrored branches and the divider alone draw %.2f uA, more than %.2f uA" \
            [expr {$floor * 1e6}] [expr {$iq_max * 1e6}]] $floor $iq_max "every corner set"
    }

    # Outline with one M5 finger, the least that M5 can add
    set area [dict get [layoutFacts $design 1] area]
    if {$area > $area_max} {
        refuse area [format "refused (row area): the floor plan's outline is %.0f um2 with M5 of one finger, more than %.0f um2" \
            $area $area_max] $area $area_max "the floor plan"
    }

    # Full load at ss, 125 C, which sets M5
    if {[catch {::ladex::size::fullLoad $design $tables $units} full]} {
        refuse operating "refused (row vout_low): no operating point at ss, 125 C and full load: $full"
    }
    set third [::ladex::size::thirdStage $design $tables $full $current]
    set second [::ladex::size::secondStage $design $tables $full]
    set m5 [dict get $second m5_fingers]

    # Outline of the floor plan
    set area [dict get [layoutFacts $design $m5] area]
    dict set result area $area
    if {$area > $area_max} {
        refuse area [format "refused (row area): the floor plan's outline is %.0f um2, more than %.0f um2" $area $area_max] \
            $area $area_max "the floor plan"
    }

    # Rejection at ss, 125 C and full load
    set flat [::ladex::size::flat [dict create current $current pass $pass third $third second $second \
        divider {} quiescent {} unbiased {} units [unitValues $units]]]
    lassign [compiled $design $flat $tables ss_125 $iload_max $m5 {}] op model
    lassign [::ladex::predict::extendedPoint $model $cload $esr_low 0.01] t h gol
    set rejection [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1])) - 20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]
    dict set result rejection $rejection
    if {$rejection < $rejection_min} {
        refuse rejection_min [format "refused (row psr_1m): the rejection at ss, 125 C and full load is %.2f dB, less than %g dB" \
            $rejection $rejection_min] $rejection $rejection_min "ss_125 at full load"
    }

    # Rejection near the top of the band, at 2 MHz and at 10 MHz at the same item, both ESR values
    # Screen the band at its top decade, where the rejection falls, and
    # leave its whole sweep to the candidates that come first.
    foreach esr [list $esr_low $esr_high] {
        set figures {}
        foreach frequency {3.16e5 1e6 2e6 1e7} {
            set h [::ladex::predict::psrPoint $model $cload $esr $frequency]
            dict set figures $frequency [expr {-20 * log10(hypot([lindex $h 0], [lindex $h 1]))}]
        }
        set figures [dict create psr_min_db [expr {min([dict get $figures 3.16e5], [dict get $figures 1e6])}] \
            psr_2m_db [dict get $figures 2e6] psr_10m_db [dict get $figures 1e7]]
        foreach {bound figure limit} [list psr_1m psr_min_db $psr_1m_min psr_2m psr_2m_db $psr_2m_min psr_10m psr_10m_db $psr_10m_min] {
            set value [dict get $figures $figure]
            if {$value < $limit} {
                refuse $bound [format "refused (row %s): the rejection is %.2f dB at ss, 125 C, full load and %s, less than %g dB" \
                    $bound $value [::ladex::predict::engineering $esr Ohm] $limit] $value $limit [list ss_125 $iload_max $esr]
            }
        }
    }

    variable best
    if {[info exists best] && [dict get $best score] == 0} {
        set tie [dict get $::ladex::search::ties rejection]
        if {min($rejection, $rejection_aim) < min([dict get $best rejection], $rejection_aim) - $tie} {
            refuse rank [format "ranked out: a rejection of %.2f dB against the best's %.2f dB" $rejection [dict get $best rejection]]
        }
    }

    # Offset
    set typical [lindex [compiled $design $flat $tables tt_27 0 $m5 {}] 0]
    set offset [::ladex::mismatch::sigma $design $tables tt_27 $typical $spreads]
    dict set result offset $offset
    if {$offset > $offset_max} {
        refuse offset [format "refused (row vout_low): the offset sigma is %.3f mV, more than %.3f mV" \
            [expr {$offset * 1e3}] [expr {$offset_max * 1e3}]] $offset $offset_max tt_27
    }

    # Quiescent current and the clamp at the screened corner sets
    set unbiased [once unbiased {} {step clamp {::ladex::size::clampOff $design $tables}}]
    set quiescent [::ladex::size::quiescentPoints $design $tables $units $second $quiescentSets]
    set iq ""
    dict for {set branches} $quiescent {
        step clamp {::ladex::size::checkClampOn $set [dict get $branches cg] $vdd [dict get $branches clamp] $clamp_iq_max}
        if {$iq eq "" || [dict get $branches total] > [lindex $iq 0]} {
            set iq [list [dict get $branches total] $set]
        }
    }
    dict set result iq $iq
    if {[lindex $iq 0] > $iq_max} {
        refuse iq [format "refused (row iq): the quiescent current at %s is %.2f uA, more than %.2f uA" \
            [lindex $iq 1] [expr {[lindex $iq 0] * 1e6}] [expr {$iq_max * 1e6}]] [lindex $iq 0] $iq_max [lindex $iq 1]
    }

    # Phase margin at the screened items, first with the wiring of the best so far
    # Refuse on that screen only what lies well under the budget, since
    # another floor plan's wiring moves the margin by a few degrees, and
    # weigh the candidate's own wiring only where it would come first.
    variable screenAllowance
    set least [lindex [leastMargin $design $flat $tables $m5 [screenWiring $design $flat]] 0]
    dict set result pm $least
    if {[lindex $least 0] < $pm_min - $screenAllowance} {
        refuse pm [format "refused (row pm): the phase margin with the screening wiring is %.2f degrees at %s, less than %g" \
            [lindex $least 0] [lrange $least 1 end] $pm_min] [lindex $least 0] $pm_min [lrange $least 1 end]
    }
    if {[info exists best] && [tier $best] == 0
            && ![before [dict replace $result pm [list [expr {[lindex $least 0] + $screenAllowance}]]] $best]} {
        refuse rank "ranked out: no better than the best on rejection, margin, quiescent current and area"
    }
    set estimate [ownWiring $design $flat]
    set wiring [::ladex::wiring::stamps [dict get $estimate estimate]]
    dict set result estimate $estimate
    lassign [leastMargin $design $flat $tables $m5 $wiring] least leastGain
    dict set result pm $least
    if {[lindex $least 0] < $pm_min} {
        refuse pm [format "refused (row pm): the phase margin with the wiring is %.2f degrees at %s, less than %g" \
            [lindex $least 0] [lrange $least 1 end] $pm_min] [lindex $least 0] $pm_min [lrange $least 1 end]
    }
    dict set result gm $leastGain
    if {$leastGain ne "" && [lindex $leastGain 0] < $gm_min} {
        refuse gm [format "refused (row pm): the gain margin with the wiring is %.2f dB at %s, less than %g" \
            [lindex $leastGain 0] [lrange $leastGain 1 end] $gm_min] [lindex $leastGain 0] $gm_min [lrange $leastGain 1 end]
    }

    # Phase margin less three sigmas under mismatch, at no load and the low ESR
    # Predict the sigma only where the pole at vg lies lowest, and only for a
    # candidate that still comes before the best so far, since each sigma
    # solves the loop once for every mirror.
    variable screened
    if {[info exists best] && [tier $best] == 0 && ![before $result $best]} {
        refuse rank "ranked out: no better than the best on rejection, margin, quiescent current and area"
    }
    lassign $screened set load
    if {[catch {::ladex::mismatch::pmSigma $design $flat $tables $set $load $esr_low $spreads $wiring} sigma]} {
        refuse pm_mismatch "refused (row pm_mismatch): no margin under mismatch at [list $set $load $esr_low]: $sigma" \
            -180.0 $pm_mismatch_min [list $set $load $esr_low]
    }
    set low [expr {[dict get $sigma pm] - $pm_sigmas * [dict get $sigma sigma]}]
    set spread [list $low [dict get $sigma sigma] $set $load $esr_low]
    dict set result spread $spread
    if {$low < $pm_mismatch_min} {
        refuse pm_mismatch [format "refused (row pm_mismatch): the phase margin less %g sigmas of %.2f degrees is %.2f degrees at %s, less than %g" \
            $pm_sigmas [lindex $spread 1] $low [lrange $spread 2 end] $pm_mismatch_min] $low $pm_mismatch_min [lrange $spread 2 end]
    }

    dict set result sizing [dict create current $current pass $pass third $third second $second \
        quiescent [dict map {set branches} $quiescent {dict remove $branches cg}] unbiased $unbiased \
        divider [::ladex::size::zero $design $units $beta] units [unitValues $units]]
    dict set result wiring $wiring
    dict set result spreads $spreads
    return
}

# Give the passive units by corner set as the sizing holds them
proc ::ladex::search::unitValues {units} {
    set result {}
    dict for {name values} $units {
        lassign $values ohms farads
        dict set result $name [dict create rppd $ohms cmim $farads]
    }
    return $result
}

# Give the least phase margin of the screened items with some wiring
proc ::ladex::search::leastMargin {design flat tables m5 wiring} {
    variable screened
    set least ""
    set leastGain ""
    foreach {set load} $screened {
        lassign [compiled $design $flat $tables $set $load $m5 $wiring] op model
        foreach esr [list [dict get $design esr_low] [dict get $design esr_high]] {
            if {[catch {::ladex::predict::margin $model [dict get $design cload] $esr} figures]} {
                set figures [dict create pm_deg -180.0 gm_db -100.0]
            }
            set pm [dict get $figures pm_deg]
            if {$least eq "" || $pm < [lindex $least 0]} {
                set least [list $pm $set $load $esr]
            }
            if {[dict exists $figures gm_db] && ($leastGain eq "" || [dict get $figures gm_db] < [lindex $leastGain 0])} {
                set leastGain [list [dict get $figures gm_db] $set $load $esr]
            }
        }
    }
    return [list $least $leastGain]
}

# Give the outline of a candidate's floor plan
proc ::ladex::search::layoutFacts {design m5} {
    variable leaf
    set layout [dict merge $design [dict create m5_fingers $m5 \
        mp_rows [::ladex::floorplan::arrayRows [dict get $design mp_fingers] [dict get $design m8_fingers]]]]
    return [once layout [pick $layout $::ladex::floorplan::countKeys] {
        lassign [::ladex::floorplan::outline $layout $leaf] x0 y0 x1 y1
        dict create area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }]
}

# Estimate a candidate's wiring once for each floor plan
proc ::ladex::search::ownWiring {design flat} {
    variable leaf
    return [once wiring [pick [::ladex::netlist::layoutParameters $design $flat] $::ladex::floorplan::countKeys] {
        ::ladex::wiring::forDesign $design $flat $leaf
    }]
}

# Give the wiring that screens a candidate's phase margin
# Estimate the wiring of the best candidate so far once in each move of the
# search, or of the candidate itself while no best holds, since one estimate
# takes a few tenths of a second. The candidates that come first are checked
# with their own wiring.
proc ::ladex::search::screenWiring {design flat} {
    variable best
    variable move
    variable screen
    if {[info exists screen] && [dict get $screen move] == $move} {
        return [dict get $screen stamps]
    }
    set source [list $design $flat]
    if {[info exists best] && [tier $best] == 0 && [dict exists $best sizing]} {
        set source [list [dict get $best design] [::ladex::size::flat [dict get $best sizing]]]
    }
    if {![info exists screen] || [dict get $screen source] ne $source} {
        set estimate [dict get [ownWiring {*}$source] estimate]
        set screen [dict create source $source stamps [::ladex::wiring::stamps $estimate]]
    }
    dict set screen move $move
    return [dict get $screen stamps]
}

# Build the compiled model of one corner set and load
proc ::ladex::search::compiled {design flat tables set load m5 wiring} {
    set op [::ladex::operating::solve $design [dict create m5_fingers $m5] $tables $set $load [dict get $flat units,$set,rppd]]
    set model [::ladex::model::build $design $flat $tables $set $op $wiring]
    return [list $op [::ladex::predict::compile $model]]
}

# Tell whether a candidate comes before another
# A candidate scored in full that meets every budget comes first, then the
# rejection up to the aim, the least phase margin, the quiescent current and
# the area. A candidate ranked out on its rejection comes next. Among those
# that a bound refuses, the one that passed more bounds comes first, then the
# one nearer its budget.
proc ::ladex::search::before {a b} {
    set tierA [tier $a]
    set tierB [tier $b]
    if {$tierA != $tierB} {
        return [expr {$tierA < $tierB}]
    }
    if {$tierA == 2} {
        set depthA [depth $a]
        set depthB [depth $b]
        if {$depthA != $depthB} {
            return [expr {$depthA > $depthB}]
        }
        return [expr {[dict get $a score] < [dict get $b score]}]
    }
    set keys [expr {$tierA == 1 ? {rejection} : {rejection pm iq area}}]
    set deciding [decidingKey $a $b $keys]
    if {$deciding eq ""} {return 0}
    lassign $deciding key valueA valueB
    return [expr {$key in {rejection pm} ? $valueA > $valueB : $valueA < $valueB}]
}

# Give the first key on which two candidates differ by more than its tie, with both values
# Count the rejection only up to the aim. Give nothing when every key ties.
proc ::ladex::search::decidingKey {a b keys} {
    variable ties
    set aim [dict get [dict get $a design] rejection_aim]
    foreach key $keys {
        set valueA [lindex [dict get $a $key] 0]
        set valueB [lindex [dict get $b $key] 0]
        if {$key eq "rejection"} {
            set valueA [expr {min($valueA, $aim)}]
            set valueB [expr {min($valueB, $aim)}]
        }
        if {abs($valueA - $valueB) > [dict get $ties $key]} {
            return [list $key $valueA $valueB]
        }
    }
    return ""
}

# Give a candidate's tier: 0 scored in full and within budget, 1 ranked out, 2 refused
proc ::ladex::search::tier {result} {
    if {[dict get $result score] > 0} {return 2}
    if {[dict exists $result pruned]} {return 1}
    return 0
}

# Give how far up the ladder of bounds a refused candidate came
proc ::ladex::search::depth {result} {
    variable bounds
    return [lsearch -exact [dict keys $bounds] [dict get $result bound]]
}

# Sort candidates, first the best
proc ::ladex::search::rank {results} {
    return [lsort -command [list apply {{a b} {
        if {[::ladex::search::before $a $b]} {return -1}
        if {[::ladex::search::before $b $a]} {return 1}
        return 0
    }}] $results]
}

# Search around the best candidate so far
# The evaluator takes a candidate and gives its result. Start from the middle
# of each name's values. In each pass, vary each name alone over its values,
# then each pair of names over both their values, and keep any candidate that
# comes before the best so far. Give every candidate tried, best first.
proc ::ladex::search::run {grid evaluator} {
    variable order
    variable pairs
    variable passes
    variable best
    variable memo
    variable move
    variable screen
    unset -nocomplain best memo screen
    set move 0
    set tried {}
    set names {}
    foreach name [concat $order [dict keys $grid]] {
        if {[dict exists $grid $name] && $name ni $names} {lappend names $name}
    }
    set incumbent {}
    foreach name $names {
        set list [dict get $grid $name]
        dict set incumbent $name [lindex $list [expr {[llength $list] / 2}]]
    }
    set best [visit $evaluator $incumbent tried]

    # List the moves of one pass, single names first
    set moves [lmap name $names {list $name}]
    foreach pair $pairs {
        lassign $pair first second
        if {[dict exists $grid $first] && [dict exists $grid $second]
                && [llength [dict get $grid $first]] > 1 && [llength [dict get $grid $second]] > 1} {
            lappend moves $pair
        }
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set moved 0
        foreach varied $moves {
            incr move
            foreach candidate [neighbours $grid $incumbent $varied] {
                set result [visit $evaluator $candidate tried]
                if {[before $result $best]} {
                    set best $result
                    set moved 1
                }
            }
            set incumbent [dict get $best candidate]
        }
        if {!$moved} break
    }
    return [rank [dict values $tried]]
}

# Evaluate a candidate once, keeping its result under its values
proc ::ladex::search::visit {evaluator candidate triedName} {
    upvar 1 $triedName tried
    set key [lsort -stride 2 -index 0 $candidate]
    if {![dict exists $tried $key]} {
        dict set tried $key [{*}$evaluator $candidate]
    }
    return [dict get $tried $key]
}

# List the candidates that vary one or two names of the incumbent over their values
proc ::ladex::search::neighbours {grid incumbent move} {
    set candidates [list $incumbent]
    foreach name $move {
        set next {}
        foreach candidate $candidates {
            foreach value [dict get $grid $name] {
                lappend next [dict replace $candidate $name $value]
            }
        }
        set candidates $next
    }
    return $candidates
}

# Check a candidate at every corner set, load and ESR
# Give the worst phase margin and the rejection figures of every item, the
# figures of each row that the prediction covers, and the rejection at full
# load with the supply 5% low at 125 C.
proc ::ladex::search::verify {result tables} {
    variable lowSupply
    set design [dict get $result design]
    set sizing [dict get $result sizing]
    set wiring [dict get $result wiring]
    dict with design {}
    set flat [::ladex::size::flat $sizing]
    set m5 [dict get $sizing second m5_fingers]
    set items {}
    set perSet {}
    set models {}

    # Margins at every item first, stopping at the first under the budget
    foreach set [dict keys $::ladex::kit::sets] {
        foreach load [::ladex::predict::loads $design] {
            lassign [compiled $design $flat $tables $set $load $m5 $wiring] op model
            dict set models [list $set $load] $model
            if {$load == $iload_max} {
                set pass [::ladex::gmid::table $tables $set pmos $finger_width]
                set vsg [expr {$vdd - [dict get $op vg]}]
                set vsd [expr {$vdd - [dict get $op vout]}]
                set vdss [::ladex::gmid::lookup $pass vdss $mp_length $vsg $vsd 0]
                dict set perSet $set headroom [expr {$vsd - $vdss}]
            }
            foreach esr [list $esr_low $esr_high] {
                if {[catch {::ladex::predict::margin $model $cload $esr 5} figures]} {
                    set figures [dict create pm_deg -180.0 ugf_hz 0.0]
                }
                dict set items [list $set $load $esr] $figures
                if {[dict get $figures pm_deg] < $pm_min} {
                    return [dict create items $items failed pm]
                }
                if {[dict exists $figures gm_db] && [dict get $figures gm_db] < $gm_min} {
                    return [dict create items $items failed gm]
                }
            }
        }
    }

    # Rejection at every item
    dict for {item figures} $items {
        lassign $item set load esr
        set figures [dict merge $figures [rejections [dict get $models [list $set $load]] $cload $esr]]
        dict set items $item $figures
        if {$load == $iload_max && $esr == $esr_low} {
            dict set perSet $set t_dc_db [dict get $figures t_dc_db]
            dict set perSet $set g_ol_dc_db [dict get $figures g_ol_dc_db]
        }
    }

    # Supply 5% low at 125 C and full load
    set low {}
    set lowDesign [dict replace $design vdd $lowSupply]
    foreach set {ss_125 ff_125} {
        if {[catch {compiled $lowDesign $flat $tables $set $iload_max $m5 $wiring} answer]} {
            dict set low $set failed $answer
            continue
        }
        lassign $answer op model
        foreach esr [list $esr_low $esr_high] {
            dict set low [list $set $iload_max $esr] [rejections $model $cload $esr]
        }
    }
    return [dict create items $items sets $perSet low_supply $low]
}

# Give the rejection figures of one item from its compiled model
proc ::ladex::search::rejections {model cload esr} {
    set band {}
    for {set step 0} {$step <= 24} {incr step} {lappend band [expr {10.0 ** ($step / 4.0)}]}
    set rejection {}
    foreach frequency [concat 0.01 $band 2e6 1e7] {
        lassign [::ladex::predict::extendedPoint $model $cload $esr $frequency] t h gol
        dict set rejection $frequency [expr {-20 * log10(hypot([lindex $h 0], [lindex $h 1]))}]
        if {$frequency == 0.01} {
            set tDb [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1]))}]
            set golDb [expr {20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]
        }
    }
    return [dict create psr_dc_db [dict get $rejection 1.0] psr_1m_db [dict get $rejection 1000000.0] \
        psr_2m_db [dict get $rejection 2e6] psr_10m_db [dict get $rejection 1e7] \
        psr_min_db [tcl::mathfunc::min {*}[lmap f $band {dict get $rejection $f}]] t_dc_db $tDb g_ol_dc_db $golDb]
}

# Give the worst item of one figure, least or greatest, over items that pass a filter
proc ::ladex::search::worst {items figure sense filter} {
    set best ""
    dict for {item figures} $items {
        lassign $item set load esr
        if {![apply [list {set load esr} $filter] $set $load $esr] || ![dict exists $figures $figure]} continue
        set value [dict get $figures $figure]
        if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $item]
        }
    }
    return $best
}

# Check the ranked candidates in turn and keep the first two that hold everywhere
# Check the quiescent current at every corner set, which the ladder screens
# at three, and every item's margin. Stop with the budget, the item and the
# best figure of any candidate when none holds.
proc ::ladex::search::choose {ranked tables units} {
    set chosen ""
    set runner ""
    set failures {}
    foreach result $ranked {
        if {[tier $result] != 0} break
        set design [dict get $result design]
        set second [dict get $result sizing second]
        if {[catch {::ladex::size::quiescent $design $tables $units $second} quiescent]} {
            lappend failures [list iq_max $quiescent "every corner set"]
            continue
        }
        dict set result sizing quiescent $quiescent
        set iq ""
        dict for {set branches} $quiescent {
            if {$iq eq "" || [dict get $branches total] > [lindex $iq 0]} {
                set iq [list [dict get $branches total] $set]
            }
        }
        dict set result iq $iq
        set checked [verify $result $tables]
        set least [worst [dict get $checked items] pm_deg least {expr 1}]
        if {[dict exists $checked failed]} {
            if {[dict get $checked failed] eq "gm"} {
                set gain [worst [dict get $checked items] gm_db least {expr 1}]
                lappend failures [list gm_min [lindex $gain 0] [lindex $gain 1]]
            } else {
                lappend failures [list pm_min [lindex $least 0] [lindex $least 1]]
            }
            continue
        }
        set rejection [expr {[dict get $checked sets ss_125 t_dc_db] - [dict get $checked sets ss_125 g_ol_dc_db]}]
        if {[lindex $least 0] < [dict get $design pm_min]} {
            lappend failures [list pm_min [lindex $least 0] [lindex $least 1]]
            continue
        }
        if {$rejection < [dict get $design rejection_min]} {
            lappend failures [list rejection_min $rejection "ss_125 at full load"]
            continue
        }
        set full [dict get $design iload_max]
        set band [worst [dict get $checked items] psr_min_db least "expr {\$load == $full}"]
        set high [worst [dict get $checked items] psr_10m_db least "expr {\$load == 0 || \$load == $full}"]
        if {[lindex $band 0] < [dict get $design psr_1m_min]} {
            lappend failures [list psr_1m_min [lindex $band 0] [lindex $band 1]]
            continue
        }
        set middle [worst [dict get $checked items] psr_2m_db least "expr {\$load == $full}"]
        if {[lindex $middle 0] < [dict get $design psr_2m_min]} {
            lappend failures [list psr_2m_min [lindex $middle 0] [lindex $middle 1]]
            continue
        }
        if {[lindex $high 0] < [dict get $design psr_10m_min]} {
            lappend failures [list psr_10m_min [lindex $high 0] [lindex $high 1]]
            continue
        }
        dict set result checked $checked
        if {$chosen eq ""} {
            set chosen $result
        } else {
            set runner $result
            break
        }
    }
    if {$chosen eq ""} {
        error [unmet $ranked $failures]
    }
    return [list $chosen $runner]
}

# Name the budget that no candidate met, its item and the best figure reached
proc ::ladex::search::unmet {ranked failures} {
    if {[llength $failures]} {
        lassign [lindex $failures 0] budget figure item
        return [format "no candidate meets %s at every item: the best checked reaches %.2f at %s" $budget $figure $item]
    }
    set top [lindex $ranked 0]
    if {[dict exists $top refusal]} {
        set reached [expr {[dict exists $top rejection] ? [format "; it rejects %.2f dB at ss_125 and full load" [dict get $top rejection]] : ""}]
        return "no candidate passes the sizing's rules, the nearest: [dict get $top refusal]$reached"
    }
    lassign [lindex [dict get $top misses] 0] budget
    set best ""
    foreach result $ranked {
        foreach miss [dict get $result misses] {
            lassign $miss name figure limit item
            if {$name ne $budget} continue
            set better [expr {$best eq "" || ([string match *_min $budget] ? $figure > [lindex $best 0] : $figure < [lindex $best 0])}]
            if {$better} {set best [list $figure $item $limit]}
        }
    }
    lassign $best figure item limit
    return [format "no candidate meets %s (%g): the best reaches %.4g at %s" $budget $limit $figure $item]
}

# Describe a candidate's searched values
proc ::ladex::search::describe {result} {
    variable order
    set names [lsearch -all -inline -exact -not [concat $order [dict keys [dict get $result candidate]]] ""]
    set shown {}
    foreach name $names {
        if {$name in $shown || ![dict exists $result candidate $name]} continue
        lappend shown $name
    }
    return [join [lmap name $shown {format "%s %s" $name [dict get $result candidate $name]}] ", "]
}

# Name what stops each searched count going one step further either way
# Past the end of its range, evaluate the next step as well, so that the
# report tells a range that holds the count back from a bound that would.
# Hold the chosen candidate as the best meanwhile, so that a ranking names
# the figures on which a neighbour falls behind it.
proc ::ladex::search::stops {chosen grid evaluator triedName} {
    upvar 1 $triedName tried
    variable best
    set best $chosen
    set result {}
    dict for {name values} $grid {
        if {[llength $values] < 2} continue
        set value [dict get $chosen candidate $name]
        set position [lsearch -exact $values $value]
        set step [expr {[lindex $values 1] - [lindex $values 0]}]
        foreach direction {down up} {
            set next [expr {$direction eq "down" ? $position - 1 : $position + 1}]
            if {$next >= 0 && $next < [llength $values]} {
                set neighbour [dict replace [dict get $chosen candidate] $name [lindex $values $next]]
                set other [visit $evaluator $neighbour tried]

                # Rank a neighbour that an earlier best ranked out against the chosen one
                set inside checked
                if {[dict get $other bound] eq "rank"} {
                    set other [{*}$evaluator $neighbour]
                    set inside ranked
                }
                dict set result $name $direction [list [lindex $values $next] [stopReason $chosen $other $inside]]
                continue
            }
            set beyond [expr {$direction eq "down" ? $value - $step : $value + $step}]
            if {$beyond < 0} {
                dict set result $name $direction [list "" "the range, which starts at $value; no count lies below"]
                continue
            }
            set other [{*}$evaluator [dict replace [dict get $chosen candidate] $name $beyond]]
            dict set result $name $direction [list $beyond "the range, which ends at $value; beyond it [stopReason $chosen $other beyond]"]
        }
    }
    return $result
}

# Say why a neighbour of the chosen candidate lost to it
# A neighbour that ranks higher lost at the check of every item, or the
# search ranked it out against an earlier best on a screen; past the end of
# a range it is the range that holds it back.
proc ::ladex::search::stopReason {chosen other {where checked}} {
    variable bounds
    if {[dict get $other bound] ne "" && [dict get $other bound] ne "rank"} {
        return "[dict get $other bound] ([dict get $bounds [dict get $other bound]])"
    }
    if {[dict get $other bound] eq "rank" && ![dict exists $other pm]} {
        return [format "rank (a rejection of %.2f dB)" [dict get $other rejection]]
    }
    set deciding [decidingKey $other $chosen {rejection pm iq area}]
    if {$deciding eq ""} {
        return "rank (a tie on every key)"
    }
    lassign $deciding key theirs mine
    lassign [dict get {rejection {dB 1} pm {degrees 1} iq {uA 1e6} area {um2 1}} $key] unit scale
    set figures [format "%s %.4g %s against %.4g" $key [expr {$theirs * $scale}] $unit [expr {$mine * $scale}]]
    if {![before $other $chosen]} {
        return "rank ($figures)"
    }
    switch -- $where {
        checked {return "the check at every item, though it ranks higher ($figures)"}
        ranked {return "nothing here, as it ranks higher ($figures); the search ranked it out against an earlier best"}
        default {return "nothing, as it would rank higher ($figures)"}
    }
}

# Format the search's part of the report
proc ::ladex::search::report {chosen runner ranked seconds stops} {
    variable bounds
    set count [llength $ranked]
    set design [dict get $chosen design]
    set checked [dict get $chosen checked]
    set items [dict get $checked items]
    set full [dict get $design iload_max]
    set scored [llength [lsearch -all -exact [lmap result $ranked {dict exists $result full}] 1]]
    set lines [list "Search" [format "%d candidates considered in %.1f s, the cheapest bounds first, %d scored in full" \
        $count $seconds $scored]]
    lappend lines [format "Ranked by the rejection up to its aim of %g dB, then the least phase margin, the quiescent current and the area" \
        [dict get $design rejection_aim]]
    lappend lines "" [format "%-14s %8s  %s" bound refused "what it holds"]
    set refused {}
    foreach result $ranked {
        if {[dict get $result bound] ne ""} {dict incr refused [dict get $result bound]}
    }
    dict for {bound text} $bounds {
        lappend lines [format "%-14s %8d  %s" $bound [expr {[dict exists $refused $bound] ? [dict get $refused $bound] : 0}] $text]
    }
    lappend lines [format "%-14s %8d  %s" "scored in full" $scored "every bound met"]

    lappend lines "" "Chosen: [describe $chosen]"
    lassign [dict get $chosen spread] low sigma
    lappend lines [format "  rejection %.2f dB at ss_125 and full load, least phase margin %.1f degrees with the wiring, %.1f less three sigmas of %.2f, least gain margin %s, quiescent %.2f uA, offset sigma %.3f mV, outline %.0f um2" \
        [dict get $chosen rejection] [lindex [dict get $chosen pm] 0] $low $sigma \
        [expr {[llength [dict get $chosen gm]] ? [format "%.1f dB" [lindex [dict get $chosen gm] 0]] : "none"}] \
        [expr {[lindex [dict get $chosen iq] 0] * 1e6}] [expr {[dict get $chosen offset] * 1e3}] [dict get $chosen area]]
    if {$runner ne ""} {
        lappend lines "Runner-up: [describe $runner]"
        lappend lines [format "  rejection %.2f dB, least phase margin %.1f degrees, quiescent %.2f uA, offset sigma %.3f mV, outline %.0f um2" \
            [dict get $runner rejection] [lindex [dict get $runner pm] 0] [expr {[lindex [dict get $runner iq] 0] * 1e6}] \
            [expr {[dict get $runner offset] * 1e3}] [dict get $runner area]]
        set differ {}
        dict for {name mine} [dict get $chosen candidate] {
            set theirs [dict get $runner candidate $name]
            if {$mine != $theirs} {lappend differ "$name $mine against $theirs"}
        }
        lappend lines "  They differ in [join $differ {, }]."
    } else {
        lappend lines "Runner-up: none of the other candidates holds at every item"
    }

    # What stops each count
    lappend lines "" "What stops each count one step further"
    lappend lines [format "%-14s %6s  %s" count chosen "down, then up"]
    dict for {name ways} $stops {
        lassign [dict get $ways down] downValue downReason
        lassign [dict get $ways up] upValue upReason
        lappend lines [format "%-14s %6s  %s: %s" $name [dict get $chosen candidate $name] \
            [expr {$downValue eq "" ? "none" : $downValue}] $downReason]
        lappend lines [format "%-14s %6s  %s: %s" "" "" $upValue $upReason]
    }

    # Candidates that reject more than the chosen one, and why they lost
    lappend lines "" "Candidates that reject more, with the budget each misses"
    set more {}
    foreach result $ranked {
        if {[dict get $result bound] in {"" rank} || ![dict exists $result rejection]} continue
        if {[dict get $result rejection] <= [dict get $chosen rejection]} continue
        lappend more $result
    }
    set more [lsort -command [list apply {{a b} {
        set difference [expr {[dict get $b rejection] - [dict get $a rejection]}]
        expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}
    }}] $more]
    if {![llength $more]} {lappend lines "  none"}
    foreach result [lrange $more 0 4] {
        set missed [lmap miss [dict get $result misses] {
            lassign $miss name figure limit item message
            expr {$figure eq "" ? "$name: $message" : [format "%s %.4g against %g at %s" $name $figure $limit $item]}
        }]
        lappend lines [format "  %.2f dB: %s; misses %s" [dict get $result rejection] [describe $result] [join $missed {, }]]
    }

    # Predicted rows at every item
    lappend lines "" "Predicted worst figures, extended form, at the five corner sets"
    lappend lines [format "%-14s %10s %-40s %10s" row figure item budget]
    set name {{item} {
        lassign $item set load esr
        format "%s, %s load, %s ESR" $set [::ladex::predict::engineering $load A] [::ladex::predict::engineering $esr Ohm]
    }}
    foreach {row figure sense filter budget} [list \
        pm pm_deg least {expr 1} "[dict get $design pm_min] degrees" \
        gm gm_db least {expr 1} "[dict get $design gm_min] dB" \
        psr_1m psr_min_db least "expr {\$load == $full}" "" \
        psr_10m psr_10m_db least "expr {\$load == 0 || \$load == $full}" "" \
        psr_dc_paper psr_dc_db least "expr {\$load == $full}" "" \
        psr_2m_paper psr_2m_db least "expr {\$load == $full}" "" \
        psr_10m_paper psr_10m_db least "expr {\$load == $full}" ""] {
        lassign [worst $items $figure $sense $filter] value item
        if {$value eq ""} {
            lappend lines [format "%-14s %10s %-40s %10s" $row none "the phase stays over -180 degrees" $budget]
            continue
        }
        lappend lines [format "%-14s %10.2f %-40s %10s" $row $value [apply $name $item] $budget]
    }
    lappend lines [format "%-14s %10.2f %-40s %10s" iq [expr {[lindex [dict get $chosen iq] 0] * 1e6}] "[lindex [dict get $chosen iq] 1], no load (uA)" \
        "[expr {[dict get $design iq_max] * 1e6}] uA"]
    lappend lines [format "%-14s %10.3f %-40s %10s" offset [expr {[dict get $chosen offset] * 1e3}] "sigma of VOUT at tt_27 (mV)" \
        "[expr {[dict get $design offset_max] * 1e3}] mV"]
    lappend lines "The undershoot, line step and start-up rows are not predicted."

    # Rejection with the supply 5% low
    variable lowSupply
    lappend lines "" [format "Rejection at full load with VDD at %.2f V and 125 C (dB)" $lowSupply]
    lappend lines [format "%-8s %8s %10s %10s %10s" set ESR psr_dc psr_1m psr_10m]
    dict for {item figures} [dict get $checked low_supply] {
        if {[dict exists $figures failed]} {
            lappend lines [format "%-8s no operating point: %s" $item [dict get $figures failed]]
            continue
        }
        lassign $item set load esr
        lappend lines [format "%-8s %8s %10.2f %10.2f %10.2f" $set [::ladex::predict::engineering $esr Ohm] \
            [dict get $figures psr_dc_db] [dict get $figures psr_min_db] [dict get $figures psr_10m_db]]
    }

    # Loop gain, open-loop supply gain and MP's headroom at full load
    lappend lines "" "At full load and 10 mOhm, per corner set"
    lappend lines [format "%-8s %8s %8s %9s %14s" set T_dB G_ol_dB T-G_ol VSD-VDSS_mV]
    dict for {set values} [dict get $checked sets] {
        lappend lines [format "%-8s %8.1f %8.1f %9.1f %14.1f" $set [dict get $values t_dc_db] [dict get $values g_ol_dc_db] \
            [expr {[dict get $values t_dc_db] - [dict get $values g_ol_dc_db]}] [expr {[dict get $values headroom] * 1e3}]]
    }
    return [join $lines \n]
}
