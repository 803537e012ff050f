# gm/ID table excerpt

# Run from the project root after `ladex gmid` to rewrite the excerpt that the unit
# tests read. It keeps a small sub-grid of the tt_27 tables.
set root [pwd]
set keep {
    l_um {0.2 0.5}
    vsb {0 0.3}
    vgs {0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64 0.66 0.68 0.7 0.72 0.74 0.76 0.78 0.8}
    vds {0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6}
}

# Copy the header with the kept axes and the kept rows of each table
foreach device {nmos pmos} {
    set source [file join $root build gmid tt_27 $device.tsv]
    set target [file join $root tests cases gmid tt_27 $device.tsv]
    file mkdir [file dirname $target]
    set in [open $source]
    set header [list "# excerpt of build/gmid/tt_27/$device.tsv written by tests/cases/gmid/excerpt.tcl"]
    set rows {}
    set columns {}
    while {[gets $in line] >= 0} {
        if {[string index $line 0] eq "#"} {
            if {![string match "# axis *" $line]} {lappend header $line}
            continue
        }
        set fields [split $line \t]
        if {$columns eq ""} {
            set columns $line
            continue
        }
        set wanted 1
        foreach name {l_um vsb vgs vds} field [lrange $fields 0 3] {
            if {[lsearch -real [dict get $keep $name] $field] < 0} {set wanted 0; break}
        }
        if {$wanted} {
            lappend rows $line
            foreach name {l_um vsb vgs vds} field [lrange $fields 0 3] {dict set seen $name $field 1}
        }
    }
    close $in

    # Write the axes as the kept rows spell them
    foreach name {l_um vsb vgs vds} {
        lappend header "# axis $name [lsort -real [dict keys [dict get $seen $name]]]"
    }
    set out [open $target w]
    puts $out [join [concat $header [list $columns] $rows] \n]
    close $out
    puts "excerpt: [llength $rows] rows of $device into $target"
}
