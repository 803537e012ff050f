# Failed steps

source [file join [file dirname [file normalize [info script]]] support.tcl]

set built [file join $::ladex::root build]

# Run a ladex command and return its status, standard output and standard error
proc stepRun {args} {
    set errorFile [file join [temporaryDirectory] steps_stderr_[pid].txt]
    set status [catch {exec tclsh [file join $::ladex::root ladex ladex] {*}$args 2> $errorFile} output]
    set output [string map {"\nchild process exited abnormally" ""} $output]
    set channel [open $errorFile]
    set errors [read $channel]
    close $channel
    file delete $errorFile
    puts "  ladex [lindex $args 0] exited with $status: [string trim $errors]"
    return [list $status $output $errors]
}

# Make an empty folder for a case, removing what an earlier run left
proc caseFolder {name} {
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# Read a file's bytes
proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# List every file and folder under a folder with its bytes and time
proc snapshot {folder} {
    set result {}
    set paths [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    foreach path [lsort -unique $paths] {
        if {[file tail $path] in {. ..}} continue
        if {[file isdirectory $path]} {
            dict set result $path [list folder [file mtime $path]]
            set result [dict merge $result [snapshot $path]]
        } else {
            dict set result $path [list [file mtime $path] [bytes $path]]
        }
    }
    return $result
}

# Name what a step changed, made or removed in a folder
proc changes {before after} {
    set names {}
    dict for {path entry} $after {
        if {![dict exists $before $path]} {
            lappend names "new [file tail $path]"
        } elseif {[lindex $entry 0] ne "folder" && [dict get $before $path] ne $entry} {
            lappend names "changed [file tail $path]"
        }
    }
    dict for {path entry} $before {
        if {![dict exists $after $path]} {lappend names "removed [file tail $path]"}
    }
    return $names
}

# Copy a built file into a case folder, a thousand seconds old
proc oldCopy {from folder} {
    if {![file exists $from]} {error "no $from: build it first"}
    file mkdir $folder
    set to [file join $folder [file tail $from]]
    file copy -force $from $to
    file mtime $to [expr {[clock seconds] - 1000}]
    return $to
}

# Write a copy of a built text file with one line changed
proc changedCopy {from folder edits} {
    if {![file exists $from]} {error "no $from: build it first"}
    set text [bytes $from]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {error "no '$old' in $from"}
        set text [string map [list $old $new] $text]
    }
    file mkdir $folder
    set to [file join $folder [file tail $from]]
    set channel [open $to wb]
    puts -nonewline $channel $text
    close $channel
    return $to
}

# Tell whether make would take a target as up to date against its prerequisite
proc upToDate {target prerequisite} {
    return [expr {[file exists $target] && [file mtime $target] >= [file mtime $prerequisite]}]
}

# Give line edits that set keys of the built sizing to new values
# Read each key's present line, so that the cases hold for any chosen design.
proc sizingEdits {args} {
    set channel [open [file join $::built ldo sizing.tcl]]
    set text [read $channel]
    close $channel
    set edits {}
    foreach {key value} $args {
        if {![regexp -line "^set [string map {( \\( ) \\)} $key] .*$" $text line]} {
            error "the built sizing has no line for $key"
        }
        lappend edits "$line\n" "set $key $value\n"
    }
    return $edits
}

# Run ladex netlist on a sizing with some lines changed
# Start from the built outputs, old, and give the outcome: the status, whether
# standard error names the key and the file, what changed, and whether make
# would take the netlist as up to date.
proc netlistCase {name edits key} {
    set folder [caseFolder steps_netlist_$name]
    oldCopy [file join $::built netlist ldo_core.spice] [file join $folder netlist]
    oldCopy [file join $::built netlist ldo.spice] [file join $folder netlist]
    oldCopy [file join $::built ldo layout.tcl] [file join $folder ldo]
    set sizing [changedCopy [file join $::built ldo sizing.tcl] [file join $folder sizing] $edits]
    set before [snapshot $folder]
    lassign [stepRun netlist -sizing $sizing -out $folder] status output errors
    set named [expr {[string first $key $errors] >= 0 && [string first $sizing $errors] >= 0}]
    set target [file join $folder netlist ldo_core.spice]
    return [list $status $named [changes $before [snapshot $folder]] [upToDate $target $sizing]]
}

test steps-1.1 "a sizing with k garbled is refused with the key and file named, and the old netlists stay" -body {
    netlistCase garbled [sizingEdits design(k) abc] "design(k)"
} -result {1 1 {} 0}

test steps-1.2 "a sizing with MP of -270 fingers is refused with the key and file named, and the old netlists stay" -body {
    netlistCase negative [sizingEdits design(mp_fingers) -270] "design(mp_fingers)"
} -result {1 1 {} 0}

test steps-1.3 "a sizing with M5 of 2.5 fingers is refused with the key and file named" -body {
    netlistCase fraction [sizingEdits sizing(second,m5_fingers) 2.5] "sizing(second,m5_fingers)"
} -result {1 1 {} 0}

test steps-1.4 "a sizing with a length of zero is refused with the key and file named" -body {
    netlistCase length [sizingEdits design(mp_length) 0] "design(mp_length)"
} -result {1 1 {} 0}

test steps-1.5 "a sizing with the supply garbled is refused with the key and file named" -body {
    netlistCase supply [sizingEdits design(vdd) 1.2V] "design(vdd)"
} -result {1 1 {} 0}

test steps-1.6 "a sizing with no minimum-load units is taken" -body {
    lassign [netlistCase noload [sizingEdits design(minload_units) 0] ""] status named changed fresh
    list $status [llength $changed] $fresh
} -result {0 3 1}

test steps-1.7 "a sizing with -2 minimum-load units is refused with the key and file named" -body {
    netlistCase minload [sizingEdits design(minload_units) -2] "design(minload_units)"
} -result {1 1 {} 0}

test steps-1.8 "the built sizing replaces all three outputs and leaves no other file" -body {
    lassign [netlistCase unchanged {} ""] status named changed fresh
    list $status [lsort $changed] $fresh
} -result {0 {{changed layout.tcl} {changed ldo.spice} {changed ldo_core.spice}} 1}

# Run ladex layout into a folder of old outputs
# Give the status, standard error, what changed, and whether make would take
# ldo_core.mag as up to date.
proc layoutCase {name parameters {prepare ""}} {
    set folder [caseFolder steps_layout_$name]
    oldCopy [file join $::built layout ldo_core.mag] $folder
    oldCopy [file join $::built layout ldo.mag] $folder
    oldCopy [file join $::built gds ldo_core.gds] $folder
    oldCopy [file join $::built gds ldo.gds] $folder
    if {$prepare ne ""} {apply $prepare $folder}
    set before [snapshot $folder]
    lassign [stepRun layout -parameters $parameters -out $folder] status output errors
    set target [file join $folder ldo_core.mag]
    return [list $status $errors [changes $before [snapshot $folder]] [upToDate $target $parameters]]
}

test steps-2.1 "a LEF that cannot be written is refused with the file named, before ldo_core.mag is replaced" -body {
    set parameters [changedCopy [file join $built ldo layout.tcl] [caseFolder steps_layout_lef_parameters] {}]
    lassign [layoutCase lef $parameters {{folder} {
        file mkdir [file join $folder ldo.lef]
        close [open [file join $folder ldo.lef keep] w]
    }}] status errors changed fresh
    list $status [string match "*ldo.lef*" $errors] $changed $fresh
} -result {1 1 {} 0}

test steps-2.2 "a tiling that Magic refuses gives Magic's reason on standard error and leaves the old layout" -body {
    set parameters [changedCopy [file join $::ladex::root tests cases layout_small.tcl] [caseFolder steps_layout_lopsided_parameters] \
        {"set layout(mp_fingers) 20" "set layout(mp_fingers) 19" "set layout(mp_rows) 1" "set layout(mp_rows) 3"}]
    lassign [layoutCase lopsided $parameters] status errors changed fresh
    list $status [string match "*m8_fingers = 2 cannot sit symmetrically*" $errors] $changed $fresh
} -result {1 1 {} 0}

test steps-2.3 "a good tiling replaces all five views, and ldo.mag finds the core in the output folder" -body {
    set parameters [changedCopy [file join $::ladex::root tests cases layout_small.tcl] [caseFolder steps_layout_small_parameters] {}]
    set folder [file join [temporaryDirectory] steps_layout_small]
    lassign [layoutCase small $parameters] status errors changed fresh
    set use [lsearch -inline [split [bytes [file join $folder ldo.mag]] \n] "use ldo_core *"]
    list $status [lsort $changed] $fresh [expr {[lindex $use end] eq $folder}]
} -result {0 {{changed ldo.gds} {changed ldo.mag} {changed ldo_core.gds} {changed ldo_core.mag} {new ldo.lef}} 1 1}

# Run ladex extraction on Magic's extraction with ldo.spice cut short
# Start from the built reduced netlists, old, and give the status, whether
# standard error names the file, what changed, and whether make would take the
# reduced ldo.spice as up to date.
proc extractionCase {name cut} {
    set folder [caseFolder steps_extraction_$name]
    set input [file join $folder extracted]
    oldCopy [file join $::built extracted ldo_core.spice] $input
    set short [file join $input ldo.spice]
    set channel [open $short wb]
    puts -nonewline $channel [apply $cut [bytes [file join $::built extracted ldo.spice]]]
    close $channel
    set output [file join $folder reduced]
    oldCopy [file join $::built reduced ldo_core.spice] $output
    oldCopy [file join $::built reduced ldo.spice] $output
    set before [snapshot $output]
    lassign [stepRun extraction -in $input -out $output -parameters [file join $::built ldo layout.tcl]] status - errors
    list $status [string match "*$short*" $errors] [changes $before [snapshot $output]] \
        [upToDate [file join $output ldo.spice] $short]
}

test steps-3.1 "an extraction of ldo cut short within a line is refused with the file named, before either reduced netlist is replaced" -body {
    extractionCase within {{text} {string range $text 0 [expr {[string length $text] / 2}]}}
} -result {1 1 {} 0}

test steps-3.2 "an extraction of ldo cut short at a line's end is refused with the file named, before either reduced netlist is replaced" -body {
    extractionCase end {{text} {
        set lines [split $text \n]
        join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n
    }}
} -result {1 1 {} 0}

# Set the time of every file under a folder
proc touchAll {folder time} {
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {touchAll $path $time} else {file mtime $path $time}
    }
}

