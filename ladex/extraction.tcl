# Extraction with the pass array's network reduced

package provide ladex::extraction 1.0
package require ladex::floorplan
package require ladex::kit
package require ladex::output

namespace eval ::ladex::extraction {
    # Typical sheet resistances in Ohm a square and via resistances in Ohm a
    # cut, from the kit's Magic extraction file
    variable sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
    variable cut {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}

    # Cut size, space and border in um, as Magic's GDS output draws them
    # Via1 to via4 take the wider space once a region holds four cuts a side.
    variable cutRule {
        via1 {0.19 0.22 0.005} via2 {0.19 0.22 0.005} via3 {0.19 0.22 0.005} via4 {0.19 0.22 0.005}
        via5 {0.42 0.42 0.1} via6 {0.9 1.06 0.0}
    }

    # Models that end the node list of a device line
    variable models {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}
}

# List the indices of a list of a given length
proc ::ladex::extraction::indices {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {lappend list $i}
    return $list
}

# Count the cuts that Magic draws in a via region
proc ::ladex::extraction::cuts {via width height} {
    variable cutRule
    lassign [dict get $cutRule $via] size space border
    if {$via in {via1 via2 via3 via4} && $width >= 1.43 && $height >= 1.43} {
        set space 0.29
    }
    set count 1
    foreach length [list $width $height] {
        set n [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9))}]
        if {$n < 1} {
            error "a $via region of $width um by $height um holds no cut"
        }
        set count [expr {$count * $n}]
    }
    return $count
}

# Resistance of a via region
proc ::ladex::extraction::viaResistance {via width height} {
    variable cut
    return [expr {[dict get $cut $via] / double([cuts $via $width $height])}]
}

# Resistance of a wire
proc ::ladex::extraction::wire {layer length width} {
    variable sheet
    return [expr {[dict get $sheet $layer] * abs($length) / double($width)}]
}

# Read a flat extracted netlist
# Return the subcircuit line and the element lines with their line numbers,
# joining continuation lines. Stop on anything that is not a device,
# resistor or capacitor line, and on a resistor that is not a positive number.
proc ::ladex::extraction::readNetlist {path} {
    if {![file exists $path]} {
        error "no extracted netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set header ""
    set ends 0
    set elements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $elements]} {
                error "$path line $number: a continuation with nothing before it"
            }
            lset elements end 1 "[lindex $elements end 1] [string range $line 1 end]"
            continue
        }
        if {$ends} {
            error "$path line $number: '$line' after .ends"
        }
        switch -regexp -- $line {
            {^\.subckt\s} {
                if {$header ne ""} {error "$path line $number: a second .subckt"}
                set header [regsub -all {\s+} $line " "]
            }
            {^\.ends} {set ends 1}
            {^[RrCc]\S*\s} {
                if {$header eq ""} {error "$path line $number: an element before .subckt"}
                set fields [regsub -all {\s+} $line " "]
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]] || [lindex $fields 3] <= 0} {
                    error "$path line $number: '$line' is no resistor or capacitor of a positive value"
                }
                lappend elements [list $number $fields]
            }
            {^[Xx]\S*\s} {
                if {$header eq ""} {error "$path line $number: an element before .subckt"}
                lappend elements [list $number [regsub -all {\s+} $line " "]]
            }
            default {error "$path line $number: '$line' does not read as a device, resistor or capacitor"}
        }
    }
    if {$header eq ""} {error "$path has no .subckt line"}
    if {!$ends} {error "$path has no .ends line (truncated)"}
    return [list $header $elements]
}

# Name the net that a node is a piece of
# Magic names the pieces of a net NET__..., and the net's own node NET.
proc ::ladex::extraction::base {node} {
    set at [string first __ $node]
    return [expr {$at < 0 ? $node : [string range $node 0 [expr {$at - 1}]]}]
}

# List the positions of the nodes in an element's fields
# Take the two ends of a resistor or capacitor, and every field of a device
# up to its model or its first parameter.
proc ::ladex::extraction::nodePositions {fields} {
    variable models
    if {![string match {[Xx]*} [lindex $fields 0]]} {
        return {1 2}
    }
    set positions {}
    for {set i 1} {$i < [llength $fields]} {incr i} {
        set token [lindex $fields $i]
        if {[string first = $token] >= 0 || $token in $models} break
        lappend positions $i
    }
    return $positions
}

