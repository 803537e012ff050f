# Regulator netlist writer

package provide ladex::netlist 1.0
package require ladex::kit
package require ladex::size
package require ladex::floorplan
package require ladex::output

namespace eval ::ladex::netlist {
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # Values of a sizing file that are counts or drawn sizes
    # Every other value need only be a number. The design may leave out the
    # minimum load, so its count alone may be zero.
    variable counts [concat \
        [lmap key [concat $::ladex::size::counts r1_units r2_units] {string cat design($key)}] \
        {sizing(second,m5_fingers) sizing(pass,fingers)}]
    variable optionalCounts {design(minload_units)}
    variable sizes [lmap key [dict keys $::ladex::floorplan::drawn] {string cat design($key)}]
}

# Read a sizing file into a dictionary
proc ::ladex::netlist::readSizing {path} {
    if {![file exists $path]} {
        error "no sizing file $path: run ladex size first"
    }
    lassign [sourceSafe $path {list [array get design] [array get sizing]} "a sizing file"] design sizing
    foreach key $::ladex::size::netlistKeys {
        if {![dict exists $design $key]} {
            error "$path gives no design($key)"
        }
    }
    checkValues $path design $design
    checkValues $path sizing $sizing
    if {![dict exists $sizing second,m5_fingers]} {
        error "$path gives no sizing(second,m5_fingers)"
    }
    return [list $design $sizing]
}

# Source a file of set commands in a safe interpreter and give what a script reads from it
proc ::ladex::netlist::sourceSafe {path script kind} {
    set reader [interp create -safe]
    set status [catch {
        $reader invokehidden source $path
        $reader eval $script
    } result]
    interp delete $reader
    if {$status} {
        error "$path does not read as $kind: $result"
    }
    return $result
}

# Check that every value of one array of a sizing file is a number of its kind
proc ::ladex::netlist::checkValues {path array values} {
    variable counts
    variable optionalCounts
    variable sizes
    dict for {key value} $values {
        set name $array\($key)
        if {$name in $optionalCounts} {
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                error "$path gives $name = '$value', not a whole count"
            }
        } elseif {$name in $counts} {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$path gives $name = '$value', not a whole positive count"
            }
        } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path gives $name = '$value', not a number"
        } elseif {$name in $sizes && $value <= 0} {
            error "$path gives $name = '$value', not a positive size"
        }
    }
}

# Repeat one device as separate instances
proc ::ladex::netlist::repeat {name count pins model parameters} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X${name}_$i $pins $model $parameters"
    }
    return $lines
}

# Write a chain of resistor units between two nets
proc ::ladex::netlist::chain {name count from to} {
    set rppd [::ladex::kit::unitParameters rppd]
    set lines {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "[string tolower $name]_$i"}]
        lappend lines "X${name}_$i $previous $next VSS rppd $rppd"
        set previous $next
    }
    return $lines
}

