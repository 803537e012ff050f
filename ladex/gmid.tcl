# gm/ID table lookup

package provide ladex::gmid 1.0

namespace eval ::ladex::gmid {
    variable columns {l_um vsb vgs vds id gm gds gmb vth cgg cgs cgd cdd vdss}
    variable quantities {id gm gds gmb vth cgg cgs cgd cdd vdss}
    variable axisNames {l_um {L um} vsb {VSB V} vgs {VGS V} vds {VDS V}}
    variable count 0
}

# Name the table of one polarity and finger width
proc ::ladex::gmid::tableName {device width} {
    return [expr {$width == 10 ? "$device.tsv" : "${device}_w$width.tsv"}]
}

# Find the table of one corner set, polarity and finger width
proc ::ladex::gmid::path {corner device {folder ""} {width 10}} {
    if {$folder eq ""} {set folder [file join $::ladex::root build gmid]}
    if {$device ni {nmos pmos}} {
        error "device must be nmos or pmos, not '$device'"
    }
    set cornerFolder [file join $folder $corner]
    if {![file isdirectory $cornerFolder]} {
        set known [lmap entry [glob -nocomplain -types d -directory $folder *] {file tail $entry}]
        error "no tables for corner set '$corner' in $folder (found: [expr {[llength $known] ? [join [lsort $known] {, }] : {none}}])"
    }
    set file [file join $cornerFolder [tableName $device $width]]
    if {![file exists $file]} {
        error "no $device table of $width um fingers for corner set '$corner': $file is missing"
    }
    return $file
}

# Load a table of one corner set, polarity and finger width
# Read the table itself whenever its cache does not match it, so that the
# table's own checks name what is wrong with it.
proc ::ladex::gmid::openTable {corner device {folder ""} {width 10}} {
    set file [path $corner $device $folder $width]
    set handle [readCache $file]
    if {$handle ne ""} {
        return $handle
    }
    return [readTable $file]
}

# Name the cache folder of a table
proc ::ladex::gmid::cacheFolder {file} {
    return "[file rootname $file].cache"
}

# Write a table's cache, one file of points per channel length
# Read the table once through readTable, so that the cache holds only what
# passed its checks, and keep each length apart, since a lookup touches at
# most two of them. Record the size and time of the table and the size and
# point count of each length, so that a table or a length file changed
# later is noticed.
proc ::ladex::gmid::writeCache {file} {
    set handle [readTable $file]
    upvar #0 $handle table
    set folder [cacheFolder $file]
    file delete -force $folder
    file mkdir $folder
    foreach {key values} [array get table point,*] {
        lappend slices([lindex [split $key ,] 1]) $key $values
    }
    set index [array get table axis,*]
    foreach key {device corner temp width_um} {
        if {[info exists table($key)]} {lappend index $key $table($key)}
    }
    foreach il [lsort -integer [array names slices]] {
        set slice [file join $folder l$il.tcl]
        set channel [open $slice w]
        puts $channel $slices($il)
        close $channel
        lappend index slice,$il [list [file size $slice] [expr {[llength $slices($il)] / 2}]]
    }
    lappend index source [list [file size $file] [file mtime $file]]
    set channel [open [file join $folder axes.tcl] w]
    puts $channel $index
    close $channel
    dropTable $handle
}

# Open a table from its cache, loading the points of each length when first needed
# Give no handle when the cache is missing or does not match the table.
proc ::ladex::gmid::readCache {file} {
    variable count
    set folder [cacheFolder $file]
    set indexFile [file join $folder axes.tcl]
    if {![file exists $indexFile]} {
        return ""
    }
    set channel [open $indexFile]
    set text [read $channel]
    close $channel
    if {[catch {dict get $text source} source] || $source ne [list [file size $file] [file mtime $file]]} {
        return ""
    }
    if {[catch {llength [dict get $text axis,l]} lengths]} {
        return ""
    }
    for {set il 0} {$il < $lengths} {incr il} {
        set slice [file join $folder l$il.tcl]
        if {![dict exists $text slice,$il] || ![file exists $slice]
                || [file size $slice] != [lindex [dict get $text slice,$il] 0]} {
            return ""
        }
    }
    set handle ::ladex::gmid::handle[incr count]
    upvar #0 $handle table
    array unset table
    array set table $text
    set table(file) $file
    set table(cache) $folder
    return $handle
}

