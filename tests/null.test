# Open-loop supply gain against ngspice

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::null

# Lines as the deck prints them, for two nodes, two devices and two loads
set printed {
NODE VOUT 1.00057
NODE xdut.v1 0.762589
DEVICE M1_1 1.57568E-07 5.46995E-06 1.33807E-07 6.11837E-07
DEVICE M2_1 1.57415E-07 5.46885E-06 1.31527E-07 6.11177E-07
GAINS 1000u 6.39504e-02 -4.24271e-06 2.38771e-05 6.55248e-12 2.67481e+03 -1.82050e-01
GAINS 950u -6.05231e-02 4.46848e-06 -2.16488e-05 7.81160e-12 2.79757e+03 -2.01226e-01
}
set expected {{VOUT xdut.v1} {M1_1 M2_1} {1000u 950u}}

# Read the printed lines with one of them edited
proc parseEdited {from to} {
    ::ladex::null::parse [string map [list $from $to] $::printed] {*}$::expected
}

test null-1.1 "the deck's lines read into nodes, device values and gains" -body {
    set result [::ladex::null::parse $printed {*}$expected]
    list [dict get $result nodes xdut.v1] [dict get $result devices M2_1 gds] \
        [dict get $result gains 950u gol] [dict get $result gains 1000u t]
} -result {0.762589 1.31527E-07 {-6.05231e-02 4.46848e-06} {2.67481e+03 -1.82050e-01}}

test null-1.2 "a missing device fails and names it" -body {
    parseEdited "DEVICE M2_1" "DEVICE M3_1"
} -returnCodes error -result "ngspice gave no device M2_1"

test null-1.3 "a missing load fails and names it" -body {
    parseEdited "GAINS 950u" "GAINS 900u"
} -returnCodes error -result "ngspice gave no gains at load 950u"

test null-1.4 "a value that is not a finite number fails and names its entry" -body {
    parseEdited "1.31527E-07" "nan"
} -returnCodes error -result "ngspice gave 'nan' for device M2_1, not a finite number"

test null-1.5 "a device line with a value too few fails" -body {
    parseEdited " 6.11177E-07" ""
} -returnCodes error -match glob -result "cannot read the ngspice line 'DEVICE M2_1 *'"

test null-1.6 "an entry given twice fails" -body {
    parseEdited "NODE VOUT 1.00057" "NODE VOUT 1.00057\nNODE VOUT 1.00058"
} -returnCodes error -result "ngspice gave node VOUT twice"

# G_ol of +0.1 at 1 mA and -0.05 at 950 uA puts the null at
# 1 mA - 0.1 * (-50 uA) / (-0.15) = 966.67 uA.
test null-2.1 "the null lies where the line through two points crosses zero, in both orders" -body {
    list [format %.2f [expr {1e6 * [::ladex::null::nullLoad 1e-3 0.1 0.95e-3 -0.05]}]] \
        [format %.2f [expr {1e6 * [::ladex::null::nullLoad 0.95e-3 -0.05 1e-3 0.1]}]]
} -result {966.67 966.67}

test null-2.2 "equal gains at both loads fail" -body {
    ::ladex::null::nullLoad 1e-3 0.1 0.95e-3 0.1
} -returnCodes error -result "G_ol is 0.1 at both loads, so its line has no null"

test null-2.3 "terms rank by the size of their move, the larger given second" -body {
    lmap term [::ladex::null::rank {{M3_1 gm 1.0 0.5 0.5} {M1_1 gds -2.0 0.2 -2.0}}] {lindex $term 0}
} -result {M1_1 M3_1}

test null-2.4 "terms rank by the size of their move, the larger given first" -body {
    lmap term [::ladex::null::rank {{M1_1 gds -2.0 0.2 -2.0} {M3_1 gm 1.0 0.5 0.5}}] {lindex $term 0}
} -result {M1_1 M3_1}

# Model of the sized design at one item
proc sizedModel {set load} {
    lassign [::ladex::netlist::readSizing [file join [sizedDesign] ldo sizing.tcl]] design sizing
    set tables [file join $::ladex::root build gmid]
    lassign [::ladex::null::modelAt $design $sizing $tables $set $load] op model
    set held [::ladex::null::conductances $design $sizing $tables $set $op]
    return [list $design $sizing $tables $op $model $held]
}

# Give the value of the stamp of a device group with its kind and controlling node
proc stampOf {model base kind control} {
    foreach stamp [dict get $model stamps] {
        if {[lindex $stamp end] ne $base || [lindex $stamp 0] ne $kind} continue
        if {$kind eq "g" || [lindex $stamp 3] eq $control} {return [::ladex::null::stampValue $stamp]}
    }
    error "no $kind stamp of $base controlled from $control"
}

