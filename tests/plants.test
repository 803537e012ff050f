# Planted measurement bugs

source [file join [file dirname [file normalize [info script]]] support.tcl]

set plantFolder [file join $::ladex::root tests plants]

# Plants and the case that must catch each
set plants {
    overshoot_sign  {file transient.test case transient-1.2}
    rising_crossing {file loop.test case loop-3.4}
    voltage_only    {file loop.test case loop-6.1}
}

# Copy the product and its tests into a fresh folder of the build tree
proc productCopy {name} {
    set folder [file join [temporaryDirectory] plant_$name]
    file delete -force $folder
    set folder [makeDirectory plant_$name]
    foreach part {ladex tests} {
        file copy [file join $::ladex::root $part] $folder
    }
    puts "  copied ladex and tests into [file join build tests plant_$name]"
    return $folder
}

# Give the files a patch changes
proc patchedFiles {patchFile} {
    set channel [open $patchFile]
    set text [read $channel]
    close $channel
    return [lmap {whole path} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {set path}]
}

# Apply a plant to a copy
# Refuse fuzz, so that a hunk whose context has changed in the product
# stops the test instead of landing in a nearby line.
proc applyPlant {folder name} {
    set patchFile [file join $::plantFolder $name.patch]
    if {![file exists $patchFile]} {
        error "no plant $name: $patchFile is missing"
    }
    if {[auto_execok patch] eq ""} {
        error "patch is not installed, so plant $name cannot be applied"
    }
    if {[catch {exec patch -p1 --fuzz=0 --batch --forward --no-backup-if-mismatch \
            -d $folder -i $patchFile 2>@1} output]} {
        set output [string map {"\nchild process exited abnormally" ""} [string trim $output]]
        error "plant $name no longer applies to the product: [string map {\n { | }} $output]"
    }
    puts "  applied $name.patch: [string map {\n {, }} [string trim $output]]"

    # Check that each file the plant names now differs from the product
    set files [patchedFiles $patchFile]
    if {![llength $files]} {
        error "plant $name names no file to change"
    }
    foreach path $files {
        set texts {}
        foreach root [list $::ladex::root $folder] {
            set channel [open [file join $root $path]]
            lappend texts [read $channel]
            close $channel
        }
        if {[lindex $texts 0] eq [lindex $texts 1]} {
            error "plant $name leaves $path as it is in the product"
        }
    }
}

# Run one case of a test file under a root and count its passes and failures
proc runCase {root testFile case} {
    catch {exec [info nameofexecutable] [file join $root tests $testFile] -match $case 2>@1} output
    foreach line [regexp -all -inline -line {^  \S.*$} $output] {
        puts "  $line"
    }
    if {[regexp {\n---- Result was:\n(.*?)\n---- Result should have been[^\n]*\n(.*?)\n====} $output -> was wanted]} {
        puts "  $case gave '$was' for '$wanted'"
    }
    set pattern "^[string map {. \\.} $testFile]:\\s+Total\\s+\\d+\\s+Passed\\s+(\\d+)\\s+Skipped\\s+\\d+\\s+Failed\\s+(\\d+)"
    if {![regexp -line $pattern $output -> passed failed]} {
        error "$testFile -match $case printed no summary: [string range $output end-400 end]"
    }
    puts "  $case: $passed passed, $failed failed"
    return [list passed $passed failed $failed]
}

test plants-1.1 "each plant says in its first line that it is a deliberate test bug and has a case that catches it" -body {
    set problems {}
    set found [lmap path [glob -nocomplain -directory $plantFolder *.patch] {file rootname [file tail $path]}]
    foreach name [lsort $found] {
        set channel [open [file join $plantFolder $name.patch]]
        set first [gets $channel]
        close $channel
        if {![string match "Deliberate test bug: *" $first]} {lappend problems "$name: first line '$first'"}
        if {![dict exists $plants $name]} {lappend problems "$name: no case"}
    }
    dict for {name entry} $plants {
        if {$name ni $found} {lappend problems "$name: no patch"}
    }
    puts "  plants: [join [lsort $found] {, }]"
    set problems
} -result {}

# Each plant on a copy and the product alone
set group 2
dict for {name entry} $plants {
    set testFile [dict get $entry file]
    set caseName [dict get $entry case]
    test plants-$group.1 "$caseName passes on the product" -body {
        runCase $::ladex::root $testFile $caseName
    } -result {passed 1 failed 0}

    test plants-$group.2 "$name.patch applies to a copy and $caseName fails on it" -body {
        set copy [productCopy $name]
        applyPlant $copy $name
        runCase $copy $testFile $caseName
    } -result {passed 0 failed 1}
    incr group
}

# Plants that cannot be applied
# Rename a variable in the last context line of the loop plant, which patch
# would otherwise take with a fuzz of 1.
test plants-$group.1 "a plant whose context has changed in the product fails" -body {
    set copy [productCopy changed]
    set path [file join $copy ladex loop.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {logCrossing crossingLog} $text]
    close $channel
    applyPlant $copy rising_crossing
} -returnCodes error -match glob -result "plant rising_crossing no longer applies to the product: *Hunk #1 FAILED*"

test plants-$group.2 "a plant already in the product fails" -body {
    set copy [productCopy twice]
    applyPlant $copy overshoot_sign
    applyPlant $copy overshoot_sign
} -returnCodes error -match glob -result "plant overshoot_sign no longer applies to the product: *Reversed (or previously applied) patch detected*"

test plants-$group.3 "a missing plant fails" -body {
    applyPlant [productCopy missing] absent
} -returnCodes error -match glob -result "no plant absent: */tests/plants/absent.patch is missing"

cleanupTests
