# Regulator sizing and netlist

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::size
package require ladex::gmid

# Write the design file with some lines replaced, and every searched name fixed
# Fix the searched names at a known candidate, so that a whole run sizes
# one candidate in seconds. A fixed value overrides the name's range.
proc designVariant {name edits} {
    set channel [open [file join $::ladex::root designs ldo.tcl]]
    set text [read $channel]
    close $channel
    append text "\n# Fixed for the test\n"
    foreach {key value} {m8_fingers 10 k 30 pair_units 12 tail_units 8 bleed1_units 8 bleed2_units 2 minload_units 2
            mp_fingers 240 divider_scale 3 cz_units 2} {
        append text "choice $key $value\n"
    }
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {error "the test design has no line '$old'"}
        set text [string map [list $old $new] $text]
    }
    return [makeFile $text $name.tcl]
}

# Refusals at their limits
test size-1.1 "a minimum load just under three times MP's off current is refused on vout_high" -body {
    ::ladex::size::checkOffCurrent 1.0e-6 2.999e-6
} -returnCodes error -result "refused (row vout_high): MP's off current at ff, 125 C is 1 uA, more than 1/3 of the minimum load of 3 uA at VOUT"

test size-1.2 "a minimum load just over three times MP's off current passes" -body {
    ::ladex::size::checkOffCurrent 1.0e-6 3.001e-6
} -result {}

test size-2.1 "a pass device needing just more VSG than the amplifier gives is refused on vout_low" -body {
    ::ladex::size::checkPassDevice 1.051 1.05 9 5 0.2
} -returnCodes error -match glob -result "refused (row vout_low): MP needs a VSG of 1.051 V at ss, 125 C and full load with 0.20 V across it*"

test size-2.2 "a pass device the table cannot drive to full load is refused on vout_low" -body {
    ::ladex::size::checkPassDevice "" 1.05 9 5 0.2
} -returnCodes error -match glob -result "refused (row vout_low): MP needs a VSG of more than the table reaches*"

test size-2.3 "a pass device with gm/gds just under its floor is refused on psr_1m" -body {
    ::ladex::size::checkPassDevice 0.6 1.05 4.99 5 0.25
} -returnCodes error -result "refused (row psr_1m): MP's gm/gds at ss, 125 C and full load with 0.25 V across it is 4.99, less than 5.00"

test size-2.4 "a pass device just inside both limits passes" -body {
    ::ladex::size::checkPassDevice 1.049 1.05 5.01 5 0.2
} -result {}

test size-3.1 "a quiescent current just over the budget is refused on iq" -body {
    ::ladex::size::checkQuiescent ff_m40 60.01e-6 60e-6
} -returnCodes error -match glob -result "refused (row iq): the quiescent current at ff_m40 is 60.01 uA*"

test size-3.2 "a quiescent current just under the budget passes" -body {
    ::ladex::size::checkQuiescent ff_m40 59.99e-6 60e-6
} -result {}

test size-4.1 "an M8 of an odd number of fingers is refused" -body {
    ::ladex::size::checkMirror 300 5 300
} -returnCodes error -match glob -result "refused (fault diode_half): M8 has 5 fingers*"

test size-4.2 "an MP of one finger more than the limit is refused" -body {
    ::ladex::size::checkMirror 302 2 300
} -returnCodes error -match glob -result "refused (row pm): MP has 302 fingers, more than 300"

test size-4.3 "an MP of 300 fingers over a two-finger M8 passes, N = 150" -body {
    ::ladex::size::checkMirror 300 2 300
} -result {}

test size-4.4 "an M8 of no fingers is refused as fewer than two" -body {
    ::ladex::size::checkMirror 300 0 300
} -returnCodes error -result "refused (fault diode_half): M8 has 0 fingers, not an even number of at least two"

test size-4.5 "an M8 of eight fingers under an MP of 300 is refused as no whole multiple" -body {
    ::ladex::size::checkMirror 300 8 300
} -returnCodes error -result "refused (row pm): MP's 300 fingers are no whole multiple of M8's 8"

