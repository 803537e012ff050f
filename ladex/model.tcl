# Small-signal model from the sizing

package provide ladex::model 1.0
package require ladex::gmid
package require ladex::netlist

namespace eval ::ladex::model {
    # Hold these nodes by ideal sources: ground, the reference and the supply
    variable grounds {VSS VREF}
    variable supply VDD
}

# Read the devices of ldo_core as the netlist writer gives them
# Keep each answer under the netlist it reads, since a search builds models
# of the same netlist at several corner sets and loads.
proc ::ladex::model::devices {design sizing} {
    variable read
    set lines [::ladex::netlist::core $design $sizing]
    if {[info exists read($lines)]} {return $read($lines)}
    set devices {}
    set index {}
    foreach line $lines {
        set parsed [parseLine $line]
        if {$parsed eq ""} continue
        lassign $parsed name base model pins parameters

        # Count repeated instances once, since they share every node and size
        set key [list $base $model $pins $parameters]
        if {[dict exists $index $key]} {
            set position [dict get $index $key]
            set repeated [lindex $devices $position]
            dict incr repeated count
            lset devices $position $repeated
            continue
        }
        dict set index $key [llength $devices]
        lappend devices [dict create name $name base $base model $model pins $pins parameters $parameters count 1]
    }
    set read($lines) $devices
    return $devices
}

# Split one instance line into its name, base name, model, pins and parameters
# Keep each answer, since a search reads the same lines for many candidates.
proc ::ladex::model::parseLine {line} {
    variable parsed
    if {[info exists parsed($line)]} {return $parsed($line)}
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
        return [set parsed($line) ""]
    }
    set parameters {}
    set pins {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set parameters $key $value
        } else {
            lappend pins $word
        }
    }
    set model [lindex $pins end]
    set parsed($line) [list $name [regsub {_\d+$} $name ""] $model [lrange $pins 0 end-1] $parameters]
}

# Give a length parameter in um
proc ::ladex::model::micron {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        error "cannot read '$value' as a length in um"
    }
    return $number
}

# Build the conductance and capacitance stamps of one corner set and load
#
# The model holds every device of the netlist at its operating point from the
# tables. A MOS contributes gm, gds and gmb between drain and source and its
# capacitances gate to source, drain and bulk and drain to bulk. Resistor
# units in series merge into one conductance. Devices whose geometry the
# tables do not hold are left out and listed. A device that the point's
# errors move carries its error on gm, gds and gmb.
#
# Given wiring stamps, c stamps labelled wiring, the model stands for the
# layout. Each MOS then drops the gate overlap that the kit's devices add
# before layout, which the wiring replaces, and the stamps join after the
# merge. Those on a node that the merge took away are left out and listed.
proc ::ladex::model::build {design sizing tables set op {wiring {}}} {
    set voltages [dict get $op nodes]
    set errors [expr {[dict exists $op errors] ? [dict get $op errors] : {}}]
    set allowance {}
    if {[llength $wiring]} {
        set allowance [overlapAllowance [lindex [dict get $::ladex::kit::sets $set] 0]]
    }
    set stamps {}
    set skipped {}
    set resistors {}
    set ohms [dict get $sizing units,$set,rppd]
    set farads [dict get $sizing units,$set,cmim]
    set totals {}
    foreach device [devices $design $sizing] {
        dict with device {}
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
                set width [micron [dict get $parameters w]]
                set length [micron [dict get $parameters l]]
                set table [deviceTable $tables $set $kind $width $length]
                if {$table eq ""} {
                    lappend skipped $name
                    continue
                }
                set overlap [expr {[llength $allowance] ? [dict get $allowance $kind] : {0.0 0.0}}]
                lassign [stampMos $device $table $kind $width $length $voltages $overlap] values deviceStamps
                if {[dict exists $errors $base]} {
                    lassign [moveCurrent $values $deviceStamps [dict get $errors $base]] values deviceStamps
                }
                dict for {quantity value} $values {
                    dict set totals $base $quantity [expr {[dictValue $totals $base $quantity] + $value}]
                }
                lappend stamps {*}$deviceStamps
            }
            rppd {
                if {$count != 1} {
                    error "$name repeats resistor units between the same nodes"
                }
                lassign $pins a b
                lappend resistors [list $a $b $ohms]
                dict set totals $base ohms [expr {[dictValue $totals $base ohms] + $ohms}]
            }
            cap_cmim {
                lassign $pins plus minus
                lappend stamps [list c $plus $minus [expr {$farads * $count}] $base]
                dict set totals $base farads [expr {[dictValue $totals $base farads] + $farads * $count}]
            }
            default {
                error "no small-signal model for $name of model $model"
            }
        }
    }
    foreach resistor [mergeSeries $resistors $stamps $voltages] {
        lassign $resistor a b value
        lappend stamps [list g $a $b [expr {1.0 / $value}] R]
    }

    # Add the wiring on the nodes that remain
    variable grounds
    variable supply
    set nodes [concat $grounds $supply]
    foreach stamp $stamps {
        lappend nodes {*}[nodesOf $stamp]
    }
    set nodes [lsort -unique $nodes]
    set unplaced {}
    set lost {}
    foreach stamp $wiring {
        lassign $stamp kind a b value label
        if {$kind ne "c" || $label ne "wiring" || ![string is double -strict $value] || $value < 0} {
            error "'$stamp' is no wiring stamp (c NET NET FARADS wiring)"
        }
        if {$a in $nodes && $b in $nodes} {
            lappend stamps $stamp
            continue
        }
        lappend unplaced $stamp
        foreach net [list $a $b] {
            if {$net ni $nodes && $net ni $lost} {lappend lost $net}
        }
    }
    return [dict create stamps $stamps skipped $skipped totals $totals unplaced $unplaced lost [lsort $lost]]
}