# Build the ldo_core subcircuit
proc ::ladex::netlist::core {design sizing} {
    variable nmos
    variable pmos
    set cmim [::ladex::kit::unitParameters cmim]
    dict with design {}
    set unit "w=${unit_width}u l=${unit_length}u ng=1"
    set finger "w=${finger_width}u l=${mp_length}u ng=1"
    set m5 "w=${unit_width}u l=${m5_length}u ng=1"
    set m6 "w=${m6_width}u l=${m6_length}u ng=1"
    set lines [list ".subckt ldo_core VDD VSS VREF IBIAS VOUT FB EAIN"]

    # Bias from IBIAS
    lappend lines "* Bias"
    lappend lines {*}[repeat MB $bias_units "IBIAS IBIAS VSS VSS" $nmos $unit]
    lappend lines {*}[repeat M0 $tail_units "tail IBIAS VSS VSS" $nmos $unit]
    lappend lines {*}[repeat MBL1 $bleed1_units "n2 IBIAS VSS VSS" $nmos $unit]
    lappend lines {*}[repeat MBN $reference_units "pb IBIAS VSS VSS" $nmos $unit]
    lappend lines {*}[repeat MBP $reference_units "pb pb VDD VDD" $pmos $unit]
    lappend lines {*}[repeat MBL2 $bleed2_units "vg pb VDD VDD" $pmos $unit]
    lappend lines {*}[repeat MBV $minload_units "VOUT IBIAS VSS VSS" $nmos $unit]

    # First stage
    lappend lines "* First stage"
    lappend lines {*}[repeat M1 $pair_units "x3 EAIN tail VSS" $nmos $unit]
    lappend lines {*}[repeat M2 $pair_units "v1 VREF tail VSS" $nmos $unit]
    lappend lines {*}[repeat M3 $pair_units "x3 x3 VDD VDD" $pmos $unit]
    lappend lines {*}[repeat M4 $pair_units "v1 x3 VDD VDD" $pmos $unit]

    # Second and third stages
    lappend lines "* Second and third stages"
    lappend lines {*}[repeat M5 [dict get $sizing second,m5_fingers] "n2 v1 VDD VDD" $pmos $m5]
    lappend lines {*}[repeat M6 1 "n2 n2 VSS VSS" $nmos $m6]
    lappend lines {*}[repeat M7 [expr {int($k)}] "vg n2 VSS VSS" $nmos $m6]
    lappend lines {*}[repeat M8 $m8_fingers "vg vg VDD VDD" $pmos $finger]

    # Pass device
    lappend lines "* Pass device"
    lappend lines {*}[repeat MP $mp_fingers "VOUT vg VDD VDD" $pmos $finger]

    # Bias-loss clamp
    # cg stays at VDD while the bias flows and falls to VSS without it, which
    # turns on the switches that hold v1 and vg at VDD and, through the
    # inverter to cn, the one that empties VOUT.
    lappend lines "* Bias-loss clamp"
    set weak "w=${clamp_width}u l=${clamp_length}u ng=1"
    set switch "w=${unit_width}u l=${switch_length}u ng=1"
    lappend lines {*}[repeat MCP $clamp_pullup_units "cg pb VDD VDD" $pmos $unit]
    set upper cg
    for {set i 1} {$i <= $clamp_stack} {incr i} {
        set lower [expr {$i == $clamp_stack ? "VSS" : "cs_$i"}]
        lappend lines "XMCN_$i $upper pb $lower VSS $nmos $weak"
        set upper $lower
    }
    lappend lines "XMCIP_1 cn cg VDD VDD $pmos $switch" "XMCIN_1 cn cg VSS VSS $nmos $switch"
    lappend lines "XMCV_1 v1 cg VDD VDD $pmos $switch"
    lappend lines "XMCG_1 vg cg VDD VDD $pmos $switch"
    lappend lines "XMCO_1 VOUT cn VSS VSS $nmos $switch"

    # Dummies of the mirror pairs
    # Give every mirror pair of the layout its two end dummies, with drain, gate
    # and source on the pair's source, and a filler where a pair has one unit.
    lappend lines "* Dummies of the mirror pairs"
    set layout [dict merge $design [dict create m5_fingers [dict get $sizing second,m5_fingers]]]
    set count 0
    foreach {group cell members} [::ladex::floorplan::groups $layout] {
        if {$cell ni {mirror_pair_n mirror_pair_p}} continue
        set model [expr {$cell eq "mirror_pair_n" ? $nmos : $pmos}]
        foreach pair $members {
            set source [dict get $pair S]
            set dummies 2
            if {[dict get $pair DB] eq $source && [dict get $pair GB] eq $source} {
                incr dummies
            }
            for {set i 0} {$i < $dummies} {incr i} {
                incr count
                lappend lines "XMD_$count $source $source $source [dict get $pair B] $model $unit"
            }
        }
    }

    # Divider and zero capacitor
    lappend lines "* Divider and zero capacitor"
    lappend lines {*}[chain R1 $r1_units VOUT FB]
    lappend lines {*}[chain R2 $r2_units FB VSS]
    for {set i 1} {$i <= $cz_units} {incr i} {
        lappend lines "XCZ_$i FB VOUT cap_cmim $cmim"
    }
    lappend lines ".ends ldo_core"
    return $lines
}

# Give the layout parameters of a sizing, in the order of the file
proc ::ladex::netlist::layoutParameters {design sizing} {
    set layout {}
    foreach key $::ladex::size::netlistKeys {
        dict set layout $key [dict get $design $key]
    }
    dict set layout m5_fingers [dict get $sizing second,m5_fingers]
    dict set layout mp_rows [::ladex::floorplan::arrayRows [dict get $design mp_fingers] [dict get $design m8_fingers]]
    return $layout
}

# Write the netlists and the layout parameters
proc ::ladex::netlist::main {options} {
    set sizingFile [file join $::ladex::root build ldo sizing.tcl]
    set out [file join $::ladex::root build]
    foreach {key value} $options {
        switch -- $key {
            -sizing {set sizingFile $value}
            -out {set out $value}
            default {error "unknown option $key (use -sizing, -out)"}
        }
    }
    lassign [readSizing $sizingFile] design sizing
    set header "* Written by ladex netlist from [file tail $sizingFile]. Do not edit."

    # Build ldo_core
    set core "$header\n\n[join [core $design $sizing] \n]\n"

    # Build ldo, which joins FB and EAIN with a strap
    set top "$header\n\n[join [list ".subckt ldo VDD VSS VREF IBIAS VOUT" \
        "Xcore VDD VSS VREF IBIAS VOUT FB FB ldo_core" ".ends ldo"] \n]\n"

    # Build the layout parameters
    set lines [list "# Layout parameters, written by ladex netlist from [file tail $sizingFile]" ""]
    dict for {key value} [layoutParameters $design $sizing] {
        lappend lines "set layout($key) $value"
    }

    # Write all three, ldo_core last, since make takes it as the target
    ::ladex::output::writeFiles [list \
        [file join $out netlist ldo.spice] $top \
        [file join $out ldo layout.tcl] "[join $lines \n]\n" \
        [file join $out netlist ldo_core.spice] $core]
    puts "netlist: wrote [file join $out netlist ldo_core.spice], ldo.spice and [file join $out ldo layout.tcl]"
}
