# Kit and jobs settings

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::check

# Run a proc with some variables of the environment set or unset
# Each setting is NAME=VALUE, or NAME alone to unset it.
proc withEnvironment {settings script} {
    set saved {}
    set unset {}
    foreach setting $settings {
        set name [lindex [split $setting =] 0]
        if {[dict exists $saved $name] || $name in $unset} continue
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        } else {
            lappend unset $name
        }
    }
    foreach setting $settings {
        set name [lindex [split $setting =] 0]
        if {[string first = $setting] < 0} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) [string range $setting [string length $name]+1 end]
        }
    }
    set status [catch {uplevel 1 $script} result]
    dict for {name value} $saved {set ::env($name) $value}
    foreach name $unset {unset -nocomplain ::env($name)}
    return -code $status $result
}

# Run a ladex command with some variables of the environment changed
proc ladexWith {settings args} {
    withEnvironment $settings {ladexRun {*}$args}
}

set kitFolder [file join [lindex [::ladex::kit::where] 1] ihp-sg13g2]
set emptyRoot [makeDirectory empty_root]

# Reading PDK and PDK_ROOT
test kit-1.1 "PDK and PDK_ROOT naming the kit's folder give the kit and the folder" -body {
    withEnvironment [list PDK=ihp-sg13g2 PDK_ROOT=[file dirname $kitFolder]] {::ladex::kit::where}
} -result [list ihp-sg13g2 [file dirname $kitFolder]]

test kit-1.2 "an unset PDK is the kit, and an unset PDK_ROOT is /opt/pdk" -body {
    withEnvironment {PDK PDK_ROOT} {::ladex::kit::where}
} -result {ihp-sg13g2 /opt/pdk}

test kit-1.3 "PDK=nokit is refused and PDK named" -body {
    withEnvironment {PDK=nokit} {::ladex::kit::where}
} -returnCodes error -result "PDK is 'nokit', not ihp-sg13g2: set PDK=ihp-sg13g2"

test kit-1.4 "an empty PDK is refused and PDK named" -body {
    withEnvironment {PDK=} {::ladex::kit::where}
} -returnCodes error -result "PDK is '', not ihp-sg13g2: set PDK=ihp-sg13g2"

test kit-1.5 "an empty PDK_ROOT is refused and PDK_ROOT named" -body {
    withEnvironment {PDK=ihp-sg13g2 PDK_ROOT=} {::ladex::kit::where}
} -returnCodes error -result "PDK_ROOT is empty: set it to the folder that holds ihp-sg13g2"

test kit-1.6 "a PDK_ROOT without the kit's folder is refused and PDK_ROOT named" -body {
    withEnvironment [list PDK=ihp-sg13g2 PDK_ROOT=$emptyRoot] {::ladex::kit::where}
} -returnCodes error -result "PDK_ROOT is '$emptyRoot', which holds no ihp-sg13g2 folder"

test kit-1.7 "the tests' ngspice runs refuse PDK=nokit before ngspice starts" -body {
    withEnvironment {PDK=nokit} {spiceRun "refused run" "v1 a 0 1\nr1 a 0 1"}
} -returnCodes error -result "PDK is 'nokit', not ihp-sg13g2: set PDK=ihp-sg13g2"

# Commands that reach the kit, each refused before it runs anything
# Give each command an output of its own and expect one line, the refusal,
# and no output written.
set number 0
foreach {name setting message} [list \
    nokit PDK=nokit "PDK is 'nokit', not ihp-sg13g2: set PDK=ihp-sg13g2" \
    empty PDK_ROOT= "PDK_ROOT is empty: set it to the folder that holds ihp-sg13g2" \
    missing PDK_ROOT=$emptyRoot "PDK_ROOT is '$emptyRoot', which holds no ihp-sg13g2 folder"] {
    incr number
    foreach command {gmid size layout check} {
        test kit-2.$number.$command "ladex $command with $setting is refused before it runs anything" -body {
            set out [file join [temporaryDirectory] refused_${command}_$name]
            file delete -force $out
            set options [dict get {
                gmid {-out OUT -sets tt_27}
                size {-out OUT}
                layout {-out OUT}
                check {-out OUT/check.tsv}
            } $command]
            set options [string map [list OUT $out] $options]
            lassign [ladexWith [list PDK=ihp-sg13g2 $setting] $command {*}$options] status output
            list $status $output [file exists $out]
        } -result [list 1 "ladex $command: $message" 0]
    }
}