test size-5.1 "an M7 leaking just over half of Ibleed2 is refused on vout_high" -body {
    ::ladex::size::checkLeakage 2.01e-6 4e-6 2 1.1
} -returnCodes error -match glob -result "refused (row vout_high): M7 leaks 2.01 uA at ff, 125 C with n2 at 0 V and 1.10 V on its drain*"

test size-5.2 "an M7 leaking just under half of Ibleed2 passes" -body {
    ::ladex::size::checkLeakage 1.99e-6 4e-6 2 1.1
} -result {}

test size-5.3 "a clamp gate 0.101 V under VDD with the bias present is refused on vout_low" -body {
    ::ladex::size::checkClampOn tt_27 1.099 1.2 1e-6 2e-6
} -returnCodes error -match glob -result "refused (row vout_low): the clamp's gate sits at 1.099 V at tt_27 with the bias present*"

test size-5.4 "a clamp drawing 2.01 uA against a 2 uA budget is refused on iq" -body {
    ::ladex::size::checkClampOn tt_27 1.19 1.2 2.01e-6 2e-6
} -returnCodes error -result "refused (row iq): the clamp draws 2.01 uA at tt_27, more than 2 uA"

test size-5.5 "a clamp just inside both limits passes" -body {
    ::ladex::size::checkClampOn tt_27 1.101 1.2 1.99e-6 2e-6
} -result {}

test size-5.6 "a clamp whose pull-down sinks just less than MCP sources without bias is refused" -body {
    ::ladex::size::checkClampOff ff_125 0.99e-7 1e-7
} -returnCodes error -match glob -result "refused (row vout_nobias): without bias at ff_125 the clamp's pull-down sinks 0.099 uA*, no more than the 0.1 uA that MCP sources, so the clamp stays off"

test size-5.7 "a clamp whose pull-down sinks just more than MCP sources without bias passes" -body {
    ::ladex::size::checkClampOff ff_125 1.01e-7 1e-7
} -result {}

# Whole runs on design files
test size-6.1 "the regulator's design is searched and sized, and the report names the chosen devices" -body {
    set channel [open [file join [sizedDesign] ldo sizing_report.txt]]
    set text [read $channel]
    close $channel
    list [regexp {\d+ candidates considered in [0-9.]+ s} $text] [regexp -line {^Chosen: mp_fingers \d+} $text] [regexp {Runner-up: } $text]
} -result {1 1 1}

test size-6.2 "a fixed design with a 78 kOhm divider and no minimum load is refused for MP's off current" -body {
    set design [designVariant weak_divider {"choice minload_units 2\n" "choice minload_units 0\n"}]
    ladexRun size -design $design -out [makeDirectory weak_out]
} -match glob -result "1 {*refused (row vout_high): MP's off current at ff, 125 C is 5.48 uA*}"

test size-6.3 "a fixed design with a 60 um M7 of 2 um fingers is refused for its leakage" -body {
    set design [designVariant leaky_m7 {"choice m6_width 0.75 um\n" "choice m6_width 2 um\n"}]
    ladexRun size -design $design -out [makeDirectory leaky_out]
} -match glob -result "1 {*refused (row vout_high): M7 leaks*}"

test size-6.4 "a finger width the tables do not hold fails" -body {
    set design [designVariant odd_width {"choice m6_width 0.75 um\n" "choice m6_width 4 um\n"}]
    ladexRun size -design $design -out [makeDirectory odd_width_out]
} -match glob -result "1 {*no nmos table of 4 um fingers for corner set 'tt_27'*}"

test size-6.5 "an aim of 60 dB that no candidate reaches still sizes" -body {
    set design [designVariant far_aim {"target rejection_aim 49 dB\n" "target rejection_aim 60 dB\n"}]
    lassign [ladexRun size -design $design -out [makeDirectory far_aim_out]] status output
    list $status [regexp {size: 1 candidates considered in} $output]
} -result {0 1}

