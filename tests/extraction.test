# Reduced extraction of the pass array

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::extraction

set cases [file join $::ladex::root tests cases extraction]
set leaf [file join $::ladex::root layout leaf]
set smallPlan [::ladex::floorplan::plan [::ladex::floorplan::readLayout [file join $::ladex::root tests cases layout_small.tcl]] $leaf]

# Write a made-up extraction of the small sizing's array
# Give every finger pieces of VDD, VOUT and vg of its own, each tied to its
# net by one resistor, as Magic's pieces are.
proc smallExtraction {mp m8} {
    set lines [list "* made-up extraction of the small array" ".subckt ldo_core VDD VSS VREF IBIAS VOUT FB EAIN"]
    for {set i 0} {$i < $mp + $m8} {incr i} {
        set drain [expr {$i < $mp ? "VOUT__d$i" : "vg__d$i"}]
        lappend lines "X$i $drain vg__g$i VDD__s$i VDD__s$i sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.2u"
        lappend lines "Rs$i VDD VDD__s$i 1.0" "Rg$i vg vg__g$i 2.0"
        if {$i < $mp} {lappend lines "Rd$i VOUT VOUT__d$i 1.0"} else {lappend lines "Rd$i vg vg__d$i 1.0"}
    }
    lappend lines "X100 vg n2 VSS VSS sg13_lv_nmos w=0.75u l=1u" "C1 VOUT VSS 1e-12" ".ends ldo_core"
    return [makeFile [join $lines \n] small_extraction_[clock clicks].spice]
}

# Solve the resistance between two nodes of a netlist's resistors
# Short the pass fingers from drain to source and drive 1 A in ngspice.
proc pinResistance {path} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        set fields [regsub -all {\s+} [string trim $line] " "]
        if {[string match {[Rr]*} $fields] && [llength [split $fields " "]] == 4 && [lindex [split $fields " "] 3] < 1e9} {
            lappend lines $fields
        } elseif {[string match {[Xx]*} $fields] && [string match "*w=10u l=0.2u*" $fields]} {
            lassign [split $fields " "] name drain gate source
            set drainBase [lindex [split [string map {__ \x01} $drain] \x01] 0]
            set gateBase [lindex [split [string map {__ \x01} $gate] \x01] 0]
            if {$drainBase ne $gateBase} {lappend lines "Rshort$name $drain $source 1e-3"}
        }
    }
    close $channel
    set figures [spiceFigures "pin resistance" [join [concat $lines [list "Itest VOUT VDD dc 1" "Rground VDD 0 1e-6" ".control" "op" "let r = v(VDD) - v(VOUT)" "print r" ".endc"]] \n]]
    return [dict get $figures r]
}

test extraction-1.1 "a via3 region of 1.6 by 3.8 um holds 3 by 8 cuts at the wide space" -body {
    ::ladex::extraction::cuts via3 1.6 3.8
} -result 24

test extraction-1.2 "just under 1.43 um a side, cuts keep the narrow space, 4 by 3 against 3 by 3" -body {
    list [::ladex::extraction::cuts via1 1.6 1.42] [::ladex::extraction::cuts via1 1.6 1.43]
} -result {12 9}

test extraction-1.3 "a strip's via1 region of 0.3 by 1.6 um holds 4 cuts, a TopVia2 region of 1.9 by 10 um 5" -body {
    list [::ladex::extraction::cuts via1 0.3 1.6] [::ladex::extraction::cuts via6 1.9 10.0]
} -result {4 5}

test extraction-1.4 "a region too small for a cut fails" -body {
    ::ladex::extraction::cuts via5 0.3 0.3
} -returnCodes error -match glob -result "*holds no cut"

test extraction-2.1 "a garbled value fails with its line" -body {
    ::ladex::extraction::readNetlist [file join $cases garbled.spice]
} -returnCodes error -match glob -result "*garbled.spice line 4: *positive value"

test extraction-2.2 "a netlist without .ends fails as truncated" -body {
    ::ladex::extraction::readNetlist [file join $cases truncated.spice]
} -returnCodes error -match glob -result "*has no .ends line (truncated)"

test extraction-2.3 "a zero resistor fails with its line" -body {
    ::ladex::extraction::readNetlist [file join $cases zero.spice]
} -returnCodes error -match glob -result "*zero.spice line 4: *positive value"