# Load the points of one channel length from the cache
proc ::ladex::gmid::loadLength {handle il} {
    upvar #0 $handle table
    set slice [file join $table(cache) l$il.tcl]
    if {![file exists $slice]} {
        error "the cache of $table(file) has no points for L = [lindex $table(axis,l) $il] um: run ladex gmid again"
    }
    set channel [open $slice]
    set points [read $channel]
    close $channel
    if {[catch {expr {[llength $points] / 2}} found] || $found != [lindex $table(slice,$il) 1]} {
        error "the cache of $table(file) holds a damaged file $slice: run ladex gmid again"
    }
    array set table $points
    set table(loaded,$il) 1
}

# Give a table, loading it only the first time
proc ::ladex::gmid::table {folder corner device width} {
    variable loaded
    set key [list $folder $corner $device $width]
    if {![info exists loaded($key)]} {
        set loaded($key) [openTable $corner $device $folder $width]
    }
    return $loaded($key)
}

# Read a table file into a handle
# Take the axes from the header's axis lines and refuse a row off them, so
# that a table cut at a line end shows as rows missing from its axes.
proc ::ladex::gmid::readTable {file} {
    variable columns
    variable count
    if {[catch {open $file} channel]} {
        error "cannot read table $file: $channel"
    }
    set text [read $channel]
    close $channel
    set handle ::ladex::gmid::handle[incr count]
    upvar #0 $handle table
    array unset table
    set table(file) $file
    set lines [split $text \n]

    # Refuse a last line without its line end
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$file line [llength $lines]: the last line has no line end, so the table is cut inside it"
    }

    # Read the header and the rows
    set number 0
    set header 0
    set last 0
    foreach line $lines {
        incr number
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {$header} {
                error "$file line $number: a comment after the column line"
            }
            if {[regexp {^# (device|corner|temp|width_um) (\S+)$} $line -> key value]} {
                set table($key) $value
            } elseif {[regexp {^# axis (l_um|vsb|vgs|vds) (.*)$} $line -> name values]} {
                axisLine $file $number [string map {l_um l} $name] $values table on
            }
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "$file line $number: the column line is '$line', not '[join $columns { }]'"
            }
            foreach axis {l vsb vgs vds} {
                if {![info exists table(axis,$axis)]} {
                    error "$file line $number: no axis line for [axisKey $axis] above the column line: run ladex gmid again"
                }
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$file line $number: [llength $fields] fields, not [llength $columns] (truncated or garbled line)"
        }
        if {[catch {::tcl::mathop::+ {*}$fields}]} {
            foreach field $fields name $columns {
                if {![string is double -strict $field]} {
                    error "$file line $number: $name is '$field', not a number"
                }
            }
        }
        set values [lassign $fields l vsb vgs vds]
        foreach axis {l vsb vgs vds} {
            if {![info exists on($axis,[set $axis])]} {
                error "$file line $number: [axisKey $axis] = [set $axis] is not on the table's axis line"
            }
        }
        set key $on(l,$l),$on(vsb,$vsb),$on(vgs,$vgs),$on(vds,$vds)
        if {[info exists table(point,$key)]} {
            error "$file line $number: a second row for L = $l, VSB = $vsb, VGS = $vgs, VDS = $vds"
        }
        set table(point,$key) $values
        set last $number
    }
    if {!$header} {
        error "$file holds no column line: not a gm/ID table"
    }
    if {$last == 0} {
        error "$file holds no rows"
    }

    # Refuse a grid with points missing, naming the first of them
    set size 1
    foreach axis {l vsb vgs vds} {
        set size [expr {$size * [llength $table(axis,$axis)]}]
    }
    set found [llength [array names table point,*]]
    if {$found != $size} {
        error "$file line $last: the table ends after $found of the $size rows that its axes span, [firstMissing $handle]"
    }
    return $handle
}

# Read one axis line of a table's header
proc ::ladex::gmid::axisLine {file number axis values tableName onName} {
    upvar 1 $tableName table $onName on
    if {[info exists table(axis,$axis)]} {
        error "$file line $number: a second axis line for [axisKey $axis]"
    }
    set values [regexp -all -inline {\S+} $values]
    if {![llength $values]} {
        error "$file line $number: the axis line for [axisKey $axis] holds no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$file line $number: the axis line for [axisKey $axis] holds '$value', not a number"
        }
    }
    set sorted [lsort -real $values]
    if {$sorted ne $values || [llength [lsort -real -unique $values]] != [llength $values]} {
        error "$file line $number: the axis line for [axisKey $axis] does not rise value by value"
    }
    set table(axis,$axis) $values
    set position 0
    foreach value $values {
        set on($axis,$value) $position
        incr position
    }
}

# Name the first point of a table's grid that no row gives
proc ::ladex::gmid::firstMissing {handle} {
    upvar #0 $handle table
    set il 0
    foreach l $table(axis,l) {
        set ib 0
        foreach vsb $table(axis,vsb) {
            set ig 0
            foreach vgs $table(axis,vgs) {
                set id 0
                foreach vds $table(axis,vds) {
                    if {![info exists table(point,$il,$ib,$ig,$id)]} {
                        return "first missing L = $l, VSB = $vsb, VGS = $vgs, VDS = $vds"
                    }
                    incr id
                }
                incr ig
            }
            incr ib
        }
        incr il
    }
}

# Give the position of a grid value on its axis
proc ::ladex::gmid::index {handle axis value} {
    upvar #0 $handle table
    return [lsearch -real -sorted -exact $table(axis,$axis) $value]
}

# Find the two grid points around a value and the weight of the upper one
proc ::ladex::gmid::bracket {handle axis value} {
    variable axisNames
    upvar #0 $handle table
    set grid $table(axis,$axis)
    set last [expr {[llength $grid] - 1}]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set tolerance 1e-9
    if {![string is double -strict $value]} {
        error "[lindex [dict get $axisNames [axisKey $axis]] 0] must be a number, not '$value'"
    }
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        lassign [dict get $axisNames [axisKey $axis]] label unit
        error "$label = $value $unit is outside the table ($low to $high $unit) in $table(file)"
    }
    if {$last == 0} {return [list 0 0 0.0]}
    set i [lsearch -bisect -real $grid $value]
    if {$i < 0} {set i 0}
    if {$i >= $last} {set i [expr {$last - 1}]}
    set x0 [lindex $grid $i]
    set x1 [lindex $grid $i+1]
    set weight [expr {($value - $x0) / double($x1 - $x0)}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    return [list $i [expr {$i + 1}] $weight]
}

proc ::ladex::gmid::axisKey {axis} {
    return [expr {$axis eq "l" ? "l_um" : $axis}]
}

# Interpolate one or more quantities at a point, remembering each answer
# Keep the answers, since a search asks the same points again and again.
proc ::ladex::gmid::lookup {handle quantity l vgs vds vsb} {
    variable memo
    set key "$handle $quantity $l $vgs $vds $vsb"
    if {[info exists memo($key)]} {return $memo($key)}
    set memo($key) [interpolate $handle $quantity $l $vgs $vds $vsb]
}

# Interpolate, without the memory of earlier lookups
proc ::ladex::gmid::interpolate {handle quantity l vgs vds vsb} {
    variable quantities
    upvar #0 $handle table
    if {![info exists table(file)]} {
        error "no table is loaded under '$handle'"
    }
    set positions {}
    foreach name $quantity {
        set position [lsearch -exact $quantities $name]
        if {$position < 0} {
            error "unknown quantity '$name' (known: [join $quantities {, }])"
        }
        lappend positions $position
    }
    lassign [bracket $handle l $l] l0 l1 wl
    if {[info exists table(cache)]} {
        foreach il [list $l0 $l1] {
            if {![info exists table(loaded,$il)]} {loadLength $handle $il}
        }
    }
    lassign [bracket $handle vsb $vsb] b0 b1 wb
    lassign [bracket $handle vgs $vgs] g0 g1 wg
    lassign [bracket $handle vds $vds] d0 d1 wd
    set sums [lrepeat [llength $positions] 0.0]
    foreach il [list $l0 $l1] fl [list [expr {1 - $wl}] $wl] {
        if {$fl == 0} continue
        foreach ib [list $b0 $b1] fb [list [expr {1 - $wb}] $wb] {
            if {$fb == 0} continue
            foreach ig [list $g0 $g1] fg [list [expr {1 - $wg}] $wg] {
                if {$fg == 0} continue
                foreach id [list $d0 $d1] fd [list [expr {1 - $wd}] $wd] {
                    if {$fd == 0} continue
                    set values $table(point,$il,$ib,$ig,$id)
                    set weight [expr {$fl * $fb * $fg * $fd}]
                    set next {}
                    foreach sum $sums position $positions {
                        lappend next [expr {$sum + $weight * [lindex $values $position]}]
                    }
                    set sums $next
                }
            }
        }
    }
    if {[llength $quantity] == 1} {return [lindex $sums 0]}
    return $sums
}

# Find VGS and the current density for a gm/ID at L, VDS and VSB
proc ::ladex::gmid::invert {handle target l vds vsb} {
    upvar #0 $handle table
    if {![string is double -strict $target] || $target <= 0} {
        error "gm/ID must be a positive number, not '$target'"
    }
    set points {}
    foreach vgs $table(axis,vgs) {
        lassign [lookup $handle {id gm} $l $vgs $vds $vsb] id gm
        if {$id > 0 && $gm > 0} {
            lappend points [list $vgs [expr {$gm / $id}]]
        }
    }
    if {[llength $points] < 2} {
        error "the table has fewer than two conducting points at L = $l um, VDS = $vds V, VSB = $vsb V"
    }

    # Walk down from the highest VGS to the first point at or above the target
    lassign [lindex $points end] vgsTop ratioTop
    if {$ratioTop > $target} {
        error "gm/ID = $target is below what the table reaches ([format %.3g $ratioTop] at VGS = $vgsTop V, L = $l um)"
    }
    set best ""
    for {set i [expr {[llength $points] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $points $i] vgsLow ratioLow
        lassign [lindex $points $i+1] vgsHigh ratioHigh
        if {$ratioLow >= $target} {
            set fraction [expr {($ratioLow - $target) / double($ratioLow - $ratioHigh)}]
            set best [expr {$vgsLow + $fraction * ($vgsHigh - $vgsLow)}]
            break
        }
    }
    if {$best eq ""} {
        set largest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
        error "gm/ID = $target is above what the table reaches ([format %.3g $largest] at L = $l um)"
    }
    lassign [lookup $handle {id gm} $l $best $vds $vsb] id gm
    return [dict create vgs $best id $id gm $gm]
}

# Drop a loaded table
proc ::ladex::gmid::dropTable {handle} {
    variable loaded
    variable memo
    upvar #0 $handle table
    array unset table
    array unset memo "$handle *"
    foreach {key value} [array get loaded] {
        if {$value eq $handle} {unset loaded($key)}
    }
}

# Find VGS where a quantity reaches a value, along VGS
proc ::ladex::gmid::solve {handle quantity value l vds vsb {diode 0}} {
    upvar #0 $handle table
    set low [lindex $table(axis,vgs) 0]
    set high [lindex $table(axis,vgs) end]
    set at [list apply {{handle quantity value l vds vsb diode vgs} {
        if {$diode} {set vds $vgs}
        expr {[::ladex::gmid::lookup $handle $quantity $l $vgs $vds $vsb] - $value}
    }} $handle $quantity $value $l $vds $vsb $diode]
    if {[{*}$at $low] * [{*}$at $high] > 0} {
        error "$quantity = $value is not reached between VGS = $low and $high V at L = $l um in $table(file)"
    }
    return [root $at $low $high]
}

# Find where a function changes sign between two points, by the Illinois method
# The method keeps the root bracketed like bisection and converges faster on
# the smooth, monotonic curves of the tables.
proc ::ladex::gmid::root {function low high {tolerance 1e-10}} {
    set atLow [{*}$function $low]
    set atHigh [{*}$function $high]
    if {$atLow == 0} {return $low}
    if {$atHigh == 0} {return $high}
    if {$atLow * $atHigh > 0} {
        error "no change of sign between $low and $high"
    }
    set side 0
    set previous ""
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low * $atHigh - $high * $atLow) / ($atHigh - $atLow)}]
        if {$previous ne "" && abs($middle - $previous) < $tolerance} break
        set previous $middle
        set here [{*}$function $middle]
        if {$here == 0} break
        if {$here * $atHigh > 0} {
            set high $middle
            set atHigh $here
            if {$side == -1} {set atLow [expr {$atLow / 2.0}]}
            set side -1
        } else {
            set low $middle
            set atLow $here
            if {$side == 1} {set atHigh [expr {$atHigh / 2.0}]}
            set side 1
        }
        if {abs($high - $low) < $tolerance} break
    }
    return $middle
}