# Give the table of a MOS device, or "" where the tables hold no such width or length
proc ::ladex::model::deviceTable {tables set kind width length} {
    if {[catch {::ladex::gmid::path $set $kind $tables $width}]} {
        return ""
    }
    set table [::ladex::gmid::table $tables $set $kind $width]
    upvar #0 $table data
    set lengthAxis $data(axis,l)
    if {$length < [lindex $lengthAxis 0] || $length > [lindex $lengthAxis end]} {
        return ""
    }
    return $table
}

# Stamp one MOS device at its operating point
# Take off the overlap, source and drain side in F per um, from its gate
# capacitances. Return its small-signal values, scaled by its width and
# count, and its stamps.
proc ::ladex::model::stampMos {device table kind width length voltages {overlap {0.0 0.0}}} {
    dict with device {}
    foreach pin $pins {
        if {![dict exists $voltages $pin]} {
            error "the operating point gives no voltage for node $pin of $name"
        }
    }
    lassign $pins drain gate source bulk
    set vd [dict get $voltages $drain]
    set vg [dict get $voltages $gate]
    set vs [dict get $voltages $source]
    set vb [dict get $voltages $bulk]
    set sign [expr {$kind eq "nmos" ? 1.0 : -1.0}]

    # Swap drain and source of a device biased backwards
    if {$sign * ($vd - $vs) < 0} {
        lassign [list $drain $source $vd $vs] source drain vs vd
    }
    set vgs [expr {max(0.0, $sign * ($vg - $vs))}]
    set vds [expr {$sign * ($vd - $vs)}]
    set vsb [expr {max(0.0, $sign * ($vs - $vb))}]
    lassign [::ladex::gmid::lookup $table {gm gds gmb cgg cgs cgd cdd} $length $vgs $vds $vsb] \
        gm gds gmb cgg cgs cgd cdd
    set values {}
    foreach quantity {gm gds gmb cgg cgs cgd cdd} {
        set $quantity [expr {[set $quantity] * $width * $count}]
        dict set values $quantity [set $quantity]
    }
    lassign $overlap sourceSide drainSide
    set cgs [expr {max(0.0, $cgs - $sourceSide * $width * $count)}]
    set cgd [expr {max(0.0, $cgd - $drainSide * $width * $count)}]
    set cgg [expr {$cgg - $sourceSide * $width * $count - $drainSide * $width * $count}]
    set cdd [expr {$cdd - $drainSide * $width * $count}]
    set stamps [list [list vccs $drain $source $gate $source $gm $base] \
        [list vccs $drain $source $bulk $source $gmb $base] \
        [list g $drain $source $gds $base] \
        [list c $gate $source $cgs $base] \
        [list c $gate $drain $cgd $base] \
        [list c $gate $bulk [expr {max(0.0, $cgg - $cgs - $cgd)}] $base] \
        [list c $drain $bulk [expr {max(0.0, $cdd - $cgd)}] $base]]
    return [list $values $stamps]
}

# Scale a device's conductances by one plus its relative current error
# Leave the capacitances, since a shift of threshold in weak inversion moves
# gm, gds and gmb with the current and the charges hardly at all.
proc ::ladex::model::moveCurrent {values stamps error} {
    set scale [expr {1.0 + $error}]
    foreach quantity {gm gds gmb} {
        dict set values $quantity [expr {[dict get $values $quantity] * $scale}]
    }
    set moved [lmap stamp $stamps {
        switch -- [lindex $stamp 0] {
            vccs {lset stamp 5 [expr {[lindex $stamp 5] * $scale}]}
            g {lset stamp 3 [expr {[lindex $stamp 3] * $scale}]}
        }
        set stamp
    }]
    return [list $values $moved]
}

