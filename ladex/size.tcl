# Regulator sizing

package provide ladex::size 1.0
package require ladex::gmid
package require ladex::kit
package require ladex::operating
package require ladex::output

namespace eval ::ladex::size {
    variable targets {
        vdd vout vref ibias iload_max cload esr_low esr_high
        iq_max pm_min pm_mismatch_min gm_min rejection_min rejection_aim psr_1m_min psr_2m_min psr_10m_min offset_max area_max clamp_iq_max mp_gm_gds_min
    }
    variable fixed {
        finger_width mp_length unit_width unit_length m5_length m6_width m6_length
        clamp_width clamp_length switch_length finger_max vg_headroom m7_leak_margin pm_sigmas
        bias_units reference_units clamp_pullup_units clamp_stack
    }
    variable searched {
        m8_fingers k pair_units tail_units bleed1_units bleed2_units minload_units mp_fingers divider_scale cz_units
    }
    variable counts {
        finger_max mp_fingers m8_fingers k pair_units tail_units bleed2_units minload_units divider_scale cz_units
        bias_units reference_units bleed1_units clamp_pullup_units clamp_stack
    }
    variable minLoadRatio 3

    # Unit of each name given with one, every other name being a count or a ratio
    variable units {
        vdd V vout V vref V ibias A iload_max A cload F esr_low Ohm esr_high Ohm
        iq_max A pm_min deg pm_mismatch_min deg gm_min dB rejection_min dB rejection_aim dB psr_1m_min dB psr_2m_min dB psr_10m_min dB offset_max V area_max um2 clamp_iq_max A
        finger_width um mp_length um unit_width um unit_length um m5_length um m6_width um m6_length um
        clamp_width um clamp_length um switch_length um vg_headroom V
    }

    # Quantities that must be more than zero, by unit
    variable positive {A "a current" V "a voltage" F "a capacitance" Ohm "a resistance" um "a length" um2 "an area"}

    # Finger widths of the devices, each with tables of its own
    variable widthKeys {finger_width unit_width m6_width clamp_width}

    # Keys that a sizing file gives the netlist writer
    variable netlistKeys {
        finger_width mp_length unit_width unit_length m5_length m6_width m6_length clamp_width clamp_length
        switch_length bias_units reference_units bleed1_units clamp_pullup_units clamp_stack
        m8_fingers k pair_units tail_units bleed2_units minload_units mp_fingers r1_units r2_units cz_units
    }

    # Hold M7's drain 0.1 V under VDD in the leakage check. That is where vg
    # sits while MP is off, and the leakage grows with the drain voltage.
    variable m7LeakDrop 0.1

    # Hold cg within 0.1 V of VDD with the bias present, and under 0.1 V without it
    variable clampMargin 0.1

    # Units in the spread run, and the gate and drain voltages of its MOS units
    variable spreadCount 400
    variable spreadBias {0.45 0.5}

    # Gate and drain voltages of the pass and third-stage fingers in the
    # spread run, near those of M8 and M6 at no load
    variable fingerBias {0.3 0.3}
}

# Read the design file in a safe interpreter
# Give a dictionary of the fixed values and one of the values each searched
# name may take. A name given both a range and a choice keeps the choice,
# which must lie in the range.
proc ::ladex::size::readDesign {path} {
    variable targets
    variable fixed
    variable searched
    set ::ladex::size::recorded {}
    set ::ladex::size::inherited {}
    set ::ladex::size::folder [file dirname $path]
    readLines $path 1
    set values {}
    set grid {}
    foreach {slot entry} $::ladex::size::recorded {
        lassign $entry kind value
        if {$kind ne "range"} {dict set values [lindex [split $slot ,] 0] $value}
    }
    foreach key [concat $targets $fixed] {
        if {![dict exists $values $key]} {
            error "$path gives no value for '$key'"
        }
    }
    foreach key $searched {
        set choice [expr {[dict exists $::ladex::size::recorded $key,choice] ? [lindex [dict get $::ladex::size::recorded $key,choice] 1] : ""}]
        set range [expr {[dict exists $::ladex::size::recorded $key,range] ? [lindex [dict get $::ladex::size::recorded $key,range] 1] : ""}]
        if {$choice eq "" && $range eq ""} {
            error "$path gives no value or range for '$key'"
        }
        if {$range ne ""} {
            lassign $range low high step
            if {$choice ne "" && ($choice < $low || $choice > $high)} {
                error "$path fixes $key at $choice, outside its range $low to $high"
            }
        }
        if {$choice ne ""} {
            dict set grid $key [list $choice]
            dict unset values $key
        } else {
            set list {}
            for {set value $low} {$value <= $high} {incr value $step} {lappend list $value}
            dict set grid $key $list
        }
    }
    return [dict create values $values grid $grid]
}

