# Kit, corner sets and ngspice runs

package provide ladex::kit 1.0

namespace eval ::ladex::kit {
    # The one kit, and the root folder and number of jobs when the
    # environment gives none
    variable kit ihp-sg13g2
    variable defaultRoot /opt/pdk
    variable defaultJobs 2

    # Corner sets: process, temperature and passive corner
    variable sets {
        tt_27  {tt 27 typ}
        ss_125 {ss 125 wcs}
        ss_m40 {ss -40 wcs}
        ff_m40 {ff -40 bcs}
        ff_125 {ff 125 bcs}
    }

    # Passive units as drawn in rppd_unit and cmim_unit, in um
    variable units {
        rppd {w 1 l 20 b 0}
        cmim {w 20 l 20}
    }
}

# Give the kit name and its root folder from PDK and PDK_ROOT
# Take an unset PDK as the kit and an unset PDK_ROOT as /opt/pdk, as the
# Makefile does. A login shell set up for another kit names that kit in PDK,
# so a set PDK must name this one.
proc ::ladex::kit::where {} {
    variable kit
    variable defaultRoot
    set name $kit
    if {[info exists ::env(PDK)]} {set name $::env(PDK)}
    if {$name ne $kit} {
        error "PDK is '$name', not $kit: set PDK=$kit"
    }
    set root $defaultRoot
    if {[info exists ::env(PDK_ROOT)]} {set root $::env(PDK_ROOT)}
    if {$root eq ""} {
        error "PDK_ROOT is empty: set it to the folder that holds $kit"
    }
    if {![file isdirectory [file join $root $kit]]} {
        error "PDK_ROOT is '$root', which holds no $kit folder"
    }
    return [list $kit $root]
}

# Give the number of runs to keep going at once
# Take the -jobs value when one is given, else JOBS, else two.
proc ::ladex::kit::jobs {args} {
    variable defaultJobs
    if {[llength $args]} {
        lassign $args value
        set name -jobs
    } elseif {[info exists ::env(JOBS)]} {
        set value $::env(JOBS)
        set name JOBS
    } else {
        return $defaultJobs
    }
    if {![regexp {^[0-9]+$} $value] || $value < 1} {
        error "$name is '$value', not a whole number of at least 1"
    }
    return [scan $value %d]
}

# Give the instance parameters of a passive unit
proc ::ladex::kit::unitParameters {name} {
    variable units
    set words {}
    dict for {key value} [dict get $units $name] {
        lappend words [expr {$key eq "b" ? "b=$value" : "$key=${value}u"}]
    }
    return [join $words]
}

# Write the kit's ngspice start-up with one thread into a run folder
proc ::ladex::kit::prepare {folder} {
    lassign [where] kit pdkRoot
    set source [file join $pdkRoot $kit libs.tech ngspice .spiceinit]
    if {![file exists $source]} {
        error "kit $kit has no ngspice .spiceinit under $pdkRoot/$kit/libs.tech/ngspice"
    }
    file mkdir $folder
    set channel [open $source]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
    return [list env PDK=$kit PDK_ROOT=$pdkRoot OMP_NUM_THREADS=1 ngspice -b]
}

# Run one deck in its own folder and return what ngspice printed
proc ::ladex::kit::ngspice {folder deck {name deck.sp}} {
    set command [prepare $folder]
    set channel [open [file join $folder $name] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command $name 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on [file join $folder $name]: [string range $output end-400 end]"
    }
    return $output
}

# Give the gate overlap that the kit's devices add before layout
# The PSP parameter sets of sg13_lv_nmos and sg13_lv_pmos lengthen each gate
# overlap by a fixed length while pre_layout is 1, the default, as an
# allowance for the wiring that a layout adds. Return for each polarity
# the capacitance per um of width that the allowance adds on the source and
# on the drain side, in F, at a process corner.
proc ::ladex::kit::overlapAllowance {process} {
    variable allowance
    if {[info exists allowance($process)]} {return $allowance($process)}
    lassign [where] kit root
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
proc ::ladex::kit::readText {path} {
    if {![file exists $path]} {
        error "no file $path in the kit"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
