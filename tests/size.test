# Regulator sizing and netlist

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::size
package require ladex::gmid

set ladexCommand [file join $::ladex::root ladex ladex]

# Run a ladex command and return its status and output
proc ladexRun {args} {
    set status [catch {exec tclsh $::ladexCommand {*}$args 2>@1} output]
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

# Write designs/ldo.tcl with some lines replaced
proc designVariant {name edits} {
    set channel [open [file join $::ladex::root designs ldo.tcl]]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {error "designs/ldo.tcl has no line '$old'"}
        set text [string map [list $old $new] $text]
    }
    return [makeFile $text $name.tcl]
}

# Refusals at their limits
test size-1.1 "a minimum load just under three times MP's off current is refused on vout_high" -body {
    ::ladex::size::checkOffCurrent 1.0e-6 2.999e-6
} -returnCodes error -match glob -result "refused (row vout_high): MP's off current*"

test size-1.2 "a minimum load just over three times MP's off current passes" -body {
    ::ladex::size::checkOffCurrent 1.0e-6 3.001e-6
} -result {}

test size-2.1 "a pass device needing just more VSG than the amplifier gives is refused on vout_low" -body {
    ::ladex::size::checkPassDevice 1.051 1.05 9 5
} -returnCodes error -match glob -result "refused (row vout_low): MP needs a VSG of 1.051 V*"

test size-2.2 "a pass device the table cannot drive to full load is refused on vout_low" -body {
    ::ladex::size::checkPassDevice "" 1.05 9 5
} -returnCodes error -match glob -result "refused (row vout_low): MP needs a VSG of more than the table reaches*"

test size-2.3 "a pass device with gm/gds just under its floor is refused on psr_1m" -body {
    ::ladex::size::checkPassDevice 0.6 1.05 4.99 5
} -returnCodes error -match glob -result "refused (row psr_1m): MP's gm/gds*4.99, less than 5.00"

test size-2.4 "a pass device just inside both limits passes" -body {
    ::ladex::size::checkPassDevice 1.049 1.05 5.01 5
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

test size-5.1 "an M7 leaking just over half of Ibleed2 is refused on vout_high" -body {
    ::ladex::size::checkLeakage 2.01e-6 4e-6 2
} -returnCodes error -match glob -result "refused (row vout_high): M7 leaks 2.01 uA*"

test size-5.2 "an M7 leaking just under half of Ibleed2 passes" -body {
    ::ladex::size::checkLeakage 1.99e-6 4e-6 2
} -result {}

# Whole runs on design files
test size-6.1 "the regulator's design sizes and writes its report" -body {
    set out [makeDirectory size_out]
    lassign [ladexRun size -out $out] status output
    list $status [file exists [file join $out sizing.tcl]] [regexp {N = 50 with M8 of 6 fingers} $output]
} -result {0 1 1}

test size-6.2 "the design with a 104 kOhm divider is refused for MP's off current" -body {
    set design [designVariant weak_divider {"choice r1_units 4\n" "choice r1_units 8\n" "choice r2_units 6\n" "choice r2_units 12\n"}]
    ladexRun size -design $design -out [makeDirectory weak_out]
} -match glob -result "1 {*refused (row vout_high): MP's off current at ff, 125 C is 6.85 uA*}"

test size-6.3 "the design with an 80 um M7 of 2 um fingers is refused for its leakage" -body {
    set design [designVariant leaky_m7 {"choice m6_width 0.75 um\n" "choice m6_width 2 um\n" "choice k 20\n" "choice k 40\n"}]
    ladexRun size -design $design -out [makeDirectory leaky_out]
} -match glob -result "1 {*refused (row vout_high): M7 leaks*}"

test size-6.4 "a finger width the tables do not hold fails" -body {
    set design [designVariant odd_width {"choice m6_width 0.75 um\n" "choice m6_width 4 um\n"}]
    ladexRun size -design $design -out [makeDirectory odd_width_out]
} -match glob -result "1 {*no nmos table of 4 um fingers for corner set 'ss_125'*}"

test size-7.1 "a garbled design file fails" -body {
    ladexRun size -design [file join $::ladex::root tests cases ldo_garbled.tcl]
} -match glob -result "1 {*does not read as a design file: missing close-brace}"

test size-7.2 "a missing design file fails" -body {
    ladexRun size -design [file join $::ladex::root tests cases no_such_design.tcl]
} -match glob -result "1 {*no design file *no_such_design.tcl}"

test size-7.3 "a design file without a value fails" -body {
    ladexRun size -design [designVariant missing_key {"choice cz_units 8\n" ""}]
} -match glob -result "1 {*gives no value for 'cz_units'}"

test size-7.4 "a design file with a word for a number fails" -body {
    ladexRun size -design [designVariant word {"choice k 20\n" "choice k twenty\n"}]
} -match glob -result "1 {*choice k is 'twenty', not a number}"

test size-7.5 "a design file with a fraction for a count fails" -body {
    ladexRun size -design [designVariant fraction {"choice m8_fingers 6\n" "choice m8_fingers 6.5\n"}]
} -match glob -result "1 {*choice m8_fingers is '6.5', not a whole number}"

# Sizing figures against a second simulation
set sizingOut [file join [temporaryDirectory] size_out]
proc sizingValue {key} {
    set channel [open [file join $::sizingOut sizing.tcl]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "set" && [lindex $line 1] eq $key} {return [lindex $line 2]}
    }
    error "no $key in the sizing"
}

