# Regulation at the extreme corners

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::corners

set limits [file join $::ladex::root signoff ldo.limits.toml]

test corners-1.1 "the limits come from the specification" -body {
    list [::ladex::corners::limit $limits vout_low min] [::ladex::corners::limit $limits vout_high max]
} -result {0.980 1.020}

test corners-1.2 "a row the limits file does not hold fails" -body {
    ::ladex::corners::limit $limits vout_middle max
} -returnCodes error -match glob -result "*gives no max for the row vout_middle"

test corners-1.3 "a missing limits file fails" -body {
    ::ladex::corners::limit [file join $::ladex::root signoff no_such.toml] vout_low min
} -returnCodes error -match glob -result "no limits file *"

# Limits just past and just inside
foreach {name min max expected} {
    2.1 0.9799 1.0100 {vout_low at ff, 125 C: 0.9799 V, below 0.980 V}
    2.2 0.9801 1.0100 {}
    2.3 0.9900 1.0201 {vout_high at ff, 125 C: 1.0201 V, above 1.020 V}
    2.4 0.9900 1.0199 {}
} {
    test corners-$name "VOUT from $min to $max V at ff, 125 C" -body {
        ::ladex::corners::judge [dict create corner ff temp 125 vout_min_v $min vout_max_v $max] 0.980 1.020
    } -result [expr {$expected eq "" ? "" : [list $expected]}]
}

test corners-3.1 "a line of signoff sim reads into figures" -body {
    dict get [::ladex::corners::figures "regulation ff temp=125.0: vout_min_v=1.0001, vout_max_v=1.0075, load_reg_mv_ma=-0.74197"] vout_max_v
} -result 1.0075

test corners-3.2 "a garbled line fails" -body {
    ::ladex::corners::figures "regulation ff temp=125.0: vout_min_v=1.0001, vout_max_v=1.00x75"
} -returnCodes error -match glob -result "cannot read ' vout_max_v=1.00x75'*"

test corners-3.3 "a line without vout_max_v fails" -body {
    ::ladex::corners::figures "regulation ff temp=125.0: vout_min_v=1.0001"
} -returnCodes error -match glob -result "no vout_max_v in *"

test corners-3.4 "a line of another bench fails" -body {
    ::ladex::corners::figures "iq ff temp=125.0: iq_ua=41.5"
} -returnCodes error -match glob -result "cannot read 'iq ff*' as a regulation result"

test corners-4.1 "VOUT at ff, 125 C and no load through signoff sim against a direct operating point, within 1 mV" -body {
    set here [pwd]
    cd $::ladex::root
    set status [catch {exec signoff sim signoff/ldo.toml regulation --schematic --corner ff --samples 0 --at temp=125 2>@1} output]
    cd $here
    if {$status} {error $output}
    set line [lsearch -inline -regexp [split $output \n] {^regulation }]
    set viaSignoff [dict get [::ladex::corners::figures $line] vout_max_v]
    set figures [spiceFigures "ff hot no load" [join [list \
        ".lib cornerMOSlv.lib mos_ff" ".lib cornerRES.lib res_bcs" ".lib cornerCAP.lib cap_bcs" ".temp 125" \
        ".include [file join $::ladex::root build netlist ldo_core.spice]" \
        ".include [file join $::ladex::root build netlist ldo.spice]" \
        "vdd VDD 0 1.2" "vref VREF 0 0.6" "ib VDD IBIAS 2u" \
        "xdut VDD 0 VREF IBIAS VOUT ldo" \
        ".control" "set num_threads=1" "op" "print v(vout)" ".endc"] \n]]
    set direct [dict get $figures v(vout)]
    puts "  VOUT [format %.5f $viaSignoff] V through signoff sim, [format %.5f $direct] V in a direct operating point"
    expr {abs($viaSignoff - $direct) < 1e-3}
} -result 1

cleanupTests
