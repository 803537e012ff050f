# Search for the devices from the targets

package provide ladex::search 1.0
package require ladex::size
package require ladex::operating
package require ladex::model
package require ladex::predict
package require ladex::mismatch

namespace eval ::ladex::search {
    # Vary one name at a time in this order, over the whole order twice
    variable order {m8_fingers k pair_units tail_units bleed2_units minload_units mp_fingers divider_scale cz_units}
    variable passes 2

    # Screen each candidate's phase margin at no load at the cold corners,
    # where the pole at vg lies lowest, and check every item only for the
    # candidates that come first
    variable screened {ff_m40 0 ss_m40 0}

    # Take figures this close as equal when ranking, so that a finer
    # difference of one key does not hide a real one of the next
    variable ties {rejection 0.1 pm 0.5 iq 0.2e-6 area 200}

    # Count a refused candidate as this far past its budgets
    variable refusedScore 100.0

    # Areas of the drawn leaf cells in um2, from the sign-off run, and the
    # share added for wiring between them
    variable leafArea {pass_finger 17.4 mirror_unit 24.8 cmim_unit 449.44 rppd_unit 43.571 small_finger 6.0}
    variable wiring 1.5
}

# Estimate the area of a sizing from its leaf cells
# Count the devices that have no drawn leaf cell yet, M5, M6, M7, the
# switches and the clamp's pull-down, as small fingers.
proc ::ladex::search::area {design m5} {
    variable leafArea
    variable wiring
    dict with design {}
    set units [expr {$bias_units + $tail_units + $bleed1_units + 2 * $reference_units + $bleed2_units \
        + $minload_units + $clamp_pullup_units + 4 * $pair_units}]
    set small [expr {$m5 + $k + 1 + 5 + $clamp_stack}]
    set drawn [expr {($mp_fingers + $m8_fingers) * [dict get $leafArea pass_finger] \
        + $units * [dict get $leafArea mirror_unit] + $cz_units * [dict get $leafArea cmim_unit] \
        + ($r1_units + $r2_units) * [dict get $leafArea rppd_unit] + $small * [dict get $leafArea small_finger]}]
    return [expr {$drawn * $wiring}]
}

# Build the compiled model of one corner set and load
proc ::ladex::search::compiled {design flat tables set load m5} {
    set op [::ladex::operating::solve $design [dict create m5_fingers $m5] $tables $set $load [dict get $flat units,$set,rppd]]
    set model [::ladex::model::build $design $flat $tables $set $op]
    return [list $op [::ladex::predict::compile $model]]
}

# Evaluate one candidate on the screened items
# Give its design, sizing and figures, the budgets it misses with their
# items, and a score of how far it lies past them.
proc ::ladex::search::evaluate {values tables units spreads candidate} {
    variable screened
    variable refusedScore
    set result [dict create candidate $candidate misses {} score 0.0]
    if {[catch {
        set design [::ladex::size::designOf $values $candidate]
        set sizing [::ladex::size::size $design $tables $units]
    } message]} {
        dict set result refusal $message
        dict set result score $refusedScore
        dict lappend result misses [list refusal $message]
        return $result
    }
    dict with design {}
    set flat [::ladex::size::flat $sizing]
    set m5 [dict get $sizing second m5_fingers]
    dict set result design $design
    dict set result sizing $sizing

    # Rejection at ss, 125 C and full load, as T less G_ol at the lowest frequency
    lassign [compiled $design $flat $tables ss_125 $iload_max $m5] op model
    lassign [::ladex::predict::extendedPoint $model $cload $esr_low 0.01] t h gol
    set rejection [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1])) - 20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]
    dict set result rejection $rejection

    # Phase margin at the screened items
    set least ""
    foreach {set load} $screened {
        lassign [compiled $design $flat $tables $set $load $m5] op model
        foreach esr [list $esr_low $esr_high] {
            if {[catch {::ladex::predict::margin $model $cload $esr} figures]} {
                set pm -180.0
            } else {
                set pm [dict get $figures pm_deg]
            }
            if {$least eq "" || $pm < [lindex $least 0]} {
                set least [list $pm $set $load $esr]
            }
        }
    }
    dict set result pm $least

    # Quiescent current, offset and area
    set iq ""
    dict for {set branches} [dict get $sizing quiescent] {
        if {$iq eq "" || [dict get $branches total] > [lindex $iq 0]} {
            set iq [list [dict get $branches total] $set]
        }
    }
    dict set result iq $iq
    set typical [lindex [compiled $design $flat $tables tt_27 0 $m5] 0]
    dict set result offset [::ladex::mismatch::sigma $design $tables tt_27 $typical $spreads]
    dict set result area [area $design $m5]

    # Weigh the budgets
    set score 0.0
    foreach {name figure limit sense item} [list \
        rejection_min $rejection $rejection_min low "ss_125 at full load" \
        pm_min [lindex $least 0] $pm_min low [lrange $least 1 end] \
        iq_max [lindex $iq 0] $iq_max high [lindex $iq 1] \
        offset_max [dict get $result offset] $offset_max high tt_27 \
        area_max [dict get $result area] $area_max high "the estimate"] {
        set short [expr {$sense eq "low" ? ($limit - $figure) / abs($limit) : ($figure - $limit) / abs($limit)}]
        if {$short > 0} {
            set score [expr {$score + $short}]
            dict lappend result misses [list $name $figure $limit $item]
        }
    }
    dict set result score $score
    return $result
}

