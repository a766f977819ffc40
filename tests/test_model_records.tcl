package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_records.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# a carrier at bin 5 of 64 with spurs 40 dB and 60 dB down, placed in either order
proc signal {first second} {
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        set angle [expr {2 * $::pi * $index / 64.0}]
        lappend samples [expr {sin(5 * $angle) + 0.01 * sin($first * $angle) + 0.001 * sin($second * $angle)}]
    }
    return $samples
}

test records-largest-other {the larger spur is found, whichever bin it sits on} -body {
    set found {}
    foreach {first second} {3 9 9 3} {
        set relative [records::relative [records::spectrum [signal $first $second]] 5]
        lassign [records::largest_other $relative {5}] bin dbc
        lappend found $bin [format %.2f $dbc]
    }
    return $found
} -result {3 -40.00 9 -40.00}

test records-relative-carrier {levels are relative to the carrier bin} -body {
    set relative [records::relative [records::spectrum [signal 3 9]] 5]
    list [format %.2f [dict get $relative 5]] [format %.2f [dict get $relative 9]]
} -result {0.00 -60.00}

test records-no-carrier {a silent record or a carrier bin past nyquist fails} -body {
    set silent [lrepeat 64 0.0]
    list [catch {records::relative [records::spectrum $silent] 5}] \
        [catch {records::relative [records::spectrum [signal 3 9]] 40}]
} -result {1 1}

test records-no-carrier-message {the failure names the carrier} -body {
    records::relative [records::spectrum [lrepeat 64 0.0]] 5
} -returnCodes error -match glob -result "*missing or zero"

test records-bins {sweep tones fall on distinct bins from the lowest to the highest} -body {
    set bins [records::bins 10e3 3.99e6 40]
    list [lindex $bins 0] [lindex $bins end] [expr {[llength [lsort -unique $bins]] == [llength $bins]}]
} -result {1 399 1}

test records-missing-params {a missing parameter file stops the records} -body {
    records::main tt [file join $cases no_such.params] "no run"
} -returnCodes error -match glob -result "*is missing"

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