test null-3.1 "the model's own values leave its stamps and G_ol as they were" -body {
    lassign [sizedModel tt_27 1e-3] design sizing tables op model held
    set changes {}
    dict for {name entry} $held {
        foreach quantity {gm gds gmb} {
            lappend changes [dict get $entry $quantity] [::ladex::null::stampValue [dict get $entry $quantity]]
        }
    }
    set same [::ladex::null::revalue $model $changes]
    list [expr {[dict get $same stamps] eq [dict get $model stamps]}] \
        [expr {[dict get [::ladex::null::gains $same $design] gol] eq [dict get [::ladex::null::gains $model $design] gol]}]
} -result {1 1}

# M1's units have their gate on EAIN and their bulk on VSS, so gm, gmb and
# gds of the group are told apart by their stamps.
test null-3.2 "measured values per unit land in M1's gm, gmb and gds stamps times its units" -body {
    lassign [sizedModel tt_27 1e-3] design sizing tables op model held
    set measured {}
    dict for {name entry} $held {
        dict set measured $name [dict create gm 1e-9 gds 1e-9 gmb 1e-9]
    }
    dict set measured M1_1 [dict create gm 5e-6 gds 1e-7 gmb 6e-7]
    set units [dict get $held M1_1 count]
    set swapped [::ladex::null::revalue $model [::ladex::null::measuredChanges $held $measured]]
    lmap value [list [stampOf $swapped M1 vccs EAIN] [stampOf $swapped M1 vccs VSS] [stampOf $swapped M1 g ""]] {
        format %.4g [expr {$value / $units}]
    }
} -result {5e-06 6e-07 1e-07}

test null-3.3 "a stamp that the model does not hold fails" -body {
    lassign [sizedModel tt_27 1e-3] design sizing tables op model held
    ::ladex::null::revalue $model {{g nowhere VSS 1e-6 M9} 2e-6}
} -returnCodes error -result "the model holds no stamp 'g nowhere VSS 1e-6 M9'"

test null-3.4 "a device without measured values fails and names it" -body {
    lassign [sizedModel tt_27 1e-3] design sizing tables op model held
    ::ladex::null::measuredChanges $held [dict remove [dict map {name entry} $held {dict create gm 1 gds 1 gmb 1}] MP_1]
} -returnCodes error -result "no measured values of MP_1"

# With ngspice's own gm, gds and gmb in every device, the model must give
# ngspice's G_ol at DC, since the capacitances play no part there. A gain
# read with a wrong sign in the deck, a stamp in the wrong role or values
# not scaled by their units would miss by far more than 0.5%.
test null-4.1 "the model with ngspice's device values gives ngspice's G_ol within 0.5% at tt_27 and 1 mA" -body {
    lassign [sizedModel tt_27 1e-3] design sizing tables op model held
    set result [::ladex::null::study $design $sizing $tables tt_27 1e-3 5e-5 [makeDirectory null_run]]
    set swapped [lindex [dict get $result swapped gol] 0]
    set simulated [lindex [dict get $result ngspice gol] 0]
    puts "  G_ol: model [format %.5f [lindex [dict get $result model gol] 0]], with ngspice's values [format %.5f $swapped], ngspice [format %.5f $simulated]"
    expr {[relative $swapped $simulated] < 0.005}
} -result 1

test null-5.1 "a load of zero, just past its limit, is refused" -body {
    ladexRun null -set tt_27 -load 0
} -result {1 {ladex null: -load is '0', not a current in A above zero}}

test null-5.2 "a step as large as the load, just past its limit, is refused" -body {
    ladexRun null -set tt_27 -load 1e-3 -step 1e-3
} -result {1 {ladex null: -step is '1e-3', not a current in A between zero and the load}}

test null-5.3 "an unknown corner set is refused" -body {
    ladexRun null -set nokit -load 1e-3
} -match glob -result {1 {ladex null: -set is 'nokit', not a corner set *}}

test null-5.4 "a count of zero terms, just past its limit, is refused" -body {
    ladexRun null -set tt_27 -load 1e-3 -terms 0
} -result {1 {ladex null: -terms is '0', not a whole number of at least 1}}

test null-5.5 "a garbled load is refused" -body {
    ladexRun null -set tt_27 -load 1mA
} -result {1 {ladex null: -load is '1mA', not a current in A above zero}}

cleanupTests