# Run the lines of one design file in a safe interpreter
# Run one command at a time, so that a refusal names its line. A refusal
# from a base file already names that file's line and passes through. Only
# the outer file may start from a base.
proc ::ladex::size::readLines {path outer} {
    if {![file exists $path]} {
        error "no design file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    foreach kind {target choice range} {
        interp alias $reader $kind {} ::ladex::size::record $kind
    }
    if {$outer} {
        interp alias $reader base {} ::ladex::size::base
    }
    set command ""
    set number 0
    set status 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {set first $number}
        append command $line \n
        if {![info complete $command]} continue
        set status [catch {$reader eval $command} message options]
        if {$status} break
        set command ""
    }
    if {!$status && [string trim $command] ne ""} {
        set status [catch {$reader eval $command} message options]
    }
    interp delete $reader
    if {$status && [dict get $options -errorcode] eq {LADEX DESIGN}} {
        return -options $options $message
    }
    if {$status} {
        return -code error -errorcode {LADEX DESIGN} "$path line $first: $message"
    }
}

# Record one line of the design file
proc ::ladex::size::record {kind name args} {
    variable targets
    variable fixed
    variable searched
    variable counts
    set known [expr {$kind eq "target" ? $targets : [concat $fixed $searched]}]
    if {$kind eq "range"} {set known $searched}
    if {$name ni $known} {
        error "unknown $kind '$name'"
    }
    if {$kind eq "range"} {
        if {[llength $args] != 3} {
            error "range $name needs a least value, a largest value and a step"
        }
        foreach value $args {
            if {![string is integer -strict $value] || $value < 0} {
                error "range $name is '[join $args]', not three whole numbers"
            }
        }
        lassign $args low high step
        if {$low > $high || $step < 1} {
            error "range $name runs from $low to $high by $step, which holds no value"
        }
        set value $args
    } else {
        lassign $args value
        if {![string is double -strict $value]} {
            error "$kind $name is '$value', not a number"
        }
        if {$name in $counts && ![string is integer -strict $value]} {
            error "$kind $name is '$value', not a whole number"
        }
        checkUnit $kind $name $value [lrange $args 1 end]
    }
    set slot [expr {$kind eq "target" ? $name : "$name,$kind"}]
    if {[dict exists $::ladex::size::recorded $slot]} {
        if {$slot ni $::ladex::size::inherited} {
            error "$kind $name is given twice"
        }
        set ::ladex::size::inherited [lsearch -all -inline -exact -not $::ladex::size::inherited $slot]
    }
    dict set ::ladex::size::recorded $slot [list $kind $value]
}

# Refuse a unit other than the name's own, and a quantity that must be positive but is not
proc ::ladex::size::checkUnit {kind name value words} {
    variable units
    variable positive
    set unit [expr {[dict exists $units $name] ? [dict get $units $name] : ""}]
    if {[llength $words] > 1} {
        error "$kind $name has '[join $words]' after its value, more than one unit"
    }
    set given [lindex $words 0]
    if {$unit eq "" && $given ne ""} {
        error "$kind $name is a count or a ratio and takes no unit, not '$given'"
    }
    if {$unit ne "" && $given eq ""} {
        error "$kind $name gives no unit, but its unit is $unit"
    }
    if {$given ne $unit} {
        error "$kind $name is given in $given, but its unit is $unit"
    }
    if {[dict exists $positive $unit] && $value <= 0} {
        error "$kind $name is $value $unit, but [dict get $positive $unit] must be more than zero"
    }
}

# Start from another design file, whose lines the later ones may replace once
proc ::ladex::size::base {file} {
    if {[llength $::ladex::size::recorded]} {
        error "base must come before every other line"
    }
    set path [file join $::ladex::size::folder $file]
    if {![file exists $path]} {
        error "no base design file $path"
    }
    readLines $path 0
    set ::ladex::size::inherited [dict keys $::ladex::size::recorded]
}

# List the finger widths whose tables a design reads
proc ::ladex::size::widths {values} {
    variable widthKeys
    return [lsort -real -unique [lmap key $widthKeys {dict get $values $key}]]
}