# Join the pieces of some nets into one node each
# Rename every piece NET__... of the named nets to NET, and drop the
# resistors and capacitors whose two ends become one node.
proc ::ladex::extraction::collapse {elements nets} {
    set kept {}
    set dropped 0.0
    foreach element $elements {
        lassign $element number line
        set fields [split $line " "]
        foreach i [nodePositions $fields] {
            set net [base [lindex $fields $i]]
            if {$net in $nets} {lset fields $i $net}
        }
        if {[string match {[RrCc]*} $line] && [lindex $fields 1] eq [lindex $fields 2]} {
            if {[string match {[Cc]*} $line]} {set dropped [expr {$dropped + [lindex $fields 3]}]}
            continue
        }
        lappend kept [list $number [join $fields " "]]
    }
    return [list $kept $dropped]
}

# Tell whether the fields of an element are those of a pass finger
proc ::ladex::extraction::isPassFinger {fields} {
    return [expr {[lindex $fields 5] eq "sg13_lv_pmos" && "w=10u" in $fields && "l=0.2u" in $fields}]
}

# Find the gate net of the pass fingers
proc ::ladex::extraction::passGate {path elements} {
    set gate ""
    foreach element $elements {
        set fields [split [lindex $element 1] " "]
        if {[isPassFinger $fields]} {
            set gate [base [lindex $fields 2]]
            break
        }
    }
    if {$gate eq ""} {error "$path has no pass finger"}
    return $gate
}

# List the nets to join into one node each
# Take every net but VSS, VOUT and the nets of the divider and zero
# capacitor, in whatever case Magic writes them.
proc ::ladex::extraction::joinedNets {elements} {
    set kept [list VSS VOUT 0]
    set joined {}
    foreach element $elements {
        set fields [split [lindex $element 1] " "]
        set passive [expr {[lsearch -regexp $fields {^(rppd|cap_cmim)$}] >= 0}]
        foreach i [nodePositions $fields] {
            set net [base [lindex $fields $i]]
            if {$passive} {
                lappend kept $net
            } elseif {$net ni $joined} {
                lappend joined $net
            }
        }
    }
    return [lmap base $joined {expr {[string toupper $base] in [string toupper $kept] ? [continue] : $base}}]
}

# Take the pass fingers out of the elements
# Check each finger's nets and the counts of MP and M8 against the floor
# plan. Return the fingers, each as m8 or mp with its model and parameters,
# and the lines of the other elements.
proc ::ladex::extraction::takeFingers {path elements gate array} {
    set fingers {}
    set kept {}
    foreach element $elements {
        lassign $element number line
        set fields [split $line " "]
        if {[isPassFinger $fields]} {
            lassign $fields name drain gateNet source bulk
            if {$source ne "VDD" || $bulk ne "VDD" || $gateNet ne $gate || [base $drain] ni [list VOUT $gate]} {
                error "$path line $number: a pass finger on $drain $gateNet $source $bulk, not on VOUT or $gate, $gate, VDD and VDD"
            }
            lappend fingers [list [expr {$drain eq $gate ? "m8" : "mp"}] [lrange $fields 5 end]]
        } else {
            lappend kept $line
        }
    }
    set mpCount [llength [lsearch -all -index 0 $fingers mp]]
    set m8Count [llength [lsearch -all -index 0 $fingers m8]]
    if {$mpCount != [dict get $array mp] || $m8Count != [dict get $array m8]} {
        error "$path has $mpCount MP and $m8Count M8 fingers, but the floor plan has [dict get $array mp] and [dict get $array m8]"
    }
    return [list $fingers $kept]
}

# Give the centre and net of each strap of the array
proc ::ladex::extraction::strapCentres {array} {
    set straps {}
    foreach x [dict get $array strap_x] net [dict get $array straps] {
        lappend straps [list [expr {$x + 1.0}] $net]
    }
    return $straps
}

# Add a resistor to the array's network
proc ::ladex::extraction::addResistor {networkName from to value} {
    upvar 1 $networkName network
    dict incr network resistors
    dict lappend network lines [format "Rarray%d %s %s %.6g" [dict get $network resistors] $from $to $value]
}

