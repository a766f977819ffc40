package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_testctl_flow_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools testctl_flow.tcl]

proc case_text {name} {
    flow::read_text [file join $::cases $name]
}

proc rounded {slacks} {
    set rows {}
    dict for {key value} $slacks {
        lappend rows $key [format %.3f $value]
    }
    return $rows
}

test slacks-known {slacks in seconds read in ns, setup from max and hold from min} -body {
    rounded [flow::slacks [case_text flow_timing_good.log]]
} -result {{slow setup} 17.172 {slow hold} 1.288 {fast setup} 18.646 {fast hold} 0.102}

test worst-known {the worst of the four is the fast hold slack} -body {
    lassign [flow::worst [flow::slacks [case_text flow_timing_good.log]]] key value
    list $key [format %.3f $value]
} -result {{fast hold} 0.102}

test worst-both-orders {a negative slack is the worst wherever it stands} -body {
    set first "slack slow max -2.5e-10\nslack slow min 1e-9\nslack fast max 3e-9\nslack fast min 4e-11\n"
    set second "slack slow max 3e-9\nslack slow min 1e-9\nslack fast max 4e-11\nslack fast min -2.5e-10\n"
    list [flow::worst [flow::slacks $first]] [flow::worst [flow::slacks $second]]
} -result {{{slow setup} -0.25} {{fast hold} -0.25}}

test slack-missing {a missing corner fails} -body {
    flow::slacks [case_text flow_timing_missing.log]
} -returnCodes error -result {no hold slack at fast}

test slack-garbled {a slack with a unit stuck to it fails} -body {
    flow::slacks [case_text flow_timing_garbled.log]
} -returnCodes error -match glob -result {garbled slack*}

test slack-unconstrained {an infinite slack fails, since no path was timed} -body {
    flow::slacks [case_text flow_timing_unconstrained.log]
} -returnCodes error -match glob -result {no timed path at fast for setup*}

test slack-twice {a slack printed twice fails} -body {
    flow::slacks "[case_text flow_timing_good.log]slack slow max 1e-9\n"
} -returnCodes error -match glob -result {*printed twice}

test slack-unknown-corner {a corner other than slow and fast fails} -body {
    flow::slacks "[case_text flow_timing_good.log]slack typical max 1e-9\n"
} -returnCodes error -match glob -result {unknown slack line*}

test antenna-known {antenna nets are counted} -body {
    list [flow::count [case_text flow_timing_good.log] antenna_nets] [flow::count "antenna_nets 3\n" antenna_nets]
} -result {0 3}

test antenna-missing {a log without the antenna count fails} -body {
    flow::count "slack slow max 1e-9\n" antenna_nets
} -returnCodes error -result {expected one antenna_nets line, found 0}

test antenna-garbled {a garbled antenna count fails} -body {
    flow::count "antenna_nets none\n" antenna_nets
} -returnCodes error -match glob -result {garbled antenna_nets*}

test route-two {two router violations are counted} -body {
    flow::route_violations [file join $cases route_drc_two.rpt]
} -result 2

test route-clean {an empty router report is clean} -body {
    flow::route_violations [file join $cases route_drc_clean.rpt]
} -result 0

test route-garbled {a report with text and no violation entry fails} -body {
    flow::route_violations [file join $cases route_drc_garbled.rpt]
} -returnCodes error -match glob -result {no violation entry*}

test route-missing {a missing router report fails} -body {
    flow::route_violations [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {no report*}

foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $path
}
cleanupTests
file delete -force [temporaryDirectory]