# Give the flat design of one candidate, with the divider's units
# Split the divider in the smallest whole ratio that sets the output.
proc ::ladex::size::designOf {values candidate} {
    set design [dict merge $values $candidate]
    set beta [expr {[dict get $design vref] / [dict get $design vout]}]
    for {set total 2} {$total <= 20} {incr total} {
        set lower [expr {round($beta * $total)}]
        if {abs(double($lower) / $total - $beta) < 1e-6} break
    }
    if {$total > 20} {
        error "refused (row vout_low): no divider of 20 units or fewer gives VREF / VOUT = [format %.4f $beta]"
    }
    set scale [dict get $design divider_scale]
    dict set design r1_units [expr {($total - $lower) * $scale}]
    dict set design r2_units [expr {$lower * $scale}]
    return $design
}

# Refuse a pass device that leaks too much for the minimum load
proc ::ladex::size::checkOffCurrent {offCurrent minLoad} {
    variable minLoadRatio
    if {$minLoad < $minLoadRatio * $offCurrent} {
        error [format "refused (row vout_high): MP's off current at ff, 125 C is %.3g uA, more than 1/%g of the minimum load of %.3g uA at VOUT" \
            [expr {$offCurrent * 1e6}] $minLoadRatio [expr {$minLoad * 1e6}]]
    }
}

# Refuse a pass device that cannot carry the full load well
proc ::ladex::size::checkPassDevice {vsg vsgMax gmGds gmGdsMin dropout} {
    if {$vsg eq "" || $vsg > $vsgMax} {
        set shown [expr {$vsg eq "" ? "more than the table reaches" : [format "%.3f V" $vsg]}]
        error [format "refused (row vout_low): MP needs a VSG of %s at ss, 125 C and full load with %.2f V across it, more than the %.3f V that the amplifier can give" \
            $shown $dropout $vsgMax]
    }
    if {$gmGds < $gmGdsMin} {
        error [format "refused (row psr_1m): MP's gm/gds at ss, 125 C and full load with %.2f V across it is %.2f, less than %.2f" \
            $dropout $gmGds $gmGdsMin]
    }
}

# Refuse a mirror ratio that the pass array cannot hold
proc ::ladex::size::checkMirror {mpFingers m8Fingers fingerMax} {
    if {$mpFingers > $fingerMax} {
        error "refused (row pm): MP has $mpFingers fingers, more than $fingerMax"
    }
    if {$m8Fingers < 2 || $m8Fingers % 2} {
        error "refused (fault diode_half): M8 has $m8Fingers fingers, not an even number of at least two"
    }
    if {$mpFingers % $m8Fingers} {
        error "refused (row pm): MP's $mpFingers fingers are no whole multiple of M8's $m8Fingers"
    }
}

# Refuse an M7 whose leakage takes over the bleed into vg
proc ::ladex::size::checkLeakage {leak bleed margin drain} {
    if {$leak * $margin > $bleed} {
        error [format "refused (row vout_high): M7 leaks %.3g uA at ff, 125 C with n2 at 0 V and %.2f V on its drain, more than 1/%g of Ibleed2 (%.3g uA), so MP would turn on at no load" \
            [expr {$leak * 1e6}] $drain $margin [expr {$bleed * 1e6}]]
    }
}

# Refuse a clamp that is not off with the bias present
proc ::ladex::size::checkClampOn {corner cg vdd current limit} {
    variable clampMargin
    if {$cg < $vdd - $clampMargin} {
        error [format "refused (row vout_low): the clamp's gate sits at %.3f V at %s with the bias present, more than %.2f V under VDD, so its switches conduct" \
            $cg $corner $clampMargin]
    }
    if {$current > $limit} {
        error [format "refused (row iq): the clamp draws %.3g uA at %s, more than %.3g uA" \
            [expr {$current * 1e6}] $corner [expr {$limit * 1e6}]]
    }
}

# Refuse a clamp that does not turn on without the bias
proc ::ladex::size::checkClampOff {corner down up} {
    variable clampMargin
    if {$down <= $up} {
        error [format "refused (row vout_nobias): without bias at %s the clamp's pull-down sinks %.3g uA with its gate node at %.2f V, no more than the %.3g uA that MCP sources, so the clamp stays off" \
            $corner [expr {$down * 1e6}] $clampMargin [expr {$up * 1e6}]]
    }
}

# Refuse a quiescent current over budget
proc ::ladex::size::checkQuiescent {corner total limit} {
    if {$total > $limit} {
        error [format "refused (row iq): the quiescent current at %s is %.2f uA, more than %.2f uA" \
            $corner [expr {$total * 1e6}] [expr {$limit * 1e6}]]
    }
}