test size-6.7 "a design whose best candidate lies at the top of a range gets a report that names the range" -body {
    set design [designVariant edge {"choice cz_units 2\n" "" "range cz_units 2 30 2\n" "range cz_units 2 4 2\n"}]
    set out [makeDirectory edge_out]
    lassign [ladexRun size -design $design -out $out] status output
    if {$status} {error $output}
    set channel [open [file join $out sizing_report.txt]]
    set text [read $channel]
    close $channel
    regexp -line {^Chosen: .*} $text chosen
    regexp -line {^cz_units .*\n.*$} $text stops
    puts "  $chosen\n  $stops"
    list [regexp {cz_units 4\M} $chosen] [regexp {6: the range, which ends at 4; beyond it } $stops]
} -result {1 1}

test size-6.6 "a quiescent budget of 5 uA stops the sizing and names the budget" -body {
    set design [designVariant starved {"target iq_max 60e-6 A\n" "target iq_max 5e-6 A\n"}]
    ladexRun size -design $design -out [makeDirectory starved_out]
} -match glob -result "1 {*no candidate passes the sizing's rules, the nearest: refused (row iq): the mirrored branches and the divider alone draw * uA, more than 5.00 uA}"

test size-7.1 "a garbled design file fails" -body {
    ladexRun size -design [file join $::ladex::root tests cases ldo_garbled.tcl]
} -match glob -result "1 {*ldo_garbled.tcl line 4: missing close-brace}"

test size-7.2 "a missing design file fails" -body {
    ladexRun size -design [file join $::ladex::root tests cases no_such_design.tcl]
} -match glob -result "1 {*no design file *no_such_design.tcl}"

test size-7.3 "a design file without a target fails" -body {
    ladexRun size -design [designVariant missing_key {"target pm_min 50 deg\n" ""}]
} -match glob -result "1 {*gives no value for 'pm_min'}"

test size-7.4 "a design file with a word for a number fails" -body {
    ladexRun size -design [designVariant word {"choice k 30\n" "choice k thirty\n"}]
} -match glob -result "1 {*choice k is 'thirty', not a number}"

test size-7.5 "a design file with a fraction for a count fails" -body {
    ladexRun size -design [designVariant fraction {"choice m8_fingers 10\n" "choice m8_fingers 6.5\n"}]
} -match glob -result "1 {*choice m8_fingers is '6.5', not a whole number}"

test size-7.6 "a design file that gives a name twice fails" -body {
    ladexRun size -design [designVariant twice {"choice k 30\n" "choice k 30\nchoice k 24\n"}]
} -match glob -result "1 {*choice k is given twice}"

test size-7.7 "a design file with an unknown name fails" -body {
    ladexRun size -design [designVariant unknown {"choice k 30\n" "choice k 30\nchoice m9_fingers 4\n"}]
} -match glob -result "1 {*unknown choice 'm9_fingers'}"

test size-7.8 "a design file that fixes a device outside its range fails" -body {
    ladexRun size -design [designVariant outside {"choice m8_fingers 10\n" "choice m8_fingers 14\n"}]
} -match glob -result "1 {*fixes m8_fingers at 14, outside its range 2 to 12}"

test size-7.9 "a range with no values fails" -body {
    ladexRun size -design [designVariant empty {"range k 10 70 5\n" "range k 70 10 5\n"}]
} -match glob -result "1 {*range k runs from 70 to 10 by 5, which holds no value}"

# Values and units refused where the design file gives them
# Read a variant of the design and give the status and the message, with the
# variant's path written as DESIGN.
proc designRead {name edits} {
    set path [designVariant $name $edits]
    set status [catch {::ladex::size::readDesign $path} message]
    if {!$status} {set message [dict get $message values]}
    list $status [string map [list $path DESIGN] $message]
}

# Give the number of a line of the regulator's design file
proc designLine {text} {
    set channel [open [file join $::ladex::root designs ldo.tcl]]
    set lines [split [read $channel] \n]
    close $channel
    return [expr {[lsearch -exact $lines $text] + 1}]
}

