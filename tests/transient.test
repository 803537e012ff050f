# Transient bench figures

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require ladex::transient

# Write a made-up bench file from a time step, a stop time and two expressions of t
proc waveform {name header step stop output stimulus} {
    set lines [list " time [join $header]"]
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend lines [format " %.9e %.9e %.9e" $t [expr $output] [expr $stimulus]]
    }
    return [makeFile [join $lines \n] $name]
}

test transient-1.1 "a first-order regulator of 1 Ohm under a 10 mA step dips within 5% of 10 mV and settles within 5% of 4.65 us" -body {
    set folder [spiceFolder "first-order regulator" ".include [file join $::ladex::root tests cases transient_rc.sp]"]
    set figures [::ladex::transient::measure load_step [file join $folder step.dat]]
    puts "  [join [lmap {name value} $figures {format "%s %.4f" $name $value}] {, }]"
    list [expr {[relative [dict get $figures undershoot_mv] 10.0] < 0.05}] \
        [expr {[relative [dict get $figures settle_us] 4.65] < 0.05}] \
        [expr {abs([dict get $figures overshoot_mv]) < 0.01}]
} -result {1 1 1}

# VOUT rings after each load edge as (I / C wd) exp(-alpha t) sin(wd t),
# which peaks at I sqrt(L/C) exp(-alpha t) = 7.115 mV at t = 1.361 us, above
# 1.0 V after the release and below it after the step up, as the deck's
# header works out.
test transient-1.2 "a ringing regulator under a 10 mA step overshoots by +7.115 mV and dips by 7.115 mV, each within 1%" -body {
    set folder [spiceFolder "ringing regulator" ".include [file join $::ladex::root tests cases transient_ring.sp]"]
    set figures [::ladex::transient::measure load_step [file join $folder step.dat]]
    puts "  [join [lmap {name value} $figures {format "%s %.4f" $name $value}] {, }]"
    set overshoot [dict get $figures overshoot_mv]
    list [expr {$overshoot > 0}] [expr {[relative [expr {abs($overshoot)}] 7.115] < 0.01}] \
        [expr {[relative [dict get $figures undershoot_mv] 7.115] < 0.01}]
} -result {1 1 1}

# VOUT = 1 - exp(-t / 2 us) after a supply edge at 0 settles to 1% in
# 2 us ln(100) = 9.21 us.
test transient-2.1 "an exponential of 2 us settles within 1% of 9.21 us and peaks at its final value" -body {
    set file [waveform exponential.dat {v(vout) v(vdd)} 10e-9 50e-6 {1 - exp(-$t / 2e-6)} {min(1.2, 1.2 * $t / 1e-6)}]
    set figures [::ladex::transient::measure startup $file]
    puts "  [join [lmap {name value} $figures {format "%s %.4f" $name $value}] {, }]"
    list [expr {[relative [dict get $figures t_settle_us] 9.21] < 0.01}] [format %.4f [dict get $figures vout_peak_v]]
} -result {1 1.0000}

# A supply step at 5 us rings VOUT as 10 mV exp(-u / 2 us) sin(w u), with
# u = t - 5 us and w = 2 pi 200 kHz. The peak lies where tan(w u) = w 2 us
# = 2.513, at u = 0.949 us, and is 10 mV 0.6223 0.9292 = 5.782 mV.
test transient-3.1 "a damped ring after a supply step peaks within 1% of 5.782 mV" -body {
    set ring {$t < 5e-6 ? 1.0 : 1.0 + 0.01 * exp(-($t - 5e-6) / 2e-6) * sin(2 * acos(-1) * 2e5 * ($t - 5e-6))}
    set file [waveform ring.dat {v(vout) v(vdd)} 10e-9 50e-6 $ring {$t < 5e-6 ? 1.2 : 1.3}]
    set figures [::ladex::transient::measure line_step $file]
    puts "  deviation_mv [format %.4f [dict get $figures deviation_mv]]"
    expr {[relative [dict get $figures deviation_mv] 5.782] < 0.01}
} -result 1