test size-8.1 "MP's off current at ff, 125 C against a direct operating point, within 5%" -body {
    set figures [spiceFigures "pass finger off" [join {
        ".lib cornerMOSlv.lib mos_ff" ".temp 125"
        "vs s 0 1.2" "vd d 0 1.0"
        "xm1 d s s s sg13_lv_pmos w=10u l=0.2u ng=1"
        ".control" "op" "print abs(i(vd))*300" ".endc"} \n]]
    set direct [dict get $figures abs(i(vd))*300]
    set sized [sizingValue sizing(pass,off_ff_125)]
    puts "  off current [format %.4g $sized] A from the sizing, [format %.4g $direct] A from ngspice"
    expr {[relative $sized $direct] < 0.05}
} -result 1

test size-8.2 "MP at the VSG of the sizing carries 10 mA at ss, 125 C in a direct operating point, within 3%" -body {
    set vsg [sizingValue sizing(pass,vsg_full)]
    set figures [spiceFigures "pass finger on" [join [list \
        ".lib cornerMOSlv.lib mos_ss" ".temp 125" \
        "vs s 0 1.2" "vd d 0 1.0" "vg g 0 [expr {1.2 - $vsg}]" \
        "xm1 d g s s sg13_lv_pmos w=10u l=0.2u ng=1" \
        ".control" "op" "print abs(i(vd))*300" ".endc"] \n]]
    set current [dict get $figures abs(i(vd))*300]
    puts "  [format %.4f $vsg] V from the sizing gives [format %.4g $current] A in ngspice"
    expr {abs($current - 10e-3) / 10e-3 < 0.03}
} -result 1

test size-8.3 "the quiescent current of the sizing at tt against an operating point of the netlist, within 10%" -body {
    set sized [sizingValue sizing(quiescent,tt_27,total)]
    set figures [spiceFigures "quiescent current" [join [list \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".include [file join $::ladex::root build netlist ldo_core.spice]" \
        "vdd VDD 0 1.2" "vref VREF 0 0.6" "ib VDD IBIAS 2u" \
        "xdut VDD 0 VREF IBIAS VOUT FB FB ldo_core" \
        ".control" "op" "print -i(vdd)" ".endc"] \n]]
    set simulated [dict get $figures -i(vdd)]
    puts "  quiescent current [format %.4g $sized] A from the sizing, [format %.4g $simulated] A in ngspice"
    expr {[relative $sized $simulated] < 0.10}
} -result 1

test size-8.4 "M7 leakage at ff, 125 C against a direct operating point of twenty 0.75 um fingers, within 10%" -body {
    set sized [sizingValue sizing(third,leak_ff_125)]
    set figures [spiceFigures "M7 leakage" [join [list \
        ".lib cornerMOSlv.lib mos_ff" ".temp 125" \
        "vd d 0 1.1" "xm7 d 0 0 0 sg13_lv_nmos w=0.75u l=1u ng=1 m=20" \
        ".control" "op" "print abs(i(vd))" ".endc"] \n]]
    set direct [dict get $figures abs(i(vd))]
    puts "  leakage [format %.4g $sized] A from the sizing, [format %.4g $direct] A in ngspice"
    expr {[relative $sized $direct] < 0.10}
} -result 1

test size-8.5 "R1 against a hand calculation of four 20 um rppd segments at 260 Ohm per square, within 5%" -body {
    set hand [expr {4 * 260.0 * 20 / 1}]
    set sized [sizingValue sizing(divider,r1)]
    puts "  R1 [format %.1f $sized] Ohm from the sizing, [format %.1f $hand] Ohm from 260 Ohm per square"
    expr {[relative $sized $hand] < 0.05}
} -result 1

# Netlists from the sizing
test netlist-1.1 "the netlist repeats each device, carries no m= and holds the clamp" -body {
    set out [makeDirectory netlist_out]
    lassign [ladexRun netlist -sizing [file join $::sizingOut sizing.tcl] -out $out] status output
    set channel [open [file join $out netlist ldo_core.spice]]
    set text [read $channel]
    close $channel
    list $status [regexp -all -line {^XMP_\d+ VOUT vg VDD VDD } $text] [regexp -all -line {^XM8_\d+ vg vg VDD VDD } $text] \
        [regexp -all {\sm=} $text] [regexp -all -line {^XMC vg cg VDD VDD } $text] [regexp -all -line {^XCZ_\d+ FB VOUT cap_cmim} $text]
} -result {0 300 6 0 1 8}

test netlist-1.2 "a missing sizing file fails" -body {
    ladexRun netlist -sizing [file join $::ladex::root tests cases no_such_sizing.tcl] -out [makeDirectory missing_out]
} -match glob -result "1 {*no sizing file *no_such_sizing.tcl: run ladex size first}"

test netlist-1.3 "a garbled sizing file fails" -body {
    ladexRun netlist -sizing [file join $::ladex::root tests cases ldo_garbled.tcl] -out [makeDirectory garbled_out]
} -match glob -result "1 {*does not read as a sizing file*}"

cleanupTests