# Tell whether a candidate comes before another
# A candidate that meets every budget comes first, then the rejection up to
# the aim, the least phase margin, the quiescent current and the area. Among
# those that miss, the one nearer its budgets comes first.
proc ::ladex::search::before {a b} {
    set scoreA [dict get $a score]
    set scoreB [dict get $b score]
    if {$scoreA > 0 || $scoreB > 0} {
        return [expr {$scoreA < $scoreB}]
    }
    variable ties
    set aim [dict get [dict get $a design] rejection_aim]
    foreach {key sense} {rejection high pm high iq low area low} {
        set valueA [lindex [dict get $a $key] 0]
        set valueB [lindex [dict get $b $key] 0]
        if {$key eq "rejection"} {
            set valueA [expr {min($valueA, $aim)}]
            set valueB [expr {min($valueB, $aim)}]
        }
        if {abs($valueA - $valueB) <= [dict get $ties $key]} continue
        return [expr {$sense eq "high" ? $valueA > $valueB : $valueA < $valueB}]
    }
    return 0
}

# Sort candidates, first the best
proc ::ladex::search::rank {results} {
    return [lsort -command [list apply {{a b} {
        if {[::ladex::search::before $a $b]} {return -1}
        if {[::ladex::search::before $b $a]} {return 1}
        return 0
    }}] $results]
}