# Measure the passive units at each corner set with ngspice
proc ::ladex::size::passives {folder} {
    set rppd [::ladex::kit::unitParameters rppd]
    set cmim [::ladex::kit::unitParameters cmim]
    set result {}
    foreach {name entry} $::ladex::kit::sets {
        lassign $entry process temp corner
        set run [file join $folder passives_$name]
        file delete -force $run
        set deck [join [list "passive units $name" \
            ".lib cornerRES.lib res_$corner" ".lib cornerCAP.lib cap_$corner" ".temp $temp" \
            "vr a 0 1" "xr a 0 0 rppd $rppd" \
            "vc c 0 dc 0 ac 1" "xc c 0 cap_cmim $cmim" \
            ".control" "op" "print 1/(-i(vr))" "ac lin 1 1meg 1meg" \
            "print -imag(i(vc))/(2*pi*1e6)" ".endc" ".end"] \n]
        set output [::ladex::kit::ngspice $run $deck]
        if {![regexp -line {^1/\(-i\(vr\)\)\s*=\s*(\S+)} $output -> ohms]
                || ![regexp -line {^-imag\(i\(vc\)\)/\(2\*pi\*1e6\)\s*=\s*(\S+)} $output -> farads]} {
            error "no unit values in the ngspice output for $name"
        }
        dict set result $name [list $ohms $farads]
    }
    return $result
}

# Measure the spread of the units under the kit's mismatch models at tt
# Place many separate units in one deck, each drawing its own sample, and
# give the relative spread of their currents: rppd units with 1 V across,
# nMOS and pMOS mirror units at a bias near that of the pair and its load,
# and the fingers of the pass device and of M6 and M7 near their bias at no
# load. The deck uses a fixed seed.
proc ::ladex::size::spreads {design folder} {
    variable spreadCount
    variable spreadBias
    variable fingerBias
    dict with design {}
    set rppd [::ladex::kit::unitParameters rppd]
    set unit "w=${unit_width}u l=${unit_length}u ng=1"
    set pass "w=${finger_width}u l=${mp_length}u ng=1"
    set third "w=${m6_width}u l=${m6_length}u ng=1"
    lassign $spreadBias vgs vds
    lassign $fingerBias fingerVgs fingerVds
    set lines [list "unit spreads" ".lib cornerMOSlv.lib mos_tt_mismatch" ".lib cornerRES.lib res_typ_mismatch" \
        ".option seed=1" ".temp 27" "vr a 0 1" "vn gn 0 $vgs" "vdn dn 0 $vds" "vs s 0 $vdd" \
        "vp gp 0 [expr {$vdd - $vgs}]" "vdp dp 0 [expr {$vdd - $vds}]" \
        "vfp gf 0 [expr {$vdd - $fingerVgs}]" "vdf df 0 [expr {$vdd - $fingerVds}]" \
        "vtn gt 0 $fingerVgs" "vdt dt 0 $fingerVds"]
    for {set i 1} {$i <= $spreadCount} {incr i} {
        lappend lines "vra$i a ra$i 0" "xr$i ra$i 0 0 rppd $rppd" \
            "vna$i dn na$i 0" "xn$i na$i gn 0 0 sg13_lv_nmos $unit" \
            "vpa$i pa$i dp 0" "xp$i pa$i gp s s sg13_lv_pmos $unit"
    }

    # Place the fingers after the units, which then keep their draws
    for {set i 1} {$i <= $spreadCount} {incr i} {
        lappend lines "vfa$i fa$i df 0" "xf$i fa$i gf s s sg13_lv_pmos $pass" \
            "vta$i dt ta$i 0" "xt$i ta$i gt 0 0 sg13_lv_nmos $third"
    }
    lappend lines ".control" "op"
    foreach kind {ra na pa fa ta} {
        for {set i 1} {$i <= $spreadCount} {incr i} {lappend lines "print i(v$kind$i)"}
    }
    lappend lines ".endc" ".end"
    set run [file join $folder spreads]
    file delete -force $run
    set output [::ladex::kit::ngspice $run [join $lines \n]]
    set result [dict create vgs $vgs vds $vds finger_vgs $fingerVgs finger_vds $fingerVds count $spreadCount]
    foreach {kind name} {ra rppd na nmos pa pmos fa pass ta third} {
        set values [lmap {- value} [regexp -all -inline -line "^i\\(v$kind\\d+\\) = (\\S+)" $output] {expr {abs($value)}}]
        if {[llength $values] != $spreadCount} {
            error "the spread run printed [llength $values] $name currents, not $spreadCount"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($spreadCount)}]
        set sum 0.0
        foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
        dict set result $name [expr {sqrt($sum / ($spreadCount - 1)) / $mean}]
    }
    return $result
}

# Set the bias currents from IBIAS in mirror units
proc ::ladex::size::biasCurrents {design} {
    dict with design {}
    set unit [expr {$ibias / $bias_units}]
    set reference [expr {$reference_units * $unit}]
    return [dict create unit $unit tail [expr {$tail_units * $unit}] bleed1 [expr {$bleed1_units * $unit}] \
        reference $reference bleed2 [expr {$bleed2_units * $reference / $reference_units}]]
}