# Merge resistors in series through nodes that nothing else touches
proc ::ladex::model::mergeSeries {resistors stamps voltages} {
    set touched {}
    foreach stamp $stamps {
        foreach node [nodesOf $stamp] {dict incr touched $node}
    }
    while 1 {
        set merged 0
        foreach node [lsort -unique [concat {*}[lmap r $resistors {lrange $r 0 1}]]] {
            if {[dict exists $touched $node] || [dict exists $voltages $node]} continue
            set ends [lsearch -all -index 0 -exact $resistors $node]
            lappend ends {*}[lsearch -all -index 1 -exact $resistors $node]
            if {[llength $ends] != 2} continue
            lassign [lmap i $ends {lindex $resistors $i}] first second
            set far1 [expr {[lindex $first 0] eq $node ? [lindex $first 1] : [lindex $first 0]}]
            set far2 [expr {[lindex $second 0] eq $node ? [lindex $second 1] : [lindex $second 0]}]
            set joined [list $far1 $far2 [expr {[lindex $first 2] + [lindex $second 2]}]]
            set resistors [lreplace $resistors [lindex [lsort -integer $ends] 1] [lindex [lsort -integer $ends] 1]]
            set resistors [lreplace $resistors [lindex [lsort -integer $ends] 0] [lindex [lsort -integer $ends] 0] $joined]
            set merged 1
            break
        }
        if {!$merged} break
    }
    return $resistors
}

# Give a value of a nested dictionary, or zero where it has none
proc ::ladex::model::dictValue {values args} {
    if {[dict exists $values {*}$args]} {return [dict get $values {*}$args]}
    return 0.0
}

# Give the nodes a stamp touches
proc ::ladex::model::nodesOf {stamp} {
    switch -- [lindex $stamp 0] {
        vccs {return [lrange $stamp 1 4]}
        default {return [lrange $stamp 1 2]}
    }
}

# Give the gate overlap that the kit's devices add before layout
# The PSP parameter sets of sg13_lv_nmos and sg13_lv_pmos lengthen each gate
# overlap by a fixed length while pre_layout is 1, the default, as an
# allowance for the wiring that a layout adds. Return for each polarity
# the capacitance per um of width that the allowance adds on the source and
# on the drain side, in F, at a process corner.
proc ::ladex::model::overlapAllowance {process} {
    variable allowance
    if {[info exists allowance($process)]} {return $allowance($process)}
    lassign [::ladex::kit::where] kit root
    set models [file join $root $kit libs.tech ngspice models]
    set parameters [readText [file join $models sg13g2_moslv_parm.lib]]
    set corners [readText [file join $models cornerMOSlv.lib]]
    if {![regexp -nocase "\\.LIB mos_$process\\s(.*?)\\.ENDL mos_$process" $corners -> section]} {
        error "the kit's corner library [file join $models cornerMOSlv.lib] has no section mos_$process"
    }
    set result {}
    foreach polarity {nmos pmos} {
        set model sg13g2_lv_${polarity}_psp
        if {![regexp "\\.model $model psp103va(.*?)\\n\\.model" $parameters -> block]} {
            error "the kit's parameter library has no model $model"
        }
        set number {([0-9.]+(?:e[-+]?[0-9]+)?)}
        foreach {name pattern} [list \
                permittivity "epsroxo\\s*=\\s*$number" \
                sourceOxide "toxovo\\s*=\\s*'$number\\*sg13g2_lv_${polarity}_toxovo'" \
                drainOxide "toxovdo\\s*=\\s*$number" \
                shift "lov\\s*=\\s*'\[^'\]*\\(\\(1-pre_layout\\)\\*$number\\s*\\)\\s*'"] {
            if {![regexp -nocase $pattern $block -> $name]} {
                error "the kit's model $model gives no $name in the form this estimate reads"
            }
        }
        if {![regexp "sg13g2_lv_${polarity}_toxovo\\s*=\\s*$number" $section -> factor]} {
            error "the kit's corner mos_$process gives no sg13g2_lv_${polarity}_toxovo"
        }
        set oxide [expr {$permittivity * 8.8541878e-12}]
        dict set result $polarity [list \
            [expr {$oxide / ($sourceOxide * $factor) * $shift * 1e-6}] \
            [expr {$oxide / $drainOxide * $shift * 1e-6}]]
    }
    set allowance($process) $result
    return $result
}

# Read a text file whole
proc ::ladex::model::readText {path} {
    if {![file exists $path]} {
        error "no file $path in the kit"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