set number 0
foreach {old new message} {
    "target ibias 2e-6 A" "target ibias -2e-6 A" "target ibias is -2e-6 A, but a current must be more than zero"
    "target iload_max 10e-3 A" "target iload_max -10e-3 A" "target iload_max is -10e-3 A, but a current must be more than zero"
    "target ibias 2e-6 A" "target ibias 0 A" "target ibias is 0 A, but a current must be more than zero"
    "target vdd 1.2 V" "target vdd 0 V" "target vdd is 0 V, but a voltage must be more than zero"
    "target cload 1e-6 F" "target cload 0 F" "target cload is 0 F, but a capacitance must be more than zero"
    "target esr_low 0.01 Ohm" "target esr_low -0.01 Ohm" "target esr_low is -0.01 Ohm, but a resistance must be more than zero"
    "target area_max 40000 um2" "target area_max -1 um2" "target area_max is -1 um2, but an area must be more than zero"
    "choice m6_width 0.75 um" "choice m6_width 0 um" "choice m6_width is 0 um, but a length must be more than zero"
    "target ibias 2e-6 A" "target ibias 2 V" "target ibias is given in V, but its unit is A"
    "target vdd 1.2 V" "target vdd 1.2" "target vdd gives no unit, but its unit is V"
    "target vdd 1.2 V" "target vdd 1.2 V V" "target vdd has 'V V' after its value, more than one unit"
    "target mp_gm_gds_min 5" "target mp_gm_gds_min 5 V" "target mp_gm_gds_min is a count or a ratio and takes no unit, not 'V'"
} {
    incr number
    test size-9.$number "the design line '$new' is refused, naming the key, the file and the line" -body {
        designRead value_$number [list "$old\n" "$new\n"]
    } -result [list 1 "DESIGN line [designLine $old]: $message"]
}

test size-9.20 "a count given with a unit is refused" -body {
    designRead count_unit {"choice k 30\n" "choice k 30 um\n"}
} -match glob -result {1 {DESIGN line *: choice k is a count or a ratio and takes no unit, not 'um'}}

test size-9.21 "a current of 1e-15 A, just above zero, is read" -body {
    lassign [designRead tiny_bias {"target ibias 2e-6 A\n" "target ibias 1e-15 A\n"}] status values
    list $status [dict get $values ibias]
} -result {0 1e-15}

test size-9.22 "a budget in dB and a margin in degrees may be zero or negative" -body {
    lassign [designRead low_budgets {"target rejection_min 43 dB\n" "target rejection_min -3 dB\n" "target pm_min 50 deg\n" "target pm_min 0 deg\n"}] status values
    list $status [dict get $values rejection_min] [dict get $values pm_min]
} -result {0 -3 0}

test size-9.23 "the regulator's design and the 5 mA design read" -body {
    set read [::ladex::size::readDesign [file join $::ladex::root designs ldo.tcl]]
    set second [::ladex::size::readDesign [file join $::ladex::root designs ldo_5ma.tcl]]
    list [dict get $read values iload_max] [dict get $second values iload_max] [dict get $second values iq_max]
} -result {10e-3 5e-3 40e-6}

test size-9.24 "a negative load in a design on a base names the design's own line" -body {
    set channel [open [file join $::ladex::root designs ldo.tcl]]
    makeFile [read $channel] base_design.tcl
    close $channel
    set path [makeFile "# on a base\nbase base_design.tcl\ntarget iload_max -5e-3 A\n" on_base.tcl]
    list [catch {::ladex::size::readDesign $path} message] $message
} -result [list 1 "[file join [temporaryDirectory] on_base.tcl] line 3: target iload_max is -5e-3 A, but a current must be more than zero"]

test size-9.25 "a negative load in a base file names the base file and its line" -body {
    set channel [open [file join $::ladex::root designs ldo.tcl]]
    set text [string map {"target iload_max 10e-3 A" "target iload_max -10e-3 A"} [read $channel]]
    close $channel
    makeFile $text negative_base.tcl
    set path [makeFile "# on a base\nbase negative_base.tcl\ntarget iq_max 40e-6 A\n" on_negative_base.tcl]
    list [catch {::ladex::size::readDesign $path} message] $message
} -result [list 1 "[file join [temporaryDirectory] negative_base.tcl] line [designLine {target iload_max 10e-3 A}]: target iload_max is -10e-3 A, but a current must be more than zero"]

