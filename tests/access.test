# Pin access of LEF views

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::access

set cases [file join $::ladex::root tests cases access]

# Check a case against the two-layer technology
proc accessCase {name} {
    lassign [::ladex::access::check [file join $::cases $name.lef] [file join $::cases tech.lef]] macro results
    return [lmap result $results {
        lassign $result pin layer found
        list $pin [expr {[llength $found] ? [lrange $found 0 1] : "walled"}]
    }]
}

test access-1.1 "the least spacing of a layer is read in either order of SPACING and its table" -body {
    lmap layer [::ladex::access::readTech [file join $cases tech.lef]] {
        if {[dict get $layer type] ne "ROUTING"} continue
        list [dict get $layer name] [dict get $layer width] [dict get $layer spacing]
    }
} -result {{Metal4 0.20 0.21} {Metal5 0.20 0.21}}

test access-1.2 "the kit's stack reads as in its technology LEF, Metal1 up to TopMetal2" -body {
    lmap layer [::ladex::access::readTech [::ladex::access::kitTech]] {
        if {[dict get $layer type] ne "ROUTING"} continue
        list [dict get $layer name] [dict get $layer width] [dict get $layer spacing]
    }
} -result {{Metal1 0.16 0.18} {Metal2 0.20 0.21} {Metal3 0.20 0.21} {Metal4 0.20 0.21} {Metal5 0.20 0.21} {TopMetal1 1.64 1.64} {TopMetal2 2 2}}

test access-1.3 "a routing layer without a spacing fails and names the layer" -body {
    ::ladex::access::readTech [file join $cases tech_no_spacing.lef]
} -returnCodes error -match glob -result "*tech_no_spacing.lef: routing layer Metal4 has no SPACING"

test access-1.4 "a kit other than the project's is refused" -setup {
    set saved $::env(PDK)
    set ::env(PDK) nokit
} -body {
    ::ladex::access::kitTech
} -cleanup {
    set ::env(PDK) $saved
} -returnCodes error -result "PDK is 'nokit', not ihp-sg13g2: set PDK=ihp-sg13g2"

test access-2.1 "a pin in a 0.21 um ring fails and a pin on the outline passes" -body {
    accessCase walled
} -result {{A walled} {B {bottom Metal4}}}

# A wire of Metal5 needs 0.20 um and 0.21 um of spacing each side, so a
# channel passes a wire from 0.62 um up.
test access-2.2 "a channel of 0.63 um passes a wire to the edge" -body {
    accessCase gap
} -result {{A {left Metal5}} {B {bottom Metal4}}}

test access-2.3 "a channel of 0.61 um does not" -body {
    accessCase narrow
} -result {{A walled} {B {bottom Metal4}}}

test access-2.4 "a pin walled in on its layer leaves through a via to a free layer" -body {
    accessCase via
} -result {{A {left Metal4}}}

test access-2.5 "an obstruction of the cut over the pin stops that via" -body {
    accessCase via_blocked
} -result {{A walled}}

test access-3.1 "a RECT with three numbers fails and names its line" -body {
    accessCase garbled_rect
} -returnCodes error -match glob -result "*garbled_rect.lef line 14: RECT takes four numbers"

test access-3.2 "a view cut short fails" -body {
    accessCase cut_short
} -returnCodes error -match glob -result "*cut_short.lef: the obs block of line 24 has no END"

test access-3.3 "a statement the check does not read fails and names it" -body {
    accessCase polygon
} -returnCodes error -match glob -result "*polygon.lef line 14: 'POLYGON' in port is not read"

test access-3.4 "a layer that the technology does not hold fails and names it" -body {
    accessCase unknown_layer
} -returnCodes error -result "layer Metal9 of the LEF is not in the technology"

test access-3.5 "a view without its SIZE fails" -body {
    accessCase no_size
} -returnCodes error -match glob -result "*no_size.lef: macro box has no SIZE"

test access-3.6 "a missing view fails and names it" -body {
    accessCase no_such_view
} -returnCodes error -match glob -result "no file *no_such_view.lef"

test access-4.1 "ladex access exits with a failure on a walled pin and names it" -body {
    ladexRun access -lef [file join $cases walled.lef] -tech [file join $cases tech.lef]
} -match glob -result {1 {*A        on Metal5    has no free path to the outline*1 of 2 pins of box cannot be reached: A}}

# Run on the view that make layout writes
test access-5.1 "every pin of the built LEF of ldo reaches the outline" -body {
    lassign [ladexRun access -lef [file join $::ladex::root build lef ldo.lef]] status output
    puts $output
    set status
} -result 0