# Make a copy of the tree for a dry run, every built file older than its sources
# Give the copy empty stand-ins for the built files, since a dry run reads only
# their times.
proc dryTree {name} {
    set folder [caseFolder steps_dry_$name]
    foreach part {Makefile ladex layout designs benches} {
        file copy [file join $::ladex::root $part] [file join $folder $part]
    }
    touchAll $folder [clock seconds]
    set old [expr {[clock seconds] - 1000}]
    foreach path {gmid/done ldo/sizing.tcl netlist/ldo_core.spice layout/ldo_core.mag reduced/ldo.spice
                  ldo/predict.tsv ldo/check.tsv ldo_5ma/check.tsv} {
        set path [file join $folder build $path]
        file mkdir [file dirname $path]
        close [open $path w]
        file mtime $path $old
    }
    set channel [open [file join $folder build times.txt] w]
    puts $channel "gmid 180 s"
    close $channel
    return $folder
}

# Run make -n in a copy and give what it wrote under build/
proc dryRun {name targets} {
    set folder [dryTree $name]
    set before [snapshot [file join $folder build]]
    set status [catch {exec make -n -C $folder {*}$targets 2>@1} output]
    puts "  make -n [join $targets] exited with $status, [llength [split $output \n]] lines"
    return [list $status [changes $before [snapshot [file join $folder build]]]]
}