# Join each net's straps along its bus to the pin
# Return the node at the foot of each strap's lead.
proc ::ladex::extraction::layBuses {networkName array spines straps} {
    upvar 1 $networkName network
    set arrayY [dict get $array y]
    set leads {}
    foreach net {VDD VOUT} busKey {vdd_bus vout_bus} {
        lassign [dict get $array $busKey] b0 b1
        set previousX [dict get $spines $net]
        set previous $net
        foreach strap $straps index [indices [llength $straps]] {
            lassign $strap sx strapNet
            if {$strapNet ne $net} continue
            set node "array_bus_${net}_$index"
            addResistor network $previous $node [wire metal7 [expr {$sx - $previousX}] [expr {$b1 - $b0}]]
            set previous $node
            set previousX $sx

            # Drop through TopVia2 and up the strap's lead to the array
            set lead "array_lead_$index"
            addResistor network $node $lead [expr {[viaResistance via6 1.9 [expr {$b1 - $b0 - 2.0}]] + [wire metal6 [expr {$arrayY - ($b0 + $b1) / 2.0}] 2.0]}]
            dict set leads $index $lead
        }
    }
    return $leads
}

# Build each strap's three metals and their vias at every row
proc ::ladex::extraction::stackStraps {networkName array straps leads} {
    upvar 1 $networkName network
    set arrayY [dict get $array y]
    foreach strap $straps index [indices [llength $straps]] {
        lassign $strap sx net
        set other [expr {$net eq "VDD" ? "VOUT" : "VDD"}]
        set below [dict get $leads $index]
        set belowY $arrayY
        set previous [dict create metal4 $below metal5 $below metal6 $below]
        for {set r 0} {$r < [dict get $array rows]} {incr r} {
            set y [expr {$arrayY + $r * 11.6}]
            lassign [::ladex::floorplan::bandRange $y [expr {$r % 2}] $net] b0 b1
            lassign [::ladex::floorplan::bandRange $y [expr {$r % 2}] $other] o0 o1
            set own [expr {($b0 + $b1) / 2.0}]
            set nodes {}
            foreach layer {metal4 metal5 metal6} {
                set node "array_${layer}_${index}_$r"
                addResistor network [dict get $previous $layer] $node [wire $layer [expr {$own - $belowY}] 2.0]
                dict set nodes $layer $node
            }
            addResistor network [dict get $nodes metal4] [dict get $nodes metal5] [viaResistance via4 1.6 [expr {$o1 - $o0 - 0.3}]]
            addResistor network [dict get $nodes metal5] [dict get $nodes metal6] [viaResistance via5 1.0 [expr {$b1 - $b0 - 0.3}]]
            addResistor network [dict get $nodes metal4] "array_band_${net}_${r}_$index" [viaResistance via3 1.6 [expr {$b1 - $b0 - 0.3}]]
            set previous $nodes
            set belowY $own
        }
    }
}

# Run each band along its row between the straps of its net
proc ::ladex::extraction::runBands {networkName array straps} {
    upvar 1 $networkName network
    foreach net {VDD VOUT} height {4.1 4.4} {
        set mine [lsearch -all -index 1 $straps $net]
        for {set r 0} {$r < [dict get $array rows]} {incr r} {
            foreach a [lrange $mine 0 end-1] b [lrange $mine 1 end] {
                set xa [lindex $straps $a 0]
                set xb [lindex $straps $b 0]
                addResistor network "array_band_${net}_${r}_$a" "array_band_${net}_${r}_$b" [wire metal3 [expr {$xb - $xa}] $height]
            }
        }
    }
}

