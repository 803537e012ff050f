# Open-loop supply gain against ngspice

package provide ladex::null 1.0
package require ladex::kit
package require ladex::netlist
package require ladex::operating
package require ladex::model
package require ladex::predict
package require ladex::output

namespace eval ::ladex::null {
    # Read the gains at the loop bench's lowest frequency, below every pole
    variable frequency 0.01
    variable quantities {gm gds gmb}

    # Nets of the bench that carry the names of ldo_core's pins
    variable pins {VDD VREF IBIAS VOUT FB EAIN}

    # Step each value by a thousandth for its sensitivity
    variable nudge 1.001
}

# List the MOS device groups of the model, one entry per group of repeated units
proc ::ladex::null::groups {design sizing} {
    set result {}
    foreach device [::ladex::model::devices $design $sizing] {
        if {[dict get $device model] in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend result $device
        }
    }
    return $result
}

# Give the ngspice name of a node of ldo_core in the bench
proc ::ladex::null::nodePath {node} {
    variable pins
    if {$node in $pins} {return $node}
    return xdut.[string tolower $node]
}

# Give the ngspice name of a device group's first unit
proc ::ladex::null::devicePath {device} {
    return n.xdut.x[string tolower [dict get $device name]].n[dict get $device model]
}

# Write the deck that measures the operating point and the gains at two loads
#
# The loop is opened as in the loop bench, by a source between FB and EAIN.
# Two ac runs, one driven from VDD and one from the probe, are added so that
# EAIN carries no signal. That gives G_ol as the model defines it, with the
# closed loop's operating point.
proc ::ladex::null::deck {design set loads nodes devices} {
    variable frequency
    lassign [dict get $::ladex::kit::sets $set] process temp passive
    set lines [list "* Open-loop supply gain at $set" \
        ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$passive" ".lib cornerCAP.lib cap_$passive" \
        ".temp $temp" ".option klu" \
        ".include [file join $::ladex::root benches stimulus.inc]" ".include ldo_core.spice" "" \
        "Vdd VDD 0 dc [dict get $design vdd] ac 1" "xstimulus VDD VREF IBIAS ldo_stimulus" \
        "xdut VDD 0 VREF IBIAS VOUT FB EAIN ldo_core" "vprobe EAIN FB dc 0 ac 0" \
        "Iload VOUT 0 dc [lindex $loads 0]" "xoutput VOUT ldo_output esr=[dict get $design esr_low]" "" \
        ".control" "set num_threads=1" "op"]
    foreach node $nodes {
        lappend lines "echo NODE $node \$&v([nodePath $node])"
    }
    foreach device $devices {
        set path [devicePath $device]
        lappend lines "echo DEVICE [dict get $device name] [join [lmap quantity {ids gm gds gmb} {string cat "\$&@$path\[$quantity\]"}]]"
    }
    foreach load $loads {
        if {$load ne [lindex $loads 0]} {
            lappend lines "alter iload dc = $load" "op"
        }
        lappend lines "alter vdd acmag = 1" "alter vprobe acmag = 0" "ac lin 1 $frequency $frequency" \
            "let supply_vout = v(vout)" "let supply_eain = v(eain)" "set supply = \$curplot" \
            "alter vdd acmag = 0" "alter vprobe acmag = 1" "ac lin 1 $frequency $frequency" \
            "let gol = {\$supply}.supply_vout - {\$supply}.supply_eain / v(eain) * v(vout)" \
            "let closed = {\$supply}.supply_vout" "let loop = -v(fb) / v(eain)"
        set parts {}
        foreach name {gol closed loop} {
            lappend lines "let ${name}_re = real($name)" "let ${name}_im = imag($name)"
            lappend parts "\$&${name}_re" "\$&${name}_im"
        }
        lappend lines "echo GAINS $load [join $parts]"
    }
    lappend lines "echo null deck finished" ".endc" ".end"
    return [join $lines \n]
}

# Read the deck's printed lines
# Give a dictionary of nodes, devices with their id, gm, gds and gmb, and
# gains per load as G_ol, the closed-loop gain and T in real and imaginary
# pairs. Refuse a garbled, repeated or missing entry by its name.
proc ::ladex::null::parse {text nodes names loads} {
    set result [dict create nodes {} devices {} gains {}]
    set counts {NODE 1 DEVICE 4 GAINS 6}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $counts $kind]} continue
        set name [lindex $words 1]
        set values [lrange $words 2 end]
        if {[llength $words] < 2 || [llength $values] != [dict get $counts $kind]} {
            error "cannot read the ngspice line '$line'"
        }
        foreach value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "ngspice gave '$value' for [string tolower $kind] $name, not a finite number"
            }
        }
        set key [dict get {NODE nodes DEVICE devices GAINS gains} $kind]
        if {[dict exists $result $key $name]} {
            error "ngspice gave [string tolower $kind] $name twice"
        }
        switch -- $kind {
            NODE {dict set result nodes $name [lindex $values 0]}
            DEVICE {dict set result devices $name [dict create id [lindex $values 0] gm [lindex $values 1] \
                gds [lindex $values 2] gmb [lindex $values 3]]}
            GAINS {dict set result gains $name [dict create gol [lrange $values 0 1] h [lrange $values 2 3] \
                t [lrange $values 4 5]]}
        }
    }
    foreach {key expected kind} [list nodes $nodes node devices $names device gains $loads "gains at load"] {
        foreach name $expected {
            if {![dict exists $result $key $name]} {
                error "ngspice gave no $kind $name"
            }
        }
    }
    return $result
}