test extraction-2.4 "a missing netlist fails" -body {
    ::ladex::extraction::readNetlist [file join $cases no_such.spice]
} -returnCodes error -match glob -result "no extracted netlist *"

test extraction-3.1 "joining the pieces of VDD and vg drops the resistors and capacitors inside them" -body {
    lassign [::ladex::extraction::readNetlist [file join $cases pieces.spice]] header elements
    lassign [::ladex::extraction::collapse $elements {VDD vg}] kept dropped
    list [lmap element $kept {lindex $element 1}] $dropped
} -result {{{R4 VOUT VOUT__a 0.5} {C2 VDD VOUT 3e-15} {X1 VOUT__a vg VDD VDD sg13_lv_pmos w=10u l=0.2u}} 2e-15}

test extraction-4.1 "the small array's 20 MP and 2 M8 fingers become groups that keep every finger" -body {
    lassign [::ladex::extraction::reduce [smallExtraction 20 2] $smallPlan] header kept lines counts
    set mp 0
    set m8 0
    foreach line [lsearch -all -inline $lines Xarray*] {
        regexp {m=(\d+)$} $line -> m
        if {[lindex $line 1] eq "vg"} {incr m8 $m} else {incr mp $m}
    }
    puts "  [dict get $counts devices] devices and [dict get $counts resistors] resistors laid in"
    list $mp $m8 [llength [lsearch -all -inline $kept {X100 vg n2 *}]] [llength [lsearch -all -regexp $kept {__s|__g}]]
} -result {20 2 1 0}

test extraction-4.2 "the bus from the VDD pin to the first VDD strap is TopMetal2 by hand, 0.011 Ohm a square" -body {
    lassign [::ladex::extraction::reduce [smallExtraction 20 2] $smallPlan] header kept lines counts
    set array [dict get $smallPlan array]
    set first [lindex [dict get $array strap_x] [lsearch [dict get $array straps] VDD]]
    set length [expr {$first + 1.0 - [dict get $smallPlan spines VDD]}]
    set hand [expr {0.011 * $length / 12.0}]
    set line [lsearch -inline -regexp $lines {^Rarray\d+ VDD array_bus_VDD_}]
    puts "  [format {%.5f Ohm from the netlist, %.5f Ohm by hand over %.2f um} [lindex $line 3] $hand $length]"
    expr {abs([lindex $line 3] - $hand) / $hand < 1e-4}
} -result 1

test extraction-4.3 "an extraction with fewer fingers than the floor plan fails" -body {
    ::ladex::extraction::reduce [smallExtraction 19 2] $smallPlan
} -returnCodes error -match glob -result "*has 19 MP and 2 M8 fingers, but the floor plan has 20 and 2"

test extraction-5.1 "the reduced core keeps the full extraction's devices and its resistance from VDD pin to VOUT pin within 5%" -body {
    set full [file join $::ladex::root build extracted ldo_core.spice]
    set reduced [file join $::ladex::root build reduced ldo_core.spice]
    foreach path [list $full $reduced] {
        if {![file exists $path]} {error "no $path: run make extraction first"}
    }
    set fingers 0
    set channel [open $reduced]
    foreach line [split [read $channel] \n] {
        if {[regexp {^Xarray\d+ .* m=(\d+)$} $line -> m]} {incr fingers $m}
    }
    close $channel
    set rFull [pinResistance $full]
    set rReduced [pinResistance $reduced]
    puts [format "  %d fingers, %.4f Ohm full, %.4f Ohm reduced" $fingers $rFull $rReduced]
    list $fingers [expr {abs($rReduced - $rFull) / $rFull < 0.05}]
} -result {306 1}

test extraction-6.1 "figures within their limits pass, each given reduced and full in both orders" -body {
    set a [makeFile "psr tt: vout_v=1.0000, psr_dc_db=50.0, psr_1m_db=63.0\nloop tt: pm_deg=70.0" a.txt]
    set b [makeFile "psr tt: vout_v=1.0009, psr_dc_db=50.9, psr_1m_db=62.1\nloop tt: pm_deg=71.9" b.txt]
    set names {psr_dc_db psr_1m_db pm_deg vout_v}
    list [lindex [::ladex::extraction::compare $a $b $names] 1] [lindex [::ladex::extraction::compare $b $a $names] 1]
} -result {{} {}}