# Check that the divider sets the output voltage
proc ::ladex::size::feedbackFactor {design} {
    dict with design {}
    set beta [expr {double($r2_units) / ($r1_units + $r2_units)}]
    if {abs($vref / $beta - $vout) > 1e-3 * $vout} {
        error [format "refused (row vout_low): the divider gives %.4f V, not the %.4f V output" [expr {$vref / $beta}] $vout]
    }
    return $beta
}

# Find MP's VSG and gm/gds at full load, ss, 125 C
proc ::ladex::size::passDevice {design tables} {
    dict with design {}
    checkMirror $mp_fingers $m8_fingers $finger_max
    set dropout [expr {$vdd - $vout}]
    set mpWidth [expr {$mp_fingers * $finger_width}]
    set pmos [::ladex::gmid::table $tables ss_125 pmos $finger_width]
    if {[catch {::ladex::gmid::solve $pmos id [expr {$iload_max / $mpWidth}] $mp_length $dropout 0} vsg]} {
        set vsg ""
        set gmGds 0
    } else {
        lassign [::ladex::gmid::lookup $pmos {gm gds} $mp_length $vsg $dropout 0] gm gds
        set gmGds [expr {$gm / $gds}]
    }
    checkPassDevice $vsg [expr {$vdd - $vg_headroom}] $gmGds $mp_gm_gds_min $dropout
    return [dict create fingers $mp_fingers width $mpWidth ratio [expr {$mp_fingers / $m8_fingers}] \
        vsg_full $vsg gm_gds $gmGds]
}

# Hold MP's off current at ff, 125 C against the minimum load
proc ::ladex::size::offCurrent {design tables units pass} {
    dict with design {}
    lassign [dict get $units ff_125] ohms
    set minLoad [expr {$vout / (($r1_units + $r2_units) * $ohms)}]
    if {$minload_units > 0} {
        set vb [::ladex::operating::biasVoltage $design $tables ff_125]
        set unitN [::ladex::gmid::table $tables ff_125 nmos $unit_width]
        set minLoad [expr {$minLoad + [::ladex::operating::current $unitN [expr {$minload_units * $unit_width}] $unit_length $vb $vout]}]
    }
    set density [::ladex::gmid::lookup [::ladex::gmid::table $tables ff_125 pmos $finger_width] id $mp_length 0 [expr {$vdd - $vout}] 0]
    set off [expr {[dict get $pass width] * $density}]
    checkOffCurrent $off $minLoad
    return [dict create off_ff_125 $off min_load_ff_125 $minLoad]
}

# Solve the full-load point at ss, 125 C, with v1 at the level of M3
proc ::ladex::size::fullLoad {design tables units} {
    lassign [dict get $units ss_125] ohms
    return [::ladex::operating::solve $design {} $tables ss_125 [dict get $design iload_max] $ohms]
}

# Give M7's leakage at ff, 125 C with its gate at 0 V
proc ::ladex::size::m7Leakage {design tables} {
    variable m7LeakDrop
    dict with design {}
    set drain [expr {$vdd - $m7LeakDrop}]
    return [expr {$k * $m6_width * [::ladex::gmid::lookup [::ladex::gmid::table $tables ff_125 nmos $m6_width] id $m6_length 0 $drain 0]}]
}

# Report the third stage at full load and check M7's leakage
proc ::ladex::size::thirdStage {design tables full current} {
    variable m7LeakDrop
    dict with design {}
    set leak [m7Leakage $design $tables]
    checkLeakage $leak [dict get $current bleed2] $m7_leak_margin [expr {$vdd - $m7LeakDrop}]
    return [dict create m7_width [expr {$k * $m6_width}] vgs7_full [dict get $full n2] vsg8_full [expr {$vdd - [dict get $full vg]}] \
        i8_full [dict get $full m8] i7_full [dict get $full m7] leak_ff_125 $leak]
}

# Size M5 so that its VSG at full load equals that of the M3 diode
proc ::ladex::size::secondStage {design tables full} {
    dict with design {}
    set vsg3 [dict get $full vsg3]
    set unitTable [::ladex::gmid::table $tables ss_125 pmos $unit_width]
    set density [::ladex::gmid::lookup $unitTable id $m5_length $vsg3 [expr {$vdd - [dict get $full n2]}] 0]
    set m5Width [expr {[dict get $full m5] / $density}]
    return [dict create vsg3 $vsg3 m5_width $m5Width m5_fingers [expr {max(1, round($m5Width / $unit_width))}] \
        i6_full [dict get $full m6] i5_full [dict get $full m5]]
}