# Search by varying one name at a time around the best candidate so far
# The evaluator takes a candidate and gives its result. Start from the middle
# of each name's values, go through the names in order, and keep any value
# that comes before the best so far. Give every candidate tried, best first.
proc ::ladex::search::run {grid evaluator} {
    variable order
    variable passes
    set tried {}
    set evaluate {{evaluator candidate} {
        upvar tried tried
        set key [lsort -stride 2 -index 0 $candidate]
        if {![dict exists $tried $key]} {
            dict set tried $key [{*}$evaluator $candidate]
        }
        dict get $tried $key
    }}
    set names {}
    foreach name [concat $order [dict keys $grid]] {
        if {[dict exists $grid $name] && $name ni $names} {lappend names $name}
    }
    set incumbent {}
    foreach name $names {
        set list [dict get $grid $name]
        dict set incumbent $name [lindex $list [expr {[llength $list] / 2}]]
    }
    set best [apply $evaluate $evaluator $incumbent]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set moved 0
        foreach name $names {
            foreach value [dict get $grid $name] {
                set result [apply $evaluate $evaluator [dict replace $incumbent $name $value]]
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

# Check a candidate at every corner set, load and ESR
# Give the worst phase margin and the rejection figures of every item, and
# the figures of each row that the prediction covers.
proc ::ladex::search::verify {result tables} {
    set design [dict get $result design]
    set sizing [dict get $result sizing]
    dict with design {}
    set flat [::ladex::size::flat $sizing]
    set m5 [dict get $sizing second m5_fingers]
    set items {}
    set perSet {}
    set band {}
    for {set step 0} {$step <= 24} {incr step} {lappend band [expr {10.0 ** ($step / 4.0)}]}
    foreach set [dict keys $::ladex::kit::sets] {
        foreach load [::ladex::predict::loads $design] {
            lassign [compiled $design $flat $tables $set $load $m5] op model
            if {$load == $iload_max} {
                set pass [::ladex::gmid::table $tables $set pmos $finger_width]
                set vsg [expr {$vdd - [dict get $op vg]}]
                set vsd [expr {$vdd - [dict get $op vout]}]
                set vdss [::ladex::gmid::lookup $pass vdss $mp_length $vsg $vsd 0]
                dict set perSet $set headroom [expr {$vsd - $vdss}]
            }
            foreach esr [list $esr_low $esr_high] {
                set item [list $set $load $esr]
                if {[catch {::ladex::predict::margin $model $cload $esr 5} figures]} {
                    set figures [dict create pm_deg -180.0 ugf_hz 0.0]
                }
                set rejection {}
                foreach frequency [concat 0.01 $band 2e6 1e7] {
                    lassign [::ladex::predict::extendedPoint $model $cload $esr $frequency] t h gol
                    dict set rejection $frequency [expr {-20 * log10(hypot([lindex $h 0], [lindex $h 1]))}]
                    if {$frequency == 0.01} {
                        set tDb [expr {20 * log10(hypot([lindex $t 0], [lindex $t 1]))}]
                        set golDb [expr {20 * log10(hypot([lindex $gol 0], [lindex $gol 1]))}]
                    }
                }
                dict set figures psr_dc_db [dict get $rejection 1.0]
                dict set figures psr_1m_db [dict get $rejection 1000000.0]
                dict set figures psr_2m_db [dict get $rejection 2e6]
                dict set figures psr_10m_db [dict get $rejection 1e7]
                dict set figures psr_min_db [tcl::mathfunc::min {*}[lmap f $band {dict get $rejection $f}]]
                dict set figures t_dc_db $tDb
                dict set figures g_ol_dc_db $golDb
                dict set items $item $figures
                if {$load == $iload_max && $esr == $esr_low} {
                    dict set perSet $set t_dc_db $tDb
                    dict set perSet $set g_ol_dc_db $golDb
                }
            }
        }
    }
    return [dict create items $items sets $perSet]
}

# Give the worst item of one figure, least or greatest, over items that pass a filter
proc ::ladex::search::worst {items figure sense filter} {
    set best ""
    dict for {item figures} $items {
        lassign $item set load esr
        if {![apply [list {set load esr} $filter] $set $load $esr]} continue
        set value [dict get $figures $figure]
        if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $item]
        }
    }
    return $best
}

# Check the ranked candidates in turn and keep the first two that hold everywhere
# Stop with the budget, the item and the best figure of any candidate when
# none holds.
proc ::ladex::search::choose {ranked tables} {
    set chosen ""
    set runner ""
    set failures {}
    foreach result $ranked {
        if {[dict get $result score] > 0} break
        set checked [verify $result $tables]
        set design [dict get $result design]
        set least [worst [dict get $checked items] pm_deg least {expr 1}]
        set rejection [expr {[dict get $checked sets ss_125 t_dc_db] - [dict get $checked sets ss_125 g_ol_dc_db]}]
        if {[lindex $least 0] < [dict get $design pm_min]} {
            lappend failures [list pm_min [lindex $least 0] [lindex $least 1]]
            continue
        }
        if {$rejection < [dict get $design rejection_min]} {
            lappend failures [list rejection_min $rejection "ss_125 at full load"]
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
        return "no candidate passes the sizing's rules, the nearest: [dict get $top refusal]"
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
    return [join [lmap name $order {format "%s %s" $name [dict get $result candidate $name]}] ", "]
}

# Format the search's part of the report
proc ::ladex::search::report {chosen runner ranked seconds} {
    set count [llength $ranked]
    set design [dict get $chosen design]
    set checked [dict get $chosen checked]
    set items [dict get $checked items]
    set full [dict get $design iload_max]
    set lines [list "Search" [format "%d candidates in %.1f s, ranked by the rejection up to its aim of %g dB, then the least phase margin, the quiescent current and the area" \
        $count $seconds [dict get $design rejection_aim]]]
    lappend lines "Chosen: [describe $chosen]"
    lappend lines [format "  rejection %.2f dB at ss_125 and full load, least phase margin %.1f degrees, quiescent %.2f uA, offset sigma %.3f mV, area %.0f um2 (estimate)" \
        [dict get $chosen rejection] [lindex [dict get $chosen pm] 0] [expr {[lindex [dict get $chosen iq] 0] * 1e6}] \
        [expr {[dict get $chosen offset] * 1e3}] [dict get $chosen area]]
    if {$runner ne ""} {
        lappend lines "Runner-up: [describe $runner]"
        lappend lines [format "  rejection %.2f dB, least phase margin %.1f degrees, quiescent %.2f uA, offset sigma %.3f mV, area %.0f um2" \
            [dict get $runner rejection] [lindex [dict get $runner pm] 0] [expr {[lindex [dict get $runner iq] 0] * 1e6}] \
            [expr {[dict get $runner offset] * 1e3}] [dict get $runner area]]
        set differ {}
        foreach name $::ladex::search::order {
            set mine [dict get $chosen candidate $name]
            set theirs [dict get $runner candidate $name]
            if {$mine != $theirs} {lappend differ "$name $mine against $theirs"}
        }
        lappend lines "  They differ in [join $differ {, }]."
    } else {
        lappend lines "Runner-up: none of the other candidates holds at every item"
    }

    # Candidates that reject more than the chosen one, and why they lost
    lappend lines "" "Candidates that reject more, with the budget each misses"
    set more {}
    foreach result $ranked {
        if {[dict exists $result refusal] || [dict get $result score] == 0} continue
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
            lassign $miss name figure limit item
            format "%s %.4g against %g at %s" $name $figure $limit $item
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
        psr_1m psr_min_db least "expr {\$load == $full}" "" \
        psr_10m psr_10m_db least "expr {\$load == 0 || \$load == $full}" "" \
        psr_dc_paper psr_dc_db least "expr {\$load == $full}" "" \
        psr_2m_paper psr_2m_db least "expr {\$load == $full}" "" \
        psr_10m_paper psr_10m_db least "expr {\$load == $full}" ""] {
        lassign [worst $items $figure $sense $filter] value item
        lappend lines [format "%-14s %10.2f %-40s %10s" $row $value [apply $name $item] $budget]
    }
    lappend lines [format "%-14s %10.2f %-40s %10s" iq [expr {[lindex [dict get $chosen iq] 0] * 1e6}] "[lindex [dict get $chosen iq] 1], no load (uA)" \
        "[expr {[dict get $design iq_max] * 1e6}] uA"]
    lappend lines [format "%-14s %10.3f %-40s %10s" offset [expr {[dict get $chosen offset] * 1e3}] "sigma of VOUT at tt_27 (mV)" \
        "[expr {[dict get $design offset_max] * 1e3}] mV"]
    lappend lines "The undershoot, line step and start-up rows are not predicted."

    # Loop gain, open-loop supply gain and MP's headroom at full load
    lappend lines "" "At full load and 10 mOhm, per corner set"
    lappend lines [format "%-8s %8s %8s %9s %14s" set T_dB G_ol_dB T-G_ol VSD-VDSS_mV]
    dict for {set values} [dict get $checked sets] {
        lappend lines [format "%-8s %8.1f %8.1f %9.1f %14.1f" $set [dict get $values t_dc_db] [dict get $values g_ol_dc_db] \
            [expr {[dict get $values t_dc_db] - [dict get $values g_ol_dc_db]}] [expr {[dict get $values headroom] * 1e3}]]
    }
    return [join $lines \n]
}