test size-9.26 "ladex size refuses a negative bias current before it runs anything" -body {
    set path [designVariant negative_bias {"target ibias 2e-6 A\n" "target ibias -2e-6 A\n"}]
    set out [file join [temporaryDirectory] negative_bias_out]
    lassign [ladexRun size -design $path -out $out] status output
    list $status $output [file exists $out]
} -result [list 1 "ladex size: [file join [temporaryDirectory] negative_bias.tcl] line [designLine {target ibias 2e-6 A}]: target ibias is -2e-6 A, but a current must be more than zero" 0]

# Tables cut short, refused before the passive runs
# Link the built tables into a new folder, with one table replaced by a copy
# that the edit cuts, and give the folder and the line the cut ends in. Keep
# a copy of the table's cache when asked, with the table's time restored.
proc cutTables {set name edit {keepCache 0}} {
    set folder [makeDirectory tables_[clock clicks]]
    foreach setFolder [glob -types d [file join $::ladex::root build gmid *]] {
        set tail [file tail $setFolder]
        file mkdir [file join $folder $tail]
        foreach entry [glob -nocomplain -directory $setFolder *.tsv *.cache] {
            file link -symbolic [file join $folder $tail [file tail $entry]] $entry
        }
    }
    set original [file join $::ladex::root build gmid $set $name]
    set copy [file join $folder $set $name]
    set cache [file rootname $copy].cache
    file delete $copy $cache
    if {$keepCache} {
        file copy [file rootname $original].cache $cache
    }
    set channel [open $original]
    set text [{*}$edit [read $channel]]
    close $channel
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    if {$keepCache} {
        file mtime $copy [file mtime $original]
    }
    return [list $folder [llength [split [string trimright $text \n] \n]]]
}

# Size from the cut tables and give the status, the last line and whether
# the passive runs started
proc sizeFromTables {folder} {
    set out [file join [temporaryDirectory] cut_out_[clock clicks]]
    lassign [ladexRun size -gmid $folder -out $out] status output
    set lines [split $output \n]
    list $status [lindex $lines end] [llength [lsearch -all $lines "size: passive units*"]] [file exists [file join $out sizing.tcl]]
}

test size-10.1 "a table cut inside a line is refused before the passive runs, naming the file and the line" -body {
    lassign [cutTables ss_m40 nmos_w0.75.tsv {apply {{text} {string range $text 0 [expr {[string length $text] / 2}]}}}] folder last
    lassign [sizeFromTables $folder] status message passives written
    list $status [string match "ladex size: */ss_m40/nmos_w0.75.tsv line $last: *" $message] $passives $written
} -result {1 1 0 0}

test size-10.2 "a table cut to half its lines is refused before the passive runs, naming the file and the line where it ends" -body {
    lassign [cutTables ff_125 nmos_w0.15.tsv {apply {{text} {
        set lines [split $text \n]
        return "[join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n"
    }}}] folder last
    lassign [sizeFromTables $folder] status message passives written
    list $status [string match "ladex size: */ff_125/nmos_w0.15.tsv line $last: the table ends after * rows that its axes span, first missing *" $message] $passives $written
} -result {1 1 0 0}

test size-10.3 "a table cut at a length behind a cache of the whole table is refused before the passive runs" -body {
    lassign [cutTables ff_125 pmos.tsv {apply {{text} {
        set lines [split $text \n]
        set first [lsearch -regexp $lines {^0\.5\t}]
        return "[join [lrange $lines 0 $first-1] \n]\n"
    }}} 1] folder last
    lassign [sizeFromTables $folder] status message passives written
    list $status [string match "ladex size: */ff_125/pmos.tsv line $last: the table ends after * rows that its axes span, first missing L = 0.5, *" $message] $passives $written
} -result {1 1 0 0}