# Number of jobs
test kit-3.1 "the number of jobs is 2 when JOBS is unset" -body {
    withEnvironment {JOBS} {::ladex::kit::jobs}
} -result 2

test kit-3.2 "JOBS=3 gives 3 jobs" -body {
    withEnvironment {JOBS=3} {::ladex::kit::jobs}
} -result 3

test kit-3.3 "JOBS=1 gives one job" -body {
    withEnvironment {JOBS=1} {::ladex::kit::jobs}
} -result 1

test kit-3.4 "JOBS=0 is refused and JOBS named" -body {
    withEnvironment {JOBS=0} {::ladex::kit::jobs}
} -returnCodes error -result "JOBS is '0', not a whole number of at least 1"

test kit-3.5 "JOBS=abc is refused and JOBS named" -body {
    withEnvironment {JOBS=abc} {::ladex::kit::jobs}
} -returnCodes error -result "JOBS is 'abc', not a whole number of at least 1"

test kit-3.6 "JOBS=2.5 is refused" -body {
    withEnvironment {JOBS=2.5} {::ladex::kit::jobs}
} -returnCodes error -result "JOBS is '2.5', not a whole number of at least 1"

test kit-3.7 "a -jobs value of 4 wins over JOBS=3" -body {
    withEnvironment {JOBS=3} {::ladex::kit::jobs 4}
} -result 4

test kit-3.8 "a -jobs value of 0 is refused and -jobs named" -body {
    withEnvironment {JOBS} {::ladex::kit::jobs 0}
} -returnCodes error -result "-jobs is '0', not a whole number of at least 1"

# Jobs of the commands that start runs
set design {iload_max 0.01 esr_low 0.01 esr_high 0.1}
test kit-4.1 "with JOBS=3 every signoff sim run of ladex check asks for 3 cores" -body {
    set runs [withEnvironment {JOBS=3} {::ladex::check::commands signoff/ldo.toml $design {} [::ladex::kit::jobs]}]
    set cores [lsort -unique [lmap run $runs {
        set command [lindex $run 3]
        lindex $command [lsearch -exact $command -j]+1
    }]]
    list [llength $runs] $cores
} -result {6 3}

test kit-4.2 "with JOBS unset every signoff sim run of ladex check asks for 2 cores" -body {
    set runs [withEnvironment {JOBS} {::ladex::check::commands signoff/ldo.toml $design {} [::ladex::kit::jobs]}]
    lsort -unique [lmap run $runs {
        set command [lindex $run 3]
        lindex $command [lsearch -exact $command -j]+1
    }]
} -result 2

foreach {command options} {gmid {-sets tt_27} check {}} {
    test kit-4.3.$command "ladex $command with JOBS=abc is refused before it runs anything" -body {
        set out [file join [temporaryDirectory] jobs_$command]
        file delete -force $out
        lassign [ladexWith {PDK=ihp-sg13g2 JOBS=abc} $command -out $out {*}$options] status output
        list $status $output [file exists $out]
    } -result [list 1 "ladex $command: JOBS is 'abc', not a whole number of at least 1" 0]
}

test kit-4.4 "ladex gmid with -jobs 0 is refused and -jobs named" -body {
    set out [file join [temporaryDirectory] jobs_option]
    lassign [ladexWith {PDK=ihp-sg13g2} gmid -out $out -jobs 0 -sets tt_27] status output
    list $status $output [file exists $out]
} -result [list 1 "ladex gmid: -jobs is '0', not a whole number of at least 1" 0]

cleanupTests
