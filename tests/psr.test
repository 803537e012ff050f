# Supply rejection figures

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::psr

# Run the RC network with its corner at 1 MHz
# Take r = 1 kOhm and c = 159.155 pF, so fc = 1 / (2 pi 1e3 159.155e-12) = 1.0000 MHz.
# By hand the rejection is 10 log10(2) = 3.0103 dB at 1 MHz,
# 10 log10(1 + 4) = 6.9897 dB at 2 MHz, 10 log10(101) = 20.0432 dB at 10 MHz
# and 10 log10(1 + 1e-12) = 0 dB at 1 Hz.
proc rcFile {} {
    set folder [spiceFolder "psr rc" [join [list ".param r=1k c=159.155p" \
        ".include [file join $::ladex::root tests cases psr_rc.sp]"] \n]]
    return [file join $folder psr.dat]
}

test psr-1.1 "an RC network reads within 0.1 dB of its hand-worked rejection at 1 Hz, 1, 2 and 10 MHz" -body {
    set figures [::ladex::psr::measure [rcFile]]
    set words {}
    dict for {name value} $figures {lappend words "$name [format %.4f $value]"}
    puts "  [join $words {, }]"
    set outside {}
    foreach {name hand} {psr_dc_db 0.0 psr_1m_db 3.0103 psr_2m_db 6.9897 psr_10m_db 20.0432 psr_min_db 0.0} {
        if {abs([dict get $figures $name] - $hand) >= 0.1} {lappend outside $name}
    }
    set outside
} -result {}

# Write a rejection curve, 20 points a decade from 1 Hz to 100 MHz
# Corners are pairs of log frequency and rejection in dB, joined by straight lines.
proc psrCurve {name corners} {
    set lines [list " frequency       psr             psr"]
    for {set step 0} {$step <= 160} {incr step} {
        set log [expr {$step / 20.0}]
        for {set i 0} {$i < [llength $corners] - 2} {incr i} {
            if {$log <= [lindex $corners $i+1 0]} break
        }
        lassign [lindex $corners $i] log0 value0
        lassign [lindex $corners $i+1] log1 value1
        set value [expr {$value0 + ($log - $log0) / ($log1 - $log0) * ($value1 - $value0)}]
        lappend lines [format " %.8e %.8e %.8e " [expr {10.0 ** $log}] [expr {10.0 ** (-$value / 20.0)}] 0.0]
    }
    return [makeFile [join $lines \n] $name]
}

test psr-2.1 "a 30 dB dip at 500 kHz inside the band is the least rejection" -body {
    set file [psrCurve dip_inside.dat {{0 50} {5.6 50} {5.7 30} {5.8 50} {8 50}}]
    format %.2f [dict get [::ladex::psr::measure $file] psr_min_db]
} -result 30.00

test psr-2.2 "a 30 dB dip at 1.12 MHz just outside the band leaves the band edge as the least, 40 dB" -body {
    set file [psrCurve dip_outside.dat {{0 50} {5.95 50} {6.05 30} {6.15 50} {8 50}}]
    format %.2f [dict get [::ladex::psr::measure $file] psr_min_db]
} -result 40.00

test psr-2.3 "two dips of 32 and 35 dB, the deeper first, give 32 dB" -body {
    set file [psrCurve deeper_first.dat {{0 50} {2.9 50} {3 32} {3.1 50} {4.9 50} {5 35} {5.1 50} {8 50}}]
    format %.2f [dict get [::ladex::psr::measure $file] psr_min_db]
} -result 32.00

test psr-2.4 "two dips of 35 and 32 dB, the deeper second, give 32 dB" -body {
    set file [psrCurve deeper_second.dat {{0 50} {2.9 50} {3 35} {3.1 50} {4.9 50} {5 32} {5.1 50} {8 50}}]
    format %.2f [dict get [::ladex::psr::measure $file] psr_min_db]
} -result 32.00

# Write a copy of a curve with its lines edited
proc editedCurve {name edit} {
    set channel [open [psrCurve flat_$name {{0 50} {8 50}}]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [makeFile [join [{*}$edit $lines] \n] $name]
}

test psr-3.1 "a sweep that stops at 5 MHz fails on psr_10m_db" -body {
    ::ladex::psr::measure [editedCurve short.dat {apply {{lines} {lrange $lines 0 135}}}]
} -returnCodes error -match glob -result "*does not reach 1e+07 Hz, so psr_10m_db cannot be read"

test psr-3.2 "a sweep that starts at 10 Hz fails on psr_dc_db" -body {
    ::ladex::psr::measure [editedCurve late.dat {apply {{lines} {lreplace $lines 1 20}}}]
} -returnCodes error -match glob -result "*does not reach 1 Hz, so psr_dc_db cannot be read"

test psr-3.3 "a garbled line fails" -body {
    ::ladex::psr::measure [editedCurve garbled.dat {apply {{lines} {lset lines 50 [string map {e- x-} [lindex $lines 50]]; set lines}}}]
} -returnCodes error -match glob -result "*garbled.dat line 51: the * part is '*x-*', not a number"

test psr-3.4 "a missing file fails" -body {
    ::ladex::psr::measure [file join [makeDirectory psr_empty_run] psr.dat]
} -returnCodes error -match glob -result "no psr file: */psr_empty_run/psr.dat is missing"

test psr-3.5 "a gain of zero fails" -body {
    ::ladex::psr::measure [editedCurve zero.dat {apply {{lines} {lset lines 30 [lreplace [lindex $lines 30] 1 1 0.0]; set lines}}}]
} -returnCodes error -match glob -result "*zero.dat line 31: the gain from VDD is zero*"

cleanupTests