# Sizing figures against a second simulation
test size-8.1 "MP's off current at ff, 125 C against a direct operating point, within 5%" -body {
    set fingers [sizingValue design(mp_fingers)]
    set figures [spiceFigures "pass finger off" [join [list \
        ".lib cornerMOSlv.lib mos_ff" ".temp 125" \
        "vs s 0 1.2" "vd d 0 1.0" \
        "xm1 d s s s sg13_lv_pmos w=10u l=0.2u ng=1" \
        ".control" "op" "print abs(i(vd))*$fingers" ".endc"] \n]]
    set direct [dict get $figures abs(i(vd))*$fingers]
    set sized [sizingValue sizing(pass,off_ff_125)]
    puts "  off current [format %.4g $sized] A from the sizing, [format %.4g $direct] A from ngspice"
    expr {[relative $sized $direct] < 0.05}
} -result 1

test size-8.2 "MP at the VSG of the sizing carries 10 mA at ss, 125 C in a direct operating point, within 3%" -body {
    set vsg [sizingValue sizing(pass,vsg_full)]
    set fingers [sizingValue design(mp_fingers)]
    set figures [spiceFigures "pass finger on" [join [list \
        ".lib cornerMOSlv.lib mos_ss" ".temp 125" \
        "vs s 0 1.2" "vd d 0 1.0" "vg g 0 [expr {1.2 - $vsg}]" \
        "xm1 d g s s sg13_lv_pmos w=10u l=0.2u ng=1" \
        ".control" "op" "print abs(i(vd))*$fingers" ".endc"] \n]]
    set current [dict get $figures abs(i(vd))*$fingers]
    puts "  [format %.4f $vsg] V from the sizing gives [format %.4g $current] A in ngspice"
    expr {abs($current - 10e-3) / 10e-3 < 0.03}
} -result 1

# Sum a device's current over its repeated instances into one vector
proc deviceSum {vector instance count model} {
    set lines [list "let $vector = 0"]
    for {set first 1} {$first <= $count} {incr first 25} {
        set terms {}
        for {set i $first} {$i < $first + 25 && $i <= $count} {incr i} {
            lappend terms "abs(@n.xdut.x${instance}_$i.n$model\[ids\])"
        }
        lappend lines "let $vector = $vector + [join $terms { + }]"
    }
    return $lines
}

# Quiescent branches against the device currents of the netlist
# Read MP's whole current for the pass branch, which at no load feeds the
# divider, the minimum-load bleed and the clamp's leakage at VOUT.
proc branchCurrents {set} {
    source [file join [sizedDesign] ldo sizing.tcl]
    set lines [cornerLines $set]
    lappend lines ".include [file join $::ladex::root benches stimulus.inc]" \
        ".include [file join [sizedDesign] netlist ldo_core.spice]" \
        "vdd VDD 0 1.2" "xstimulus VDD VREF IBIAS ldo_stimulus" \
        "xdut VDD 0 VREF IBIAS VOUT FB FB ldo_core" ".control" "op"
    foreach {branch instance count model} [list \
        bias mb $design(bias_units) sg13_lv_nmos \
        tail m0 $design(tail_units) sg13_lv_nmos \
        reference mbn $design(reference_units) sg13_lv_nmos \
        third m7 [expr {int($design(k))}] sg13_lv_nmos \
        second m5 $sizing(second,m5_fingers) sg13_lv_pmos \
        clamp mcn 1 sg13_lv_nmos \
        minload mbv $design(minload_units) sg13_lv_nmos \
        pass mp $design(mp_fingers) sg13_lv_pmos] {
        lappend lines {*}[deviceSum $branch $instance $count $model] "print $branch"
    }
    lappend lines ".endc"
    return [spiceFigures "quiescent branches $set" [join $lines \n]]
}
foreach corner {tt_27 ff_125} {
    foreach branch {bias tail reference third second clamp minload pass} {
        test size-8.3.$corner.$branch "the $branch branch of the quiescent current at $corner against the netlist's operating point, within 5%" -body {
            set simulated [dict get [branchCurrents $corner] $branch]
            set sized [sizingValue sizing(quiescent,$corner,$branch)]
            puts "  $branch [format %.4g $sized] A from the sizing, [format %.4g $simulated] A in ngspice"
            expr {[relative $sized $simulated] < 0.05}
        } -result 1
    }
}