# Sum the quiescent current branch by branch at every corner set
proc ::ladex::size::quiescent {design tables units second} {
    set result {}
    dict for {name branches} [quiescentPoints $design $tables $units $second] {
        checkClampOn $name [dict get $branches cg] [dict get $design vdd] [dict get $branches clamp] [dict get $design clamp_iq_max]
        checkQuiescent $name [dict get $branches total] [dict get $design iq_max]
        dict set result $name [dict remove $branches cg]
    }
    return $result
}

# Solve the point at no load at some corner sets and give its branches and the clamp's gate
proc ::ladex::size::quiescentPoints {design tables units second {sets ""}} {
    if {$sets eq ""} {set sets [dict keys $::ladex::kit::sets]}
    set result {}
    foreach name $sets {
        lassign [dict get $units $name] ohms
        set op [::ladex::operating::solve $design $second $tables $name 0 $ohms]
        dict set result $name [dict create bias [dict get $design ibias] tail [dict get $op tail] \
            reference [dict get $op reference] third [dict get $op m7] second [dict get $op m5] \
            clamp [dict get $op clamp] minload [dict get $op minload] divider [dict get $op divider] \
            pass [dict get $op mp] total [dict get $op supply] cg [dict get $op cg]]
    }
    return $result
}

# Weigh the clamp without bias at every corner set
proc ::ladex::size::clampOff {design tables} {
    variable clampMargin
    set result {}
    foreach name [dict keys $::ladex::kit::sets] {
        set weights [::ladex::operating::unbiasedClamp $design $tables $name $clampMargin]
        checkClampOff $name [dict get $weights down] [dict get $weights up]
        dict set result $name $weights
    }
    return $result
}

# Place the zero of CZ with R1 at tt
proc ::ladex::size::zero {design units beta} {
    dict with design {}
    lassign [dict get $units tt_27] ohms farads
    set r1 [expr {$r1_units * $ohms}]
    set r2 [expr {$r2_units * $ohms}]
    set cz [expr {$cz_units * $farads}]
    set twoPi [expr {2 * acos(-1)}]
    return [dict create r1 $r1 r2 $r2 beta $beta cz $cz \
        zero [expr {1.0 / ($twoPi * $r1 * $cz)}] \
        pole [expr {1.0 / ($twoPi * ($r1 * $r2 / ($r1 + $r2)) * $cz)}]]
}

# Size the regulator step by step
proc ::ladex::size::size {design tables units} {
    set current [biasCurrents $design]
    set beta [feedbackFactor $design]
    set pass [passDevice $design $tables]
    set pass [dict merge $pass [offCurrent $design $tables $units $pass]]
    set full [fullLoad $design $tables $units]
    set third [thirdStage $design $tables $full $current]
    set second [secondStage $design $tables $full]
    set quiescent [quiescent $design $tables $units $second]
    set unbiased [clampOff $design $tables]
    set divider [zero $design $units $beta]
    set unitValues {}
    dict for {name values} $units {
        lassign $values ohms farads
        dict set unitValues $name [dict create rppd $ohms cmim $farads]
    }
    return [dict create current $current pass $pass third $third second $second \
        quiescent $quiescent unbiased $unbiased divider $divider units $unitValues]
}

# Flatten the sizing into the keys of sizing.tcl
proc ::ladex::size::flat {sizing} {
    set result {}
    foreach group {current pass third second divider} {
        dict for {key value} [dict get $sizing $group] {
            dict set result $group,$key $value
        }
    }
    foreach group {quiescent unbiased units} {
        dict for {name values} [dict get $sizing $group] {
            dict for {key value} $values {
                dict set result $group,$name,$key $value
            }
        }
    }
    return $result
}

# Write the sizing as Tcl, the report as text and the wiring estimate
proc ::ladex::size::write {design sizing report folder source wiring} {
    set lines [list "# Regulator sizing, written by ladex size from [file tail $source]" ""]
    lappend lines "# Design values, the searched ones as chosen"
    foreach key [lsort [dict keys $design]] {
        lappend lines "set design($key) [dict get $design $key]"
    }
    set titles {
        current "Bias currents" pass "Pass device" third "Third stage" second "Second stage"
        divider "Divider and zero" quiescent "Quiescent current per corner set"
        unbiased "Clamp without bias per corner set" units "Passive units per corner set"
    }
    set group ""
    dict for {key value} [flat $sizing] {
        set first [lindex [split $key ,] 0]
        if {$first ne $group} {
            set group $first
            lappend lines "" "# [dict get $titles $group]"
        }
        lappend lines "set sizing($key) [format %.6g $value]"
    }
    ::ladex::output::writeFiles [list \
        [file join $folder sizing_report.txt] "$report\n" \
        [file join $folder wiring.tcl] [::ladex::wiring::text $wiring $source] \
        [file join $folder sizing.tcl] "[join $lines \n]\n"]
}