# Give the three conductance stamps of each device group as the model holds them
# Stamp each group once more with the tables, as the model does, and take
# its gm, gmb and gds stamps in the order that stampMos gives them.
proc ::ladex::null::conductances {design sizing tables set op} {
    set result {}
    foreach device [groups $design $sizing] {
        set kind [expr {[dict get $device model] eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        set width [::ladex::model::micron [dict get $device parameters w]]
        set length [::ladex::model::micron [dict get $device parameters l]]
        set table [::ladex::model::deviceTable $tables $set $kind $width $length]
        if {$table eq ""} continue
        set stamps [lindex [::ladex::model::stampMos $device $table $kind $width $length [dict get $op nodes]] 1]
        lassign $stamps gm gmb gds
        if {[lindex $gm 0] ne "vccs" || [lindex $gmb 0] ne "vccs" || [lindex $gds 0] ne "g"} {
            error "the model stamps [dict get $device name] as '[lrange $stamps 0 2]', not gm, gmb and gds"
        }
        dict set result [dict get $device name] [dict create gm $gm gmb $gmb gds $gds count [dict get $device count]]
    }
    return $result
}

# Give where a stamp holds its value, its value, and the stamp with a new value
proc ::ladex::null::valueIndex {stamp} {
    return [expr {[lindex $stamp 0] eq "vccs" ? 5 : 3}]
}

proc ::ladex::null::stampValue {stamp} {
    return [lindex $stamp [valueIndex $stamp]]
}

proc ::ladex::null::restamp {stamp value} {
    return [lreplace $stamp [valueIndex $stamp] [valueIndex $stamp] $value]
}

# Give the model with some stamps set to new values
# Take pairs of a stamp as the model holds it and its new value. Each pair
# replaces one stamp that no earlier pair replaced.
proc ::ladex::null::revalue {model changes} {
    set stamps [dict get $model stamps]
    set taken {}
    foreach {stamp value} $changes {
        set found ""
        foreach position [lsearch -all -exact $stamps $stamp] {
            if {$position ni $taken} {
                set found $position
                break
            }
        }
        if {$found eq ""} {
            error "the model holds no stamp '$stamp'"
        }
        lappend taken $found
        lset stamps $found [restamp $stamp $value]
    }
    dict set model stamps $stamps
    return $model
}

# Give the changes that put measured values in place of the tables' ones
# Take the measured values per unit, as ngspice gives them for one instance.
proc ::ladex::null::measuredChanges {held measured} {
    variable quantities
    set changes {}
    dict for {name entry} $held {
        if {![dict exists $measured $name]} {
            error "no measured values of $name"
        }
        foreach quantity $quantities {
            lappend changes [dict get $entry $quantity] [expr {[dict get $measured $name $quantity] * [dict get $entry count]}]
        }
    }
    return $changes
}

# Solve a model at the study's frequency
# Give G_ol, the closed-loop gain from VDD and T, each as a real and imaginary pair.
proc ::ladex::null::gains {model design} {
    variable frequency
    lassign [::ladex::predict::extendedPoint [::ladex::predict::compile $model] \
        [dict get $design cload] [dict get $design esr_low] $frequency] t h gol
    return [dict create gol $gol h $h t $t]
}

# Give the load where G_ol crosses zero on the line through two points
proc ::ladex::null::nullLoad {load1 gain1 load2 gain2} {
    if {$gain1 == $gain2} {
        error "G_ol is [format %.6g $gain1] at both loads, so its line has no null"
    }
    return [expr {$load1 - $gain1 * ($load2 - $load1) / ($gain2 - $gain1)}]
}

# Order terms by the size of their move of G_ol, the largest first
proc ::ladex::null::rank {terms} {
    return [lsort -real -decreasing -command {apply {{a b} {
        set x [expr {abs([lindex $a 4])}]
        set y [expr {abs([lindex $b 4])}]
        expr {$x < $y ? -1 : $x > $y ? 1 : 0}
    }}} $terms]
}

# Weigh each device value's part in the difference of G_ol
# Give one term per device and quantity: the name, the quantity, dG_ol/dln
# of the value, the model's error in percent of ngspice's value, and the move
# of G_ol when that value alone takes ngspice's.
proc ::ladex::null::terms {model design held measured} {
    variable quantities
    variable nudge
    set base [lindex [dict get [gains $model $design] gol] 0]
    set result {}
    dict for {name entry} $held {
        foreach quantity $quantities {
            set stamp [dict get $entry $quantity]
            set value [stampValue $stamp]
            set target [expr {[dict get $measured $name $quantity] * [dict get $entry count]}]
            set nudged [lindex [dict get [gains [revalue $model [list $stamp [expr {$value * $nudge}]]] $design] gol] 0]
            set moved [lindex [dict get [gains [revalue $model [list $stamp $target]] $design] gol] 0]
            set error [expr {$target == 0 ? 0.0 : 100.0 * ($value - $target) / abs($target)}]
            lappend result [list $name $quantity [expr {($nudged - $base) / log($nudge)}] $error [expr {$moved - $base}]]
        }
    }
    return [rank $result]
}

# Build the model at one load
proc ::ladex::null::modelAt {design sizing tables set load} {
    set op [::ladex::operating::solve $design [dict create m5_fingers [dict get $sizing second,m5_fingers]] \
        $tables $set $load [dict get $sizing units,$set,rppd]]
    return [list $op [::ladex::model::build $design $sizing $tables $set $op]]
}

# Write a load as ngspice reads it
proc ::ladex::null::spiceLoad {value} {
    return [format %.6gu [expr {$value * 1e6}]]
}

# Run the study at one corner set and load
proc ::ladex::null::study {design sizing tables set load step folder} {
    set devices [groups $design $sizing]
    set loads [list $load [expr {$load - $step}]]
    set spiceLoads [lmap value $loads {spiceLoad $value}]

    # Model at both loads
    set models {}
    foreach value $loads {
        lassign [modelAt $design $sizing $tables $set $value] op model
        lappend models [dict create op $op model $model gains [gains $model $design]]
    }
    lassign $models first second
    set op [dict get $first op]
    set nodes [lsearch -all -inline -not -exact [dict keys [dict get $op nodes]] VSS]
    puts [format "null: model solved at %s, %s and %s" $set [::ladex::predict::engineering $load A] \
        [::ladex::predict::engineering [lindex $loads 1] A]]

    # Deck with the netlist that the model reads
    file mkdir $folder
    ::ladex::output::writeFiles [list [file join $folder ldo_core.spice] \
        "* Written by ladex null from the sizing. Do not edit.\n\n[join [::ladex::netlist::core $design $sizing] \n]\n"]
    puts "null: ngspice at $set in $folder"
    set output [::ladex::kit::ngspice $folder [deck $design $set $spiceLoads $nodes $devices] null.sp]
    set measured [parse $output $nodes [lmap device $devices {dict get $device name}] $spiceLoads]

    # Model with ngspice's values, and each value's part
    set held [conductances $design $sizing $tables $set $op]
    set swapped [revalue [dict get $first model] [measuredChanges $held [dict get $measured devices]]]
    set terms [terms [dict get $first model] $design $held [dict get $measured devices]]
    puts "null: weighed [llength $terms] device values"

    set simulated [lmap value $spiceLoads {dict get $measured gains $value}]
    set nulls [dict create \
        model [nullLoad {*}[concat {*}[lmap value $loads entry $models {list $value [lindex [dict get $entry gains gol] 0]}]]] \
        ngspice [nullLoad {*}[concat {*}[lmap value $loads entry $simulated {list $value [lindex [dict get $entry gol] 0]}]]]]
    return [dict create set $set loads $loads op $op measured $measured held $held \
        model [dict get $first gains] swapped [gains $swapped $design] ngspice [lindex $simulated 0] \
        second [dict get $second gains] secondNgspice [lindex $simulated 1] terms $terms nulls $nulls]
}

# Give a complex pair's size in dB
proc ::ladex::null::decibels {value} {
    return [expr {20 * log10(hypot([lindex $value 0], [lindex $value 1]))}]
}

# Format the study as a report
proc ::ladex::null::report {result design shown} {
    variable frequency
    dict with result {}
    lassign $loads load lower
    set lines [list [format "Open-loop supply gain at %s, %s load, %s ESR, %g Hz" $set \
        [::ladex::predict::engineering $load A] [::ladex::predict::engineering [dict get $design esr_low] Ohm] $frequency]]

    # Operating point
    lappend lines "" "Operating point" [format "  %-8s %10s %10s %9s" node model ngspice "error mV"]
    dict for {node value} [dict get $op nodes] {
        if {![dict exists $measured nodes $node]} continue
        set other [dict get $measured nodes $node]
        lappend lines [format "  %-8s %10.5f %10.5f %+9.2f" $node $value $other [expr {1000 * ($value - $other)}]]
    }

    # Device values
    lappend lines "" "Device values of all units, model against ngspice" \
        [format "  %-8s %5s  %11s %11s %7s  %11s %11s %7s  %11s %11s %7s" device units \
            gm "" "error%" gds "" "error%" gmb "" "error%"]
    dict for {name entry} $held {
        set row [format "  %-8s %5d" $name [dict get $entry count]]
        foreach quantity {gm gds gmb} {
            set value [stampValue [dict get $entry $quantity]]
            set other [expr {[dict get $measured devices $name $quantity] * [dict get $entry count]}]
            set error [expr {$other == 0 ? 0.0 : 100.0 * ($value - $other) / abs($other)}]
            append row [format "  %11.4e %11.4e %+7.2f" $value $other $error]
        }
        lappend lines $row
    }

    # Gains
    lappend lines "" [format "Gains at %g Hz" $frequency] \
        [format "  %-42s %12s %12s %10s %10s" "" "G_ol V/V" "G_ol dB" "T dB" "PSR dB"]
    foreach {label entry} [list "extended form" $model "extended form with ngspice's gm, gds, gmb" $swapped \
            ngspice $ngspice] {
        lappend lines [format "  %-42s %+12.5f %12.2f %10.2f %10.2f" $label [lindex [dict get $entry gol] 0] \
            [decibels [dict get $entry gol]] [decibels [dict get $entry t]] [expr {-[decibels [dict get $entry h]]}]]
    }
    set difference [expr {[lindex [dict get $model gol] 0] - [lindex [dict get $ngspice gol] 0]}]
    lappend lines [format "  G_ol of the extended form less ngspice's: %+.5f V/V" $difference]

    # Terms
    lappend lines "" "Device values that move G_ol most when each alone takes ngspice's value" \
        [format "  %-8s %-8s %14s %9s %12s" device value "dG_ol/dln" "error%" "move V/V"]
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + [lindex $term 4]}]
    }
    foreach term [lrange $terms 0 [expr {$shown - 1}]] {
        lassign $term name quantity slope error move
        lappend lines [format "  %-8s %-8s %+14.3f %+9.2f %+12.5f" $name $quantity $slope $error $move]
    }
    lappend lines [format "  sum of all %d single moves: %+.5f V/V" [llength $terms] $sum]

    # Null
    lappend lines "" [format "Null of G_ol on the line through %s and %s" \
        [::ladex::predict::engineering $load A] [::ladex::predict::engineering $lower A]] \
        [format "  %-10s %14s %14s %14s" "" "G_ol at [::ladex::predict::engineering $lower A]" \
            "G_ol at [::ladex::predict::engineering $load A]" "null at"]
    foreach {label near far} [list model $model $second ngspice $ngspice $secondNgspice] {
        lappend lines [format "  %-10s %+14.5f %+14.5f %14s" $label [lindex [dict get $far gol] 0] \
            [lindex [dict get $near gol] 0] [::ladex::predict::engineering [format %.4g [dict get $nulls $label]] A]]
    }
    return $lines
}