test size-8.4 "M7 leakage at ff, 125 C against a direct operating point of its 0.75 um fingers, within 10%" -body {
    set sized [sizingValue sizing(third,leak_ff_125)]
    set figures [spiceFigures "M7 leakage" [join [list \
        ".lib cornerMOSlv.lib mos_ff" ".temp 125" \
        "vd d 0 1.1" "xm7 d 0 0 0 sg13_lv_nmos w=0.75u l=1u ng=1 m=[sizingValue design(k)]" \
        ".control" "op" "print abs(i(vd))" ".endc"] \n]]
    set direct [dict get $figures abs(i(vd))]
    puts "  leakage [format %.4g $sized] A from the sizing, [format %.4g $direct] A in ngspice"
    expr {[relative $sized $direct] < 0.10}
} -result 1

test size-8.5 "R1 against a hand calculation of its 20 um rppd segments at 260 Ohm per square, within 5%" -body {
    set hand [expr {[sizingValue design(r1_units)] * 260.0 * 20 / 1}]
    set sized [sizingValue sizing(divider,r1)]
    puts "  R1 [format %.1f $sized] Ohm from the sizing, [format %.1f $hand] Ohm from 260 Ohm per square"
    expr {[relative $sized $hand] < 0.05}
} -result 1

# The kit's process specification gives the MIM capacitor 1.5 fF per um2 of
# area and 40 aF per um of perimeter at the typical corner.
test size-8.6 "the cmim unit at tt against 20 by 20 um of 1.5 fF/um2 and 80 um of 40 aF/um, within 2%" -body {
    set hand [expr {20 * 20 * 1.5e-15 + 4 * 20 * 40e-18}]
    set sized [sizingValue sizing(units,tt_27,cmim)]
    puts "  cmim unit [format %.4g $sized] F from the sizing, [format %.4g $hand] F from the process specification"
    expr {[relative $sized $hand] < 0.02}
} -result 1

# Run the divider and CZ alone, and read the zero where CZ and R1 carry equal
# currents and the pole from the geometric mean of the two, where the transfer
# to FB is sqrt(beta).
proc dividerFigures {} {
    source [file join [sizedDesign] ldo sizing.tcl]
    set rppd [::ladex::kit::unitParameters rppd]
    set cmim [::ladex::kit::unitParameters cmim]
    set lines [cornerLines tt_27]
    lappend lines "vout top 0 dc 1 ac 1" "vr1 top r1_0 0" "vcz top cz_0 0"
    for {set i 1} {$i <= $design(r1_units)} {incr i} {
        set to [expr {$i == $design(r1_units) ? "fb" : "r1_$i"}]
        lappend lines "xr1_$i r1_[expr {$i - 1}] $to 0 rppd $rppd"
    }
    for {set i 1} {$i <= $design(r2_units)} {incr i} {
        set from [expr {$i == 1 ? "fb" : "r2_[expr {$i - 1}]"}]
        set to [expr {$i == $design(r2_units) ? "0" : "r2_$i"}]
        lappend lines "xr2_$i $from $to 0 rppd $rppd"
    }
    for {set i 1} {$i <= $design(cz_units)} {incr i} {
        lappend lines "xcz_$i fb cz_0 cap_cmim $cmim"
    }
    lappend lines ".control" "ac dec 200 10k 100meg" \
        "let ratio = mag(i(vcz)) / mag(i(vr1))" \
        "meas ac zero_hz when ratio = 1" \
        "let half = mag(v(fb)) - sqrt($sizing(divider,beta))" \
        "meas ac middle_hz when half = 0" \
        "print zero_hz middle_hz" ".endc"
    set figures [spiceFigures "divider and zero capacitor" [join $lines \n]]
    dict set figures pole_hz [expr {[dict get $figures middle_hz] ** 2 / [dict get $figures zero_hz]}]
    return $figures
}

test size-8.7 "the zero of CZ with R1 against an .ac run of the divider and CZ alone, within 5%" -body {
    set simulated [dict get [dividerFigures] zero_hz]
    set sized [sizingValue sizing(divider,zero)]
    puts "  zero [format %.4g $sized] Hz from the sizing, [format %.4g $simulated] Hz in ngspice"
    expr {[relative $sized $simulated] < 0.05}
} -result 1