# Format the report
proc ::ladex::size::report {design sizing} {
    set lines {}
    set pass [dict get $sizing pass]
    set third [dict get $sizing third]
    set second [dict get $sizing second]
    set current [dict get $sizing current]
    set divider [dict get $sizing divider]
    set micro {value {format %.3g [expr {$value * 1e6}]}}
    set dropout [expr {[dict get $design vdd] - [dict get $design vout]}]
    lappend lines "Regulator sizing" ""
    lappend lines [format "MP: %d fingers of %g um at L = %g um, %.0f um in all" \
        [dict get $pass fingers] [dict get $design finger_width] [dict get $design mp_length] [dict get $pass width]]
    lappend lines [format "N = %d with M8 of %d fingers, K = %g" [dict get $pass ratio] [dict get $design m8_fingers] [dict get $design k]]
    lappend lines [format "MP at ss, 125 C, full load, %.2f V across: VSG %.3f V, gm/gds %.2f" \
        $dropout [dict get $pass vsg_full] [dict get $pass gm_gds]]
    lappend lines [format "MP off current at ff, 125 C: %s uA against a minimum load of %s uA" \
        [apply $micro [dict get $pass off_ff_125]] [apply $micro [dict get $pass min_load_ff_125]]]
    lappend lines [format "M7: %.2f um at L = %g um, VGS %.3f V at ss, 125 C and full load, leaks %s uA at ff, 125 C" \
        [dict get $third m7_width] [dict get $design m6_length] [dict get $third vgs7_full] [apply $micro [dict get $third leak_ff_125]]]
    lappend lines [format "M5: %d fingers of %g um at L = %g um (%.2f um wanted), matched to VSG3 = %.3f V at ss, 125 C" \
        [dict get $second m5_fingers] [dict get $design unit_width] [dict get $design m5_length] [dict get $second m5_width] [dict get $second vsg3]]
    lappend lines [format "Divider: R1 %.1f kOhm, R2 %.1f kOhm, beta %.3f. CZ %.2f pF, zero %.0f kHz, pole %.0f kHz (tt)" \
        [expr {[dict get $divider r1] / 1e3}] [expr {[dict get $divider r2] / 1e3}] [dict get $divider beta] \
        [expr {[dict get $divider cz] * 1e12}] [expr {[dict get $divider zero] / 1e3}] [expr {[dict get $divider pole] / 1e3}]]
    lappend lines "" "Bias currents (uA): [join [lmap {key value} $current {format {%s %s} $key [apply $micro $value]}] {, }]"
    lappend lines [format "Full load at ss, 125 C (uA): M8 %s, M7 %s, M6 %s, M5 %s" \
        [apply $micro [dict get $third i8_full]] [apply $micro [dict get $third i7_full]] \
        [apply $micro [dict get $second i6_full]] [apply $micro [dict get $second i5_full]]]
    lappend lines "" "Quiescent current at no load per branch (uA)"
    lappend lines [format "%-8s %8s %8s %10s %8s %8s %8s %8s %8s %8s" set bias tail reference third second clamp minload divider total]
    dict for {name branches} [dict get $sizing quiescent] {
        set row [list $name]
        foreach key {bias tail reference third second clamp minload divider total} {
            lappend row [apply $micro [dict get $branches $key]]
        }
        lappend lines [format "%-8s %8s %8s %10s %8s %8s %8s %8s %8s %8s" {*}$row]
    }
    lappend lines "" "Clamp without bias, its gate node at 0.1 V (uA)"
    lappend lines [format "%-8s %8s %10s %10s" set pb pull-down pull-up]
    dict for {name weights} [dict get $sizing unbiased] {
        lappend lines [format "%-8s %8.3f %10s %10s" $name [dict get $weights pb] \
            [apply $micro [dict get $weights down]] [apply $micro [dict get $weights up]]]
    }
    return [join $lines \n]
}