test extraction-6.2 "each figure just past its limit misses" -body {
    set a [makeFile "psr tt: vout_v=1.0000, psr_dc_db=50.0, psr_1m_db=63.0\nloop tt: pm_deg=70.0" a.txt]
    set b [makeFile "psr tt: vout_v=1.0011, psr_dc_db=51.1, psr_1m_db=61.9\nloop tt: pm_deg=72.1" b.txt]
    set names {psr_dc_db psr_1m_db pm_deg vout_v}
    list [lindex [::ladex::extraction::compare $a $b $names] 1] [lindex [::ladex::extraction::compare $b $a $names] 1]
} -result {{psr_dc_db psr_1m_db pm_deg vout_v} {psr_dc_db psr_1m_db pm_deg vout_v}}

test extraction-6.3 "a missing figure fails" -body {
    set a [makeFile "psr tt: vout_v=1.0000, psr_dc_db=50.0, psr_1m_db=63.0\nloop tt: pm_deg=70.0" a.txt]
    set b [makeFile "psr tt: vout_v=1.0000, psr_dc_db=50.0\nloop tt: pm_deg=70.0" b.txt]
    ::ladex::extraction::compare $a $b {psr_dc_db psr_1m_db pm_deg vout_v}
} -returnCodes error -result "the full extraction's figures have no psr_1m_db"

test extraction-6.4 "a garbled figure fails with its line" -body {
    set a [makeFile "psr tt: vout_v=1.0000, psr_dc_db=fifty\nloop tt: pm_deg=70.0" a.txt]
    ::ladex::extraction::figures $a
} -returnCodes error -match glob -result "*line 1: 'psr_dc_db=fifty' does not read as name=number"

test extraction-6.5 "the rejection at 2 and 10 MHz just inside and just past 1 dB, each given reduced and full in both orders" -body {
    set a [makeFile "psr ss: vout_v=1.0000, psr_2m_db=50.0, psr_10m_db=40.0" a.txt]
    set inside [makeFile "psr ss: vout_v=1.0000, psr_2m_db=50.95, psr_10m_db=39.05" inside.txt]
    set past [makeFile "psr ss: vout_v=1.0000, psr_2m_db=51.05, psr_10m_db=38.95" past.txt]
    set names {psr_2m_db psr_10m_db}
    list [lindex [::ladex::extraction::compare $a $inside $names] 1] [lindex [::ladex::extraction::compare $inside $a $names] 1] \
        [lindex [::ladex::extraction::compare $a $past $names] 1] [lindex [::ladex::extraction::compare $past $a $names] 1]
} -result {{} {} {psr_2m_db psr_10m_db} {psr_2m_db psr_10m_db}}

test extraction-6.6 "a figure without a limit fails" -body {
    set a [makeFile "psr tt: vout_v=1.0000, psr_dc_db=50.0" a.txt]
    ::ladex::extraction::compare $a $a {psr_dc_db gain_db}
} -returnCodes error -result "no limit of the comparison for gain_db"

test extraction-6.7 "the comparison runs at the typical item and at the four items of least margin, each on figures with a limit" -body {
    set found {}
    dict for {item entry} $::ladex::extraction::items {
        foreach name [dict get $entry figures] {
            if {![dict exists $::ladex::extraction::limits $name]} {error "$item compares $name, which has no limit"}
        }
        lappend found [list $item [dict get $entry corner] [dict get $entry at] [dict get $entry figures]]
    }
    join $found \n
} -result {typical tt {temp=27 iload=10m esr=10m} {psr_dc_db psr_1m_db pm_deg vout_v}
pm_least ff {temp=-40 iload=0 esr=10m} pm_deg
psr_dc_least ss {temp=125 iload=10m esr=10m} {psr_dc_db vout_v}
psr_2m_least ss {temp=-40 iload=10m esr=100m} {psr_2m_db vout_v}
psr_10m_least ff {temp=-40 iload=10m esr=100m} {psr_10m_db vout_v}}

test extraction-6.8 "an unknown item and a job count of zero fail before any run" -body {
    list [ladexRun compare -items {typical nosuch}] [ladexRun compare -items typical -jobs 0]
} -result {{1 {ladex compare: no item 'nosuch' of the comparison (items: typical, pm_least, psr_dc_least, psr_2m_least, psr_10m_least)}} {1 {ladex compare: -jobs is '0', not a whole number of at least 1}}}

cleanupTests