# Give the resistance of one finger's side from its channel to the band
# Count its contacts, its Metal1 and Metal2 strips and its via1 and via2
# cuts. The channel's current enters the Metal1 strip along its length, so a
# strip counts a third of its length to the via1 cuts, from both sides for
# the drain, whose cuts sit mid-strip.
proc ::ladex::extraction::fingerSides {} {
    set contacts [expr {17.0 / int(floor((9.72 + 0.18) / 0.34))}]
    set strips {
        VDD {metal1 7.94 metal2 2.05}
        VOUT {metal1 2.25 metal2 2.2}
    }
    set sides {}
    foreach net {VDD VOUT} {
        lassign [dict get $strips $net] - m1 - m2
        set first [expr {$net eq "VDD" ? [viaResistance via1 0.3 1.6] + [viaResistance via2 0.3 1.7] \
            : [viaResistance via1 0.3 1.8] + [viaResistance via2 0.3 1.8]}]
        dict set sides $net [expr {$contacts + [wire metal1 [expr {$m1 / 3.0}] 0.53] + [wire metal2 $m2 0.47] + $first}]
    }
    return $sides
}

# Group the fingers by their nearest straps
# Give each finger its side's resistance plus the band from the finger to
# its strap, on VDD and on VOUT, keyed by its row, kind and straps.
proc ::ladex::extraction::fingerGroups {array straps} {
    set fingerSide [fingerSides]
    set groups {}
    for {set r 0} {$r < [dict get $array rows]} {incr r} {
        for {set c 0} {$c < [dict get $array columns]} {incr c} {
            set kind [expr {[list $r $c] in [dict get $array m8_places] ? "m8" : "mp"}]
            set x [expr {[dict get $array x] + $c * 1.5 + 0.75}]
            set ends {}
            foreach net {VDD VOUT} height {4.1 4.4} {
                set nearest ""
                foreach index [lsearch -all -index 1 $straps $net] {
                    set distance [expr {abs([lindex $straps $index 0] - $x)}]
                    if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                        set nearest [list $index $distance]
                    }
                }
                lassign $nearest index distance
                dict set ends $net [list $index [expr {[dict get $fingerSide $net] + [wire metal3 $distance $height]}]]
            }
            set key [list $r $kind [lindex [dict get $ends VDD] 0] [lindex [dict get $ends VOUT] 0]]
            dict lappend groups $key [list [lindex [dict get $ends VDD] 1] [lindex [dict get $ends VOUT] 1]]
        }
    }
    return $groups
}

# Put the fingers of each group in parallel as one device on its bands
# Return the count of devices.
proc ::ladex::extraction::groupDevices {networkName groups gate model} {
    upvar 1 $networkName network
    set devices 0
    dict for {key members} $groups {
        lassign $key r kind sourceStrap drainStrap
        set conductance {0.0 0.0}
        foreach member $members {
            lassign $member rs rd
            lset conductance 0 [expr {[lindex $conductance 0] + 1.0 / $rs}]
            lset conductance 1 [expr {[lindex $conductance 1] + 1.0 / $rd}]
        }
        incr devices
        set source "array_source_$devices"
        addResistor network "array_band_VDD_${r}_$sourceStrap" $source [expr {1.0 / [lindex $conductance 0]}]
        if {$kind eq "m8"} {
            set drain $gate
        } else {
            set drain "array_drain_$devices"
            addResistor network "array_band_VOUT_${r}_$drainStrap" $drain [expr {1.0 / [lindex $conductance 1]}]
        }
        dict lappend network lines "Xarray$devices $drain $gate $source $source [join $model { }] m=[llength $members]"
    }
    return $devices
}

# Reduce the pass array's network in a flat extraction with resistance
# Join the pieces of every net but VSS, VOUT and the nets of the divider and
# zero capacitor into one node, then
# replace the pass fingers with one device for each group of fingers that
# shares its nearest VDD and VOUT straps, joined to a resistor network of the
# array's bands, straps, vias and buses drawn from the floor plan, which meets
# Magic's VOUT at the pin. Keep Magic's network on those nets, since the
# third stage's current on VSS degenerates M7, the divider's current on VOUT
# sets the output, and the wiring of the divider and the zero capacitor
# shapes the rejection near 1 MHz.
proc ::ladex::extraction::reduce {path plan} {
    lassign [readNetlist $path] header elements
    set ports [lrange [split $header " "] 2 end]
    foreach port {VDD VOUT} {
        if {$port ni $ports} {error "$path: the subcircuit has no port $port"}
    }
    set gate [passGate $path $elements]
    lassign [collapse $elements [joinedNets $elements]] elements dropped
    set array [dict get $plan array]
    lassign [takeFingers $path $elements $gate $array] fingers kept
    set model [lindex [lsearch -inline -index 0 $fingers mp] 1]

    # Array's network and devices
    set straps [strapCentres $array]
    set network [dict create lines {} resistors 0]
    set leads [layBuses network $array [dict get $plan spines] $straps]
    stackStraps network $array $straps $leads
    runBands network $array $straps
    set devices [groupDevices network [fingerGroups $array $straps] $gate $model]

    set counts [dict create fingers [llength $fingers] devices $devices resistors [dict get $network resistors] \
        kept [llength [lsearch -all -regexp $kept {^[Rr]}]] dropped $dropped]
    return [list $header $kept [dict get $network lines] $counts]
}