# Score one candidate through every bound and print how far it came
# Take the searched counts that the candidate leaves out from the middle of
# their ranges, as the search starts.
proc ::ladex::size::scoreOne {read candidate tables units spreads} {
    if {[catch {dict size $candidate}]} {
        error "-candidate '$candidate' is no list of counts and values"
    }
    set grid [dict get $read grid]
    dict for {name value} $candidate {
        if {![dict exists $grid $name]} {
            error "-candidate names '$name', which is no searched count"
        }
        if {![string is integer -strict $value]} {
            error "-candidate gives $name '$value', not a whole number"
        }
    }
    set full {}
    dict for {name values} $grid {
        dict set full $name [expr {[dict exists $candidate $name] ? [dict get $candidate $name] : [lindex $values [expr {[llength $values] / 2}]]}]
    }
    set ::ladex::search::move 0
    set start [clock milliseconds]
    set result [::ladex::search::evaluate [dict get $read values] $tables $units $spreads $full]
    puts [format "size: scored in %.2f s: %s" [expr {([clock milliseconds] - $start) / 1000.0}] [::ladex::search::describe $result]]
    if {[dict get $result bound] ne ""} {
        puts "size: refused by [dict get $result bound]: [lindex [dict get $result misses] 0 end]"
        return
    }
    puts [format "size: every bound met, rejection %.2f dB, least phase margin %.2f degrees, %.2f less three sigmas, quiescent %.2f uA, outline %.0f um2" \
        [dict get $result rejection] [lindex [dict get $result pm] 0] [lindex [dict get $result spread] 0] \
        [expr {[lindex [dict get $result iq] 0] * 1e6}] [dict get $result area]]
}

# Run the sizing from the command line
proc ::ladex::size::main {options} {
    set designFile [file join $::ladex::root designs ldo.tcl]
    set gmidFolder [file join $::ladex::root build gmid]
    set out [file join $::ladex::root build ldo]
    set leafFolder [file join $::ladex::root layout leaf]
    foreach {key value} $options {
        switch -- $key {
            -design {set designFile $value}
            -gmid {set gmidFolder $value}
            -out {set out $value}
            -leaf {set leafFolder $value}
            -candidate {set candidate $value}
            default {error "unknown option $key (use -design, -gmid, -out, -leaf, -candidate)"}
        }
    }
    lassign [::ladex::kit::where] kit pdkRoot
    package require ladex::search
    package require ladex::wiring
    set read [readDesign $designFile]
    puts "size: design $designFile"

    # Open every table the design reads before the passive runs
    set widths [widths [dict get $read values]]
    foreach name [dict keys $::ladex::kit::sets] {
        foreach device {nmos pmos} {
            foreach width $widths {
                ::ladex::gmid::table $gmidFolder $name $device $width
            }
        }
    }
    puts "size: tables of [join $widths {, }] um fingers read at [join [dict keys $::ladex::kit::sets] {, }]"
    file mkdir $out
    set units [passives $out]
    puts "size: passive units measured at [join [dict keys $units] {, }]"
    set spreads [spreads [dict get $read values] $out]
    puts [format "size: unit spreads at tt from %d samples: rppd %.3f%%, nMOS %.3f%%, pMOS %.3f%%, pass finger %.3f%%, third-stage finger %.3f%%" \
        [dict get $spreads count] {*}[lmap key {rppd nmos pmos pass third} {expr {100 * [dict get $spreads $key]}}]]

    # Score one candidate alone, when asked
    set ::ladex::search::leaf $leafFolder
    if {[info exists candidate]} {
        scoreOne $read $candidate $gmidFolder $units $spreads
        return
    }

    # Search, then check the best candidates at every item
    set start [clock milliseconds]
    set evaluator [list ::ladex::search::evaluate [dict get $read values] $gmidFolder $units $spreads]
    set ranked [::ladex::search::run [dict get $read grid] $evaluator]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "size: %d candidates considered in %.1f s" [llength $ranked] $seconds]
    lassign [::ladex::search::choose $ranked $gmidFolder $units] chosen runner
    puts [format "size: chosen and checked at every item after %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set tried {}
    foreach result $ranked {dict set tried [lsort -stride 2 -index 0 [dict get $result candidate]] $result}
    set stops [::ladex::search::stops $chosen [dict get $read grid] $evaluator tried]
    set design [dict get $chosen design]
    set sizing [dict get $chosen sizing]
    set text [report $design $sizing]
    append text \n\n [::ladex::search::report $chosen $runner $ranked $seconds $stops]

    # Write the chosen design's wiring, which the check at every item estimated
    set wiring [dict get $chosen estimate]
    set totals [::ladex::wiring::totals [dict get $wiring estimate]]
    puts "size: wiring of the chosen design: [join [lmap net {v1 x3 n2 vg FB} {format "%s %.1f fF" $net [expr {[dict get $totals $net] * 1e15}]}] {, }]"
    write $design $sizing $text $out $designFile $wiring
    puts $text
    puts "size: wrote [file join $out sizing.tcl]"
}
