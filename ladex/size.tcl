# Regulator sizing

package provide ladex::size 1.0
package require ladex::gmid
package require ladex::kit

namespace eval ::ladex::size {
    variable targets {vdd vref vout ibias iload_max cload esr_low esr_high iq_max mp_gm_gds_min}
    variable choices {
        mp_length finger_width finger_max mp_fingers m8_fingers vg_headroom
        unit_width unit_length bias_units tail_units bleed1_units reference_units bleed2_units
        pair_units m5_length m6_width m6_length k m7_leak_margin
        r1_units r2_units cz_units
    }
    variable minLoadRatio 3
    variable rppd {w 1 l 20}
    variable cmim {w 20 l 20}
}

# Read the design file in a safe interpreter
proc ::ladex::size::readDesign {path} {
    variable targets
    variable choices
    if {![file exists $path]} {
        error "no design file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set values {}
    foreach kind {target choice} {
        interp alias $reader $kind {} ::ladex::size::record $kind
    }
    set ::ladex::size::recorded {}
    set status [catch {$reader eval $text} message]
    interp delete $reader
    if {$status} {
        error "$path does not read as a design file: $message"
    }
    foreach {key value} $::ladex::size::recorded {
        dict set values $key $value
    }
    foreach key [concat $targets $choices] {
        if {![dict exists $values $key]} {
            error "$path gives no value for '$key'"
        }
    }
    return $values
}

# Record one line of the design file
proc ::ladex::size::record {kind name value {unit ""}} {
    variable targets
    variable choices
    set known [expr {$kind eq "target" ? $targets : $choices}]
    if {$name ni $known} {
        error "unknown $kind '$name'"
    }
    if {![string is double -strict $value]} {
        error "$kind $name is '$value', not a number"
    }
    if {[regexp {_units$|_fingers$|^finger_max$|^k$} $name] && ![string is integer -strict $value]} {
        error "$kind $name is '$value', not a whole number"
    }
    if {[dict exists $::ladex::size::recorded $name]} {
        error "$kind $name is given twice"
    }
    dict set ::ladex::size::recorded $name $value
}

# Refuse a pass device that leaks too much for the minimum load
proc ::ladex::size::checkOffCurrent {offCurrent minLoad} {
    variable minLoadRatio
    if {$minLoad < $minLoadRatio * $offCurrent} {
        error [format "refused (row vout_high): MP's off current at ff, 125 C is %.3g uA, more than a third of the minimum load of %.3g uA at VOUT" \
            [expr {$offCurrent * 1e6}] [expr {$minLoad * 1e6}]]
    }
}

# Refuse a pass device that cannot carry the full load well
proc ::ladex::size::checkPassDevice {vsg vsgMax gmGds gmGdsMin} {
    if {$vsg eq "" || $vsg > $vsgMax} {
        set shown [expr {$vsg eq "" ? "more than the table reaches" : [format "%.3f V" $vsg]}]
        error [format "refused (row vout_low): MP needs a VSG of %s at ss, 125 C and full load with 0.2 V across it, more than the %.3f V that the amplifier can give" $shown $vsgMax]
    }
    if {$gmGds < $gmGdsMin} {
        error [format "refused (row psr_1m): MP's gm/gds at ss, 125 C and full load with 0.2 V across it is %.2f, less than %.2f" $gmGds $gmGdsMin]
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
proc ::ladex::size::checkLeakage {leak bleed margin} {
    if {$leak * $margin > $bleed} {
        error [format "refused (row vout_high): M7 leaks %.3g uA at ff, 125 C with n2 at 0 V, more than 1/%g of Ibleed2 (%.3g uA), so MP would turn on at no load" \
            [expr {$leak * 1e6}] $margin [expr {$bleed * 1e6}]]
    }
}

# Refuse a quiescent current over budget
proc ::ladex::size::checkQuiescent {corner total limit} {
    if {$total > $limit} {
        error [format "refused (row iq): the quiescent current at %s is %.2f uA, more than %.2f uA" \
            $corner [expr {$total * 1e6}] [expr {$limit * 1e6}]]
    }
}

# Give the table of a corner set, polarity and finger width, loading it once
proc ::ladex::size::table {tables name device width} {
    upvar #0 ::ladex::size::cache cache
    set key $name,$device,$width
    if {![info exists cache($key)]} {
        set cache($key) [::ladex::gmid::open $name $device $tables $width]
    }
    return $cache($key)
}

# Measure the passive units at each corner set with ngspice
proc ::ladex::size::passives {kit pdkRoot folder} {
    variable rppd
    variable cmim
    set result {}
    foreach {name entry} $::ladex::kit::sets {
        lassign $entry process temp corner
        set run [file join $folder passives_$name]
        file delete -force $run
        file mkdir $run
        set channel [open [file join $run .spiceinit] w]
        puts -nonewline $channel [::ladex::kit::spiceinit $kit $pdkRoot]
        close $channel
        set deck [join [list "passive units $name" \
            ".lib cornerRES.lib res_$corner" ".lib cornerCAP.lib cap_$corner" ".temp $temp" \
            "vr a 0 1" "xr a 0 0 rppd w=[dict get $rppd w]u l=[dict get $rppd l]u b=0" \
            "vc c 0 dc 0 ac 1" "xc c 0 cap_cmim w=[dict get $cmim w]u l=[dict get $cmim l]u" \
            ".control" "op" "print 1/(-i(vr))" "ac lin 1 1meg 1meg" \
            "print -imag(i(vc))/(2*pi*1e6)" ".endc" ".end"] \n]
        set channel [open [file join $run deck.sp] w]
        puts $channel $deck
        close $channel
        set here [pwd]
        cd $run
        set status [catch {exec env PDK=$kit PDK_ROOT=$pdkRoot ngspice -b deck.sp 2>@1} output]
        cd $here
        if {$status} {
            error "ngspice failed on the passive units at $name: [string range $output end-300 end]"
        }
        if {![regexp -line {^1/\(-i\(vr\)\)\s*=\s*(\S+)} $output -> ohms]
                || ![regexp -line {^-imag\(i\(vc\)\)/\(2\*pi\*1e6\)\s*=\s*(\S+)} $output -> farads]} {
            error "no unit values in the ngspice output for $name"
        }
        dict set result $name [list $ohms $farads]
    }
    return $result
}

# Size the regulator
proc ::ladex::size::size {design tables units} {
    dict with design {}
    set s [dict create]

    # Bias currents
    set unit [expr {$ibias / $bias_units}]
    set tail [expr {$tail_units * $unit}]
    set bleed1 [expr {$bleed1_units * $unit}]
    set reference [expr {$reference_units * $unit}]
    set bleed2 [expr {$bleed2_units * $reference / $reference_units}]
    dict set s current [dict create unit $unit tail $tail bleed1 $bleed1 reference $reference bleed2 $bleed2]

    # Feedback factor and divider
    set beta [expr {double($r2_units) / ($r1_units + $r2_units)}]
    if {abs($vref / $beta - $vout) > 1e-3 * $vout} {
        error [format "refused (row vout_low): the divider gives %.4f V, not the %.4f V output" [expr {$vref / $beta}] $vout]
    }

    # Pass device and mirror ratio
    checkMirror $mp_fingers $m8_fingers $finger_max
    set ratio [expr {$mp_fingers / $m8_fingers}]
    set dropout [expr {$vdd - $vout}]
    set mpWidth [expr {$mp_fingers * $finger_width}]
    set pmos [table $tables ss_125 pmos $finger_width]
    set density [expr {$iload_max / $mpWidth}]
    if {[catch {::ladex::gmid::solve $pmos id $density $mp_length $dropout 0} vsgPass]} {
        set vsgPass ""
        set gmGds 0
    } else {
        lassign [::ladex::gmid::lookup $pmos {gm gds} $mp_length $vsgPass $dropout 0] gm gds
        set gmGds [expr {$gm / $gds}]
    }
    checkPassDevice $vsgPass [expr {$vdd - $vg_headroom}] $gmGds $mp_gm_gds_min
    dict set s pass [dict create fingers $mp_fingers width $mpWidth ratio $ratio vsg_full $vsgPass gm_gds $gmGds]

    # Off current against the minimum load at ff, 125 C
    lassign [dict get $units ff_125] ohms
    set divider [expr {($r1_units + $r2_units) * $ohms}]
    set minLoad [expr {$vout / $divider}]
    set off [expr {$mpWidth * [::ladex::gmid::lookup [table $tables ff_125 pmos $finger_width] id $mp_length 0 $dropout 0]}]
    checkOffCurrent $off $minLoad
    dict set s pass off_ff_125 $off
    dict set s pass min_load_ff_125 $minLoad

    # Third stage at ss, 125 C and full load
    set m8Width [expr {$m8_fingers * $finger_width}]
    set m7Width [expr {$k * $m6_width}]
    lassign [dict get $units ss_125] ohms
    set full8 [expr {($iload_max + $vout / (($r1_units + $r2_units) * $ohms)) / $ratio}]
    set vsg8 [::ladex::gmid::solve $pmos id [expr {$full8 / $m8Width}] $mp_length 0 0 1]
    set full7 [expr {$full8 + $bleed2}]
    set nmos [table $tables ss_125 nmos $m6_width]
    set vgs7 [::ladex::gmid::solve $nmos id [expr {$full7 / $m7Width}] $m6_length [expr {$vdd - $vsg8}] 0]
    set full6 [expr {$full7 / $k}]
    set full5 [expr {$full6 + $bleed1}]

    # M7 leakage at ff, 125 C against Ibleed2
    set leak [expr {$m7Width * [::ladex::gmid::lookup [table $tables ff_125 nmos $m6_width] id $m6_length 0 [expr {$vdd - 0.1}] 0]}]
    checkLeakage $leak $bleed2 $m7_leak_margin
    dict set s third [dict create m7_width $m7Width vgs7_full $vgs7 vsg8_full $vsg8 i8_full $full8 i7_full $full7 leak_ff_125 $leak]

    # M5 matched to the load mirror at ss, 125 C and full load
    set unitTable [table $tables ss_125 pmos $unit_width]
    set pairWidth [expr {$pair_units * $unit_width}]
    set vsg3 [::ladex::gmid::solve $unitTable id [expr {$tail / 2 / $pairWidth}] $unit_length 0 0 1]
    set density5 [::ladex::gmid::lookup $unitTable id $m5_length $vsg3 [expr {$vdd - $vgs7}] 0]
    set m5Width [expr {$full5 / $density5}]
    set m5Fingers [expr {max(1, round($m5Width / $unit_width))}]
    dict set s second [dict create vsg3 $vsg3 m5_width $m5Width m5_fingers $m5Fingers i6_full $full6 i5_full $full5]

    # Quiescent current per corner, branch by branch
    foreach name [dict keys $::ladex::kit::sets] {
        lassign [dict get $units $name] ohms farads
        set divider [expr {$vout / (($r1_units + $r2_units) * $ohms)}]
        set i8 [expr {$divider / $ratio}]
        set i7 [expr {$bleed2 + $i8}]
        set i6 [expr {$i7 / $k}]
        set branches [dict create bias $ibias tail $tail reference $reference \
            third [expr {$i7}] second [expr {$i6 + $bleed1}] divider $divider]
        set total 0.0
        foreach value [dict values $branches] {set total [expr {$total + $value}]}
        dict set branches total $total
        dict set s quiescent $name $branches
        dict set s units $name [dict create rppd $ohms cmim $farads]
        checkQuiescent $name $total $iq_max
    }

    # Zero of CZ with R1
    lassign [dict get $units tt_27] ohms farads
    set r1 [expr {$r1_units * $ohms}]
    set r2 [expr {$r2_units * $ohms}]
    set cz [expr {$cz_units * $farads}]
    dict set s divider [dict create r1 $r1 r2 $r2 beta $beta cz $cz \
        zero [expr {1.0 / (2 * acos(-1) * $r1 * $cz)}] \
        pole [expr {1.0 / (2 * acos(-1) * ($r1 * $r2 / ($r1 + $r2)) * $cz)}]]
    return $s
}

# Write the sizing as Tcl and the report as text
proc ::ladex::size::write {design sizing folder} {
    set lines [list "# Regulator sizing, written by ladex size from designs/ldo.tcl" ""]
    lappend lines "# Design file values"
    foreach key [lsort [dict keys $design]] {
        lappend lines "set design($key) [dict get $design $key]"
    }
    foreach group {current pass third second divider} {
        lappend lines "" "# [string totitle $group]"
        dict for {key value} [dict get $sizing $group] {
            lappend lines "set sizing($group,$key) [format %.6g $value]"
        }
    }
    lappend lines "" "# Quiescent current per corner set"
    dict for {name branches} [dict get $sizing quiescent] {
        dict for {key value} $branches {
            lappend lines "set sizing(quiescent,$name,$key) [format %.6g $value]"
        }
    }
    file mkdir $folder
    set channel [open [file join $folder sizing.tcl] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder sizing_report.txt] w]
    puts $channel [report $design $sizing]
    close $channel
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
    lappend lines "Regulator sizing from designs/ldo.tcl" ""
    lappend lines [format "MP: %d fingers of %g um at L = %g um, %.0f um in all" \
        [dict get $pass fingers] [dict get $design finger_width] [dict get $design mp_length] [dict get $pass width]]
    lappend lines [format "N = %d with M8 of %d fingers, K = %g" [dict get $pass ratio] [dict get $design m8_fingers] [dict get $design k]]
    lappend lines [format "MP at ss, 125 C, full load, 0.2 V across: VSG %.3f V, gm/gds %.2f" [dict get $pass vsg_full] [dict get $pass gm_gds]]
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
    lappend lines [format "%-8s %8s %8s %10s %8s %8s %8s %8s" set bias tail reference third second divider total]
    dict for {name branches} [dict get $sizing quiescent] {
        set row [list $name]
        foreach key {bias tail reference third second divider total} {
            lappend row [apply $micro [dict get $branches $key]]
        }
        lappend lines [format "%-8s %8s %8s %10s %8s %8s %8s %8s" {*}$row]
    }
    return [join $lines \n]
}

# Run the sizing from the command line
proc ::ladex::size::main {options} {
    set designFile [file join $::ladex::root designs ldo.tcl]
    set gmidFolder [file join $::ladex::root build gmid]
    set out [file join $::ladex::root build ldo]
    foreach {key value} $options {
        switch -- $key {
            -design {set designFile $value}
            -gmid {set gmidFolder $value}
            -out {set out $value}
            default {error "unknown option $key (use -design, -gmid, -out)"}
        }
    }
    lassign [::ladex::kit::where] kit pdkRoot
    set design [readDesign $designFile]
    puts "size: design $designFile"

    # Check that the tables are there before the passive runs
    foreach name [dict keys $::ladex::kit::sets] {
        foreach device {nmos pmos} {
            ::ladex::gmid::path $name $device $gmidFolder
        }
    }
    file mkdir $out
    set units [passives $kit $pdkRoot $out]
    puts "size: passive units measured at [join [dict keys $units] {, }]"
    array unset ::ladex::size::cache
    set sizing [size $design $gmidFolder $units]
    write $design $sizing $out
    puts [report $design $sizing]
    puts "size: wrote [file join $out sizing.tcl]"
}