# Give the text of a reduced netlist
proc ::ladex::extraction::text {source header kept lines} {
    set cell [lindex [split $header " "] 1]
    return [join [list \
        "* $cell, Magic's extraction from [file tail $source] with the pass array's network reduced by ladex extraction" \
        $header [join $kept \n] "* Pass array, its bands, straps, vias and buses" [join $lines \n] ".ends $cell" ""] \n]
}

# Reduce the extractions of ldo_core and ldo
proc ::ladex::extraction::main {options} {
    set in [file join $::ladex::root build extracted]
    set out [file join $::ladex::root build reduced]
    set parameters [file join $::ladex::root build ldo layout.tcl]
    set cells {ldo_core ldo}
    foreach {key value} $options {
        switch -- $key {
            -in {set in $value}
            -out {set out $value}
            -parameters {set parameters $value}
            -cells {set cells $value}
            default {error "unknown option $key (use -in, -out, -parameters, -cells)"}
        }
    }
    set start [clock milliseconds]
    set layout [::ladex::floorplan::readLayout $parameters]
    set plan [::ladex::floorplan::plan $layout [file join $::ladex::root layout leaf]]

    # Reduce every cell before any is written
    set files {}
    foreach cell $cells {
        set source [file join $in $cell.spice]
        lassign [reduce $source $plan] header kept lines counts
        lappend files [file join $out $cell.spice] [text $source $header $kept $lines]
        puts [format "extraction: %s, %d pass fingers into %d devices, %d resistors of Magic kept and %d laid in, %.3g F of coupling inside the joined nets dropped" \
            $cell [dict get $counts fingers] [dict get $counts devices] [dict get $counts kept] \
            [dict get $counts resistors] [dict get $counts dropped]]
    }

    # Write them in the order given, ldo, the target of make, last
    ::ladex::output::writeFiles $files
    puts [format "extraction: wrote %s in %.1f s" $out [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Limits and items of the comparison with the full extraction
# Compare at the typical item and at the items where the rows keep least
# margin, each on the figures that decide its row.
namespace eval ::ladex::extraction {
    variable limits {
        psr_dc_db {1.0 dB} psr_1m_db {1.0 dB} psr_2m_db {1.0 dB} psr_10m_db {1.0 dB}
        pm_deg {2.0 degrees} vout_v {0.001 V}
    }
    variable items {
        typical {benches {psr loop} corner tt at {temp=27 iload=10m esr=10m}
            figures {psr_dc_db psr_1m_db pm_deg vout_v}}
        pm_least {benches loop corner ff at {temp=-40 iload=0 esr=10m} figures pm_deg}
        psr_dc_least {benches psr corner ss at {temp=125 iload=10m esr=10m} figures {psr_dc_db vout_v}}
        psr_2m_least {benches psr corner ss at {temp=-40 iload=10m esr=100m} figures {psr_2m_db vout_v}}
        psr_10m_least {benches psr corner ff at {temp=-40 iload=10m esr=100m} figures {psr_10m_db vout_v}}
    }
    variable fullExtraction {core_extracted= ldo_extracted= wiring=rc}
}

# Read the figures that signoff sim printed
# Take each "BENCH ...: name=value, ..." line of the psr and loop benches.
# Stop on a line of those benches that does not read, and on a figure that
# appears twice.
proc ::ladex::extraction::figures {path} {
    if {![file exists $path]} {
        error "no figures file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set figures {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(psr|loop) [^:]*: (.*)$} $line -> bench list]} continue
        foreach pair [split $list ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z0-9_]+)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
                error "$path line $number: '$pair' does not read as name=number"
            }
            if {[dict exists $figures $name]} {
                error "$path line $number: $name appears twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Compare the reduced extraction's figures with the full one's
# Return a report and the list of figures that miss their limit, over the
# figures named or else every one that has a limit. A figure that either file
# lacks fails the comparison.
proc ::ladex::extraction::compare {reducedPath fullPath {names ""}} {
    variable limits
    if {$names eq ""} {set names [dict keys $limits]}
    set reduced [figures $reducedPath]
    set full [figures $fullPath]
    set lines [list [format "%-12s %12s %12s %12s %12s" figure reduced full difference limit]]
    set misses {}
    foreach name $names {
        if {![dict exists $limits $name]} {
            error "no limit of the comparison for $name"
        }
        lassign [dict get $limits $name] bound unit
        foreach {which figures} [list reduced $reduced full $full] {
            if {![dict exists $figures $name]} {
                error "the $which extraction's figures have no $name"
            }
        }
        set difference [expr {[dict get $reduced $name] - [dict get $full $name]}]
        set verdict [expr {abs($difference) <= $bound ? "within" : "misses"}]
        if {$verdict eq "misses"} {lappend misses $name}
        lappend lines [format "%-12s %12.6g %12.6g %+12.4g %12s %s" $name [dict get $reduced $name] \
            [dict get $full $name] $difference "$bound $unit" $verdict]
    }
    return [list [join $lines \n] $misses]
}

# Run one item of the comparison on one extraction through signoff sim
# Keep what signoff sim printed in a file of its own, written whole.
proc ::ladex::extraction::simulate {config item entry which folder jobs} {
    variable fullExtraction
    set command [list signoff sim $config {*}[dict get $entry benches] --corner [dict get $entry corner] \
        --samples 0 -j $jobs --out [file join $folder $item.$which]]
    foreach setting [dict get $entry at] {lappend command --at $setting}
    if {$which eq "full"} {
        foreach define $fullExtraction {lappend command -D $define}
    }
    puts "compare: $item on the $which extraction: [dict get $entry corner], [join [dict get $entry at] {, }]"
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim failed on $item with the $which extraction: [string range $output end-400 end]"
    }
    set path [file join $folder $item.$which.txt]
    ::ladex::output::writeFiles [list $path "$output\n"]
    return $path
}

# Run every item on both extractions and write the report
proc ::ladex::extraction::compareMain {options} {
    variable items
    set config signoff/ldo.toml
    set folder [file join $::ladex::root build compare]
    set chosen [dict keys $items]
    set jobs ""
    foreach {key value} $options {
        switch -- $key {
            -config {set config $value}
            -out {set folder $value}
            -items {set chosen $value}
            -jobs {set jobs $value}
            default {error "unknown option $key (use -config, -out, -items, -jobs)"}
        }
    }
    foreach item $chosen {
        if {![dict exists $items $item]} {
            error "no item '$item' of the comparison (items: [join [dict keys $items] {, }])"
        }
    }
    set jobs [expr {$jobs eq "" ? [::ladex::kit::jobs] : [::ladex::kit::jobs $jobs]}]
    ::ladex::kit::where
    file mkdir $folder

    # Simulate every item, then compare
    set runs {}
    foreach item $chosen {
        set entry [dict get $items $item]
        foreach which {reduced full} {
            dict set runs $item $which [simulate $config $item $entry $which $folder $jobs]
        }
    }
    set text {}
    set misses {}
    foreach item $chosen {
        set entry [dict get $items $item]
        lassign [compare [dict get $runs $item reduced] [dict get $runs $item full] [dict get $entry figures]] table missed
        lappend text "$item: [dict get $entry corner], [join [dict get $entry at] {, }]" $table ""
        foreach name $missed {lappend misses "$name at $item"}
    }
    if {[llength $misses]} {
        lappend text "compare: the reduced extraction misses [join $misses {, }], so it is not to be used"
    } else {
        lappend text "compare: the reduced extraction is within every limit at every item"
    }
    set text [join $text \n]
    ::ladex::output::writeFiles [list [file join $folder report.txt] "$text\n"]
    puts $text
    if {[llength $misses]} {
        error "the reduced extraction misses [join $misses {, }]"
    }
}
