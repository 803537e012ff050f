# Planted measurement bugs

source [file join [file dirname [file normalize [info script]]] support.tcl]

set plantFolder [file join $::ladex::root tests plants]

# Plants, the cases that must catch each, and what else of the tree they read
# The wiring cases read the built layout's parameters, its extraction, the
# sign-off values and the gm/ID tables, which the copy links to.
set plants {
    overshoot_sign  {file transient.test cases transient-1.2}
    rising_crossing {file loop.test cases loop-3.4}
    voltage_only    {file loop.test cases loop-6.1}
    wiring_half     {file wiring.test cases {wiring-2.1 wiring-2.2 wiring-2.3 wiring-2.4 wiring-2.5 wiring-3.1}
                     reads {layout/leaf build/ldo build/gmid build/extracted build/signoff/ldo/spec}}
    sigma_half      {file mismatch.test cases mismatch-1.1 reads {build/gmid build/ldo build/signoff}}
}

# Read the listed misses, which fail on the product as well
set misses {}
set channel [open [file join $::ladex::root tests misses.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {lappend misses [lindex $line 0]}
}
close $channel

# Copy the product and its tests into a fresh folder of the build tree
# Link the other parts of the tree that the cases read, each of which must stand.
proc productCopy {name {reads {}}} {
    set folder [file join [temporaryDirectory] plant_$name]
    file delete -force $folder
    set folder [makeDirectory plant_$name]
    foreach part {ladex tests} {
        file copy [file join $::ladex::root $part] $folder
    }
    foreach part $reads {
        set source [file join $::ladex::root $part]
        if {![file exists $source]} {
            error "plant $name reads $part, which the tree does not hold: build it first"
        }
        file mkdir [file dirname [file join $folder $part]]
        file link -symbolic [file join $folder $part] $source
    }
    puts "  copied ladex and tests into [file join build tests plant_$name][expr {[llength $reads] ? ", linked [join $reads {, }]" : ""}]"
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

# Run some cases of a test file under a root and give each case's verdict
# Refuse a run that printed no summary or ran other than those cases.
proc runCases {root testFile cases} {
    catch {exec [info nameofexecutable] [file join $root tests $testFile] -match $cases 2>@1} output
    foreach line [regexp -all -inline -line {^  \S.*$} $output] {
        puts "  $line"
    }
    set lines [split $output \n]
    set case ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set case $name
        } elseif {$line eq "---- Result was:"} {
            set was [lindex $lines [expr {$i + 1}]]
        } elseif {[string match "---- Result should have been*" $line]} {
            puts "  $case gave '$was' for '[lindex $lines [expr {$i + 1}]]'"
        }
    }
    set pattern "^[string map {. \\.} $testFile]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)"
    if {![regexp -line $pattern $output -> total passed skipped failed]} {
        error "$testFile -match $cases printed no summary: [string range $output end-400 end]"
    }
    if {$passed + $failed != [llength $cases]} {
        error "$testFile -match $cases ran [expr {$passed + $failed}] cases, not [llength $cases]"
    }
    set failedCases [lmap {whole case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set case}]
    set verdicts {}
    foreach case $cases {
        lappend verdicts $case [expr {$case in $failedCases ? "failed" : "passed"}]
    }
    puts "  [join $cases {, }]: $passed passed, $failed failed"
    return $verdicts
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
# A case listed as a miss fails on the product too.
set group 2
dict for {name entry} $plants {
    set testFile [dict get $entry file]
    set caseNames [dict get $entry cases]
    set reads [expr {[dict exists $entry reads] ? [dict get $entry reads] : {}}]
    set onProduct {}
    set onCopy {}
    foreach case $caseNames {
        lappend onProduct $case [expr {$case in $misses ? "failed" : "passed"}]
        lappend onCopy $case failed
    }
    test plants-$group.1 "[join $caseNames {, }] pass on the product, but for the listed misses" -body {
        runCases $::ladex::root $testFile $caseNames
    } -result $onProduct

    test plants-$group.2 "$name.patch applies to a copy and [join $caseNames {, }] fail on it" -body {
        set copy [productCopy $name $reads]
        applyPlant $copy $name
        runCases $copy $testFile $caseNames
    } -result $onCopy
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