test steps-4.1 "make -n test writes nothing, with the extraction out of date" -body {
    dryRun test test
} -result {0 {}}

test steps-4.2 "make -n all writes nothing, with every step out of date" -body {
    dryRun all all
} -result {0 {}}

# Write files through the shared writer into a folder of old files
package require ladex::output

test steps-5.1 "the writer replaces every file and leaves no temporary" -body {
    set folder [caseFolder steps_output_whole]
    set first [file join $folder first.txt]
    oldCopy [file join $built ldo layout.tcl] $folder
    ::ladex::output::writeFiles [list $first "one\n" [file join $folder layout.tcl] "two\n"]
    list [bytes $first] [bytes [file join $folder layout.tcl]] [lsort [glob -tails -directory $folder *]]
} -result [list "one\n" "two\n" {first.txt layout.tcl}]

test steps-5.2 "the writer refuses a folder under a final name before it writes any file" -body {
    set folder [caseFolder steps_output_folder]
    oldCopy [file join $built ldo layout.tcl] $folder
    file mkdir [file join $folder target.txt]
    set before [snapshot $folder]
    set status [catch {::ladex::output::writeFiles [list [file join $folder layout.tcl] "new\n" [file join $folder target.txt] "new\n"]} message]
    list $status [string match "*target.txt*" $message] [changes $before [snapshot $folder]]
} -result {1 1 {}}

test steps-5.3 "a rename that fails stops before the target and removes the temporaries left" -body {
    set folder [caseFolder steps_output_place]
    foreach name {a b c} {
        set channel [open [file join $folder $name.new] w]
        puts $channel $name
        close $channel
    }
    file mkdir [file join $folder b.txt]
    set status [catch {::ladex::output::place [list [file join $folder a.new] [file join $folder a.txt] \
        [file join $folder b.new] [file join $folder b.txt] [file join $folder c.new] [file join $folder c.txt]]} message]
    list $status [string match "*b.txt*" $message] [lsort [glob -tails -directory $folder *]] \
        [glob -nocomplain -tails -directory [file join $folder b.txt] *]
} -result {1 1 {a.txt b.txt} {}}

cleanupTests
