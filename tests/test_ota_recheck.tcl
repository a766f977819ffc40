package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ota_recheck.tcl]
set cases [file join $root tests cases]

test recheck-read {figures are read by design and name} -body {
    set figures [recheck::read_log $cases/ota_recheck_run.log]
    list [dict get $figures nominal gain_db] [dict get $figures cc_plus ugf_mhz] \
        [dict get $figures tail_plus pm_deg]
} -result {70 52 66}

proc two_points {first second} {
    set low [dict create nominal [dict create gain_db 70 ugf_mhz 50 pm_deg 58]]
    set high [dict create nominal [dict create gain_db 66 ugf_mhz 50 pm_deg 61]]
    set points [list [list tt 27 $low] [list ff_hot 125 $high]]
    if {$first eq "high"} {
        set points [lreverse $points]
    }
    return $points
}

test recheck-worst-order {the lowest value is found in either order} -body {
    list [recheck::worst [two_points low high] nominal pm_deg] \
        [recheck::worst [two_points high low] nominal pm_deg] \
        [recheck::worst [two_points low high] nominal gain_db] \
        [recheck::worst [two_points high low] nominal gain_db]
} -result {{58 tt 27} {58 tt 27} {66 ff_hot 125} {66 ff_hot 125}}

test recheck-missing-figure {a design without its margin fails} -body {
    recheck::read_log $cases/ota_recheck_missing.log
} -returnCodes error -match glob -result "*has no pm_deg_tail_plus"

test recheck-garbled {a figure that is not a number fails} -body {
    recheck::read_log $cases/ota_recheck_garbled.log
} -returnCodes error -match glob -result "*not a number"

test recheck-missing-log {a missing run log fails} -body {
    recheck::read_log $cases/no_such_run.log
} -returnCodes error -match glob -result "*is missing"

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