# Missing crossings
test transient-4.1 "a load step whose output keeps falling fails on undershoot_mv" -body {
    set file [waveform falling.dat {v(vout) v(load)} 10e-9 50e-6 {$t < 5e-6 ? 1.0 : ($t < 25e-6 ? 1.0 - 1e3 * ($t - 5e-6) : 0.98)} {$t > 5e-6 && $t < 25e-6 ? 10.0 : 0.0}]
    ::ladex::transient::measure load_step $file
} -returnCodes error -match glob -result "*undershoot_mv cannot be read, since VOUT still falls when the load is released"

test transient-4.2 "a load step whose output never settles fails on settle_us" -body {
    set wobble {$t < 5e-6 ? 1.0 : ($t < 25e-6 ? 0.99 + 0.002 * sin(2 * acos(-1) * 1e5 * $t) : 1.0 - 1e-4 * exp(-($t - 25e-6) / 1e-6))}
    set file [waveform wobble.dat {v(vout) v(load)} 10e-9 50e-6 $wobble {$t > 5e-6 && $t < 25e-6 ? 10.0 : 0.0}]
    ::ladex::transient::measure load_step $file
} -returnCodes error -match glob -result "*settle_us cannot be read, since VOUT does not settle to within *"

test transient-4.3 "a load that is never released fails on overshoot_mv" -body {
    set file [waveform held.dat {v(vout) v(load)} 10e-9 50e-6 {$t < 5e-6 ? 1.0 : 0.99} {$t > 5e-6 ? 10.0 : 0.0}]
    ::ladex::transient::measure load_step $file
} -returnCodes error -match glob -result "*the load is never released, so overshoot_mv cannot be read"

test transient-4.4 "an output still rising above its level at the end fails on overshoot_mv" -body {
    set file [waveform rising.dat {v(vout) v(load)} 10e-9 50e-6 {$t < 5.1e-6 ? 1.0 : ($t < 25e-6 ? 0.99 : 0.99 + 500 * ($t - 25e-6))} {$t > 5e-6 && $t < 25e-6 ? 10.0 : 0.0}]
    ::ladex::transient::measure load_step $file
} -returnCodes error -match glob -result "*overshoot_mv cannot be read, since VOUT still rises above its level*"

test transient-4.5 "a supply step whose output drifts to the end fails on deviation_mv" -body {
    set file [waveform drift.dat {v(vout) v(vdd)} 10e-9 50e-6 {$t < 5e-6 ? 1.0 : 1.0 + 100 * ($t - 5e-6)} {$t < 5e-6 ? 1.2 : 1.3}]
    ::ladex::transient::measure line_step $file
} -returnCodes error -match glob -result "*deviation_mv cannot be read, since VOUT still moves away at the end of the window"

test transient-4.6 "a start-up that settles only at the end fails on t_settle_us" -body {
    set file [waveform slow.dat {v(vout) v(vdd)} 10e-9 50e-6 {$t / 50e-6} {min(1.2, 1.2 * $t / 1e-6)}]
    ::ladex::transient::measure startup $file
} -returnCodes error -match glob -result "*t_settle_us cannot be read, since VOUT does not settle*"

# Bad files
test transient-5.1 "a file with the wrong vectors fails" -body {
    set file [waveform wrong.dat {v(out) v(load)} 1e-6 50e-6 {1.0} {0.0}]
    ::ladex::transient::measure load_step $file
} -returnCodes error -match glob -result "*line 1: 'time v(out) v(load)' is not the wrdata header 'time v(vout) v(load)'*"

test transient-5.2 "a garbled line fails" -body {
    set file [waveform base.dat {v(vout) v(vdd)} 1e-6 50e-6 {1.0} {$t < 5e-6 ? 1.2 : 1.3}]
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 10 [string map {e- x-} [lindex $lines 10]]
    ::ladex::transient::measure line_step [makeFile [join $lines \n] garbled.dat]
} -returnCodes error -match glob -result "*garbled.dat line 11: the * part is '*x-*', not a number"

test transient-5.3 "a missing file fails" -body {
    ::ladex::transient::measure startup [file join [makeDirectory transient_empty] startup_late.dat]
} -returnCodes error -match glob -result "no startup file: */startup_late.dat is missing"

test transient-5.4 "an unknown bench fails on the command line" -body {
    ladexRun transient ramp
} -match glob -result "1 {ladex transient: usage: ladex transient load_step|line_step|startup ?FOLDER?}"

cleanupTests