test size-8.8 "the pole of CZ with R1 and R2 against the same .ac run, within 5%" -body {
    set simulated [dict get [dividerFigures] pole_hz]
    set sized [sizingValue sizing(divider,pole)]
    puts "  pole [format %.4g $sized] Hz from the sizing, [format %.4g $simulated] Hz in ngspice"
    expr {[relative $sized $simulated] < 0.05}
} -result 1

# Force a current into a diode-connected device and read its VSG
proc diodeVsg {set width fingers length current} {
    lassign [dict get $::ladex::kit::sets $set] process temp
    set lines [list ".lib cornerMOSlv.lib mos_$process" ".temp $temp" "vs s 0 1.2" "id g 0 dc $current"]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "xm$i g g s s sg13_lv_pmos w=${width}u l=${length}u ng=1"
    }
    lappend lines ".control" "op" "print 1.2-v(g)" ".endc"
    return [dict get [spiceFigures "diode $width um by $fingers" [join $lines \n]] 1.2-v(g)]
}

test size-8.9 "VSG3 of the sizing against the M3 diode carrying half the tail at ss, 125 C, within 2 mV" -body {
    set tail [sizingValue sizing(quiescent,ss_125,tail)]
    set simulated [diodeVsg ss_125 [sizingValue design(unit_width)] [sizingValue design(pair_units)] \
        [sizingValue design(unit_length)] [expr {$tail / 2}]]
    set sized [sizingValue sizing(second,vsg3)]
    puts "  VSG3 [format %.4f $sized] V from the sizing, [format %.4f $simulated] V in ngspice"
    expr {abs($sized - $simulated) < 2e-3}
} -result 1

test size-8.10 "VSG8 of the sizing against M8 as a diode carrying its full-load current at ss, 125 C, within 2 mV" -body {
    set simulated [diodeVsg ss_125 [sizingValue design(finger_width)] [sizingValue design(m8_fingers)] \
        [sizingValue design(mp_length)] [sizingValue sizing(third,i8_full)]]
    set sized [sizingValue sizing(third,vsg8_full)]
    puts "  VSG8 [format %.4f $sized] V from the sizing, [format %.4f $simulated] V in ngspice"
    expr {abs($sized - $simulated) < 2e-3}
} -result 1

# Netlists from the sizing
test netlist-1.1 "the netlist repeats each device, carries no m= and holds the clamp's switches and pull-down" -body {
    set channel [open [file join [sizedDesign] netlist ldo_core.spice]]
    set text [read $channel]
    close $channel
    set found [list [regexp -all -line {^XMP_\d+ VOUT vg VDD VDD } $text] [regexp -all -line {^XM8_\d+ vg vg VDD VDD } $text] \
        [regexp -all {\sm=} $text] [regexp -all -line {^XCZ_\d+ FB VOUT cap_cmim} $text] \
        [regexp -all -line {^XMCG_1 vg cg VDD VDD } $text] [regexp -all -line {^XMCV_1 v1 cg VDD VDD } $text] \
        [regexp -all -line {^XMCO_1 VOUT cn VSS VSS } $text] [regexp -all -line {^XMCN_\d+ \S+ pb \S+ VSS } $text]]
    set wanted [list [sizingValue design(mp_fingers)] [sizingValue design(m8_fingers)] 0 [sizingValue design(cz_units)] \
        1 1 1 [sizingValue design(clamp_stack)]]
    expr {$found eq $wanted ? "same" : "found $found, wanted $wanted"}
} -result same

test netlist-1.2 "a missing sizing file fails" -body {
    ladexRun netlist -sizing [file join $::ladex::root tests cases no_such_sizing.tcl] -out [makeDirectory missing_out]
} -match glob -result "1 {*no sizing file *no_such_sizing.tcl: run ladex size first}"

test netlist-1.3 "a garbled sizing file fails" -body {
    ladexRun netlist -sizing [file join $::ladex::root tests cases ldo_garbled.tcl] -out [makeDirectory garbled_out]
} -match glob -result "1 {*does not read as a sizing file*}"

cleanupTests
