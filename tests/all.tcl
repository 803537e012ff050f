# Ladex test runner

package require tcltest 2.5
namespace eval ::ladex::testrun {
    variable failed {}
    variable passedNames {}
    variable passed 0
    variable skipped 0
}

# Record each failing case by name
rename ::tcltest::test ::tcltest::TestCase
proc ::tcltest::test {name args} {
    foreach count {Failed Passed Skipped} {set before($count) $::tcltest::numTests($count)}
    uplevel 1 [list ::tcltest::TestCase $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before(Failed)} {
        lappend ::ladex::testrun::failed $name
    }
    if {$::tcltest::numTests(Passed) > $before(Passed)} {
        lappend ::ladex::testrun::passedNames $name
    }
    incr ::ladex::testrun::passed [expr {$::tcltest::numTests(Passed) - $before(Passed)}]
    incr ::ladex::testrun::skipped [expr {$::tcltest::numTests(Skipped) - $before(Skipped)}]
}

set here [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $here] build tests]
::tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 -verbose {pass skip error} {*}$argv

# Read the listed misses
set misses {}
set listFile [file join $here misses.txt]
if {[file exists $listFile]} {
    set channel [open $listFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

# Report the kit the tests run on, or why PDK and PDK_ROOT are refused
lappend auto_path [file join [file dirname $here] ladex]
package require ladex::kit
if {[catch {::ladex::kit::where} kit]} {
    puts "kit: $kit"
} else {
    puts "kit: [lindex $kit 0] under [lindex $kit 1]"
}

# Run the test files that -file and -notfile select
foreach testFile [lsort [::tcltest::getMatchingFiles]] {
    puts "running [file tail $testFile]"
    if {[catch {uplevel #0 [list source $testFile]} message]} {
        puts "ERROR in [file tail $testFile]: $message"
        lappend ::ladex::testrun::failed "[file tail $testFile]:load"
    }
}

# Split the failures into misses and faults
set passed $::ladex::testrun::passed
set real {}
set listed {}
foreach name $::ladex::testrun::failed {
    if {$name in $misses} {lappend listed $name} else {lappend real $name}
}
foreach name $misses {
    if {$name in $::ladex::testrun::passedNames} {
        puts "listed miss $name now passes: take it off tests/misses.txt"
    }
}
foreach name $listed {puts "listed miss: $name"}
foreach name $real {puts "FAILED: $name"}
puts "skipped $::ladex::testrun::skipped"
puts "[llength $listed] listed misses"
puts "$passed passed, [llength $real] failed"
if {$passed + [llength $::ladex::testrun::failed] == 0} {
    puts "no test ran"
    exit 1
}
exit [expr {[llength $real] > 0}]