# Run the study from the command line
proc ::ladex::null::main {options} {
    set sizingFile [file join $::ladex::root build ldo sizing.tcl]
    set tables [file join $::ladex::root build gmid]
    set out ""
    set set ""
    set load ""
    set step ""
    set shown 10
    foreach {key value} $options {
        switch -- $key {
            -sizing {set sizingFile $value}
            -gmid {set tables $value}
            -out {set out $value}
            -set {set set $value}
            -load {set load $value}
            -step {set step $value}
            -terms {set shown $value}
            default {error "unknown option $key (use -sizing, -gmid, -out, -set, -load, -step, -terms)"}
        }
    }
    if {![dict exists $::ladex::kit::sets $set]} {
        error "-set is '$set', not a corner set (known: [dict keys $::ladex::kit::sets])"
    }
    if {![string is double -strict $load] || $load <= 0} {
        error "-load is '$load', not a current in A above zero"
    }
    if {$step eq ""} {set step [expr {$load / 20.0}]}
    if {![string is double -strict $step] || $step <= 0 || $step >= $load} {
        error "-step is '$step', not a current in A between zero and the load"
    }
    if {![string is integer -strict $shown] || $shown < 1} {
        error "-terms is '$shown', not a whole number of at least 1"
    }
    if {$out eq ""} {set out [file join [file dirname $sizingFile] null.txt]}
    ::ladex::kit::where
    lassign [::ladex::netlist::readSizing $sizingFile] design sizing
    set start [clock milliseconds]
    set result [study $design $sizing $tables $set $load $step [file join [file dirname $out] null_run]]
    set lines [report $result $design $shown]
    ::ladex::output::writeFiles [list $out "[join $lines \n]\n"]
    puts [join $lines \n]
    puts [format "null: wrote %s in %.1f s" $out [expr {([clock milliseconds] - $start) / 1000.0}]]
}
