package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_rings_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set layouts [file join [temporaryDirectory] layouts]
exec $python [file join $root tests cases ring_layouts.py] $layouts

# the figures a trace prints, and the rings it names
proc trace {case args} {
    set output [exec $::python [file join $::root tools ring_ties.py] [file join $::layouts $case.gds] {*}$args]
    regexp {rings = (\d+)} $output -> rings
    regexp {untied_rings = (\d+)} $output -> untied
    set named [regexp -all -inline {untied: \S+ tap ring at [-0-9. ]+ um is on [^\n]+} $output]
    list $rings $untied $named
}

test good {a p ring on vss and an n ring on vdd are tied} -body {
    trace good
} -result {2 0 {}}

test missing-via {a ring whose li never reaches metal is untied} -body {
    trace missing_via
} -result {3 1 {{untied: p tap ring at 0.00 0.00 6.00 6.00 um is on an unnamed net}}}

test wrong-p {a p ring on vdd is untied} -body {
    lindex [trace wrong_p] 2
} -result {{untied: p tap ring at 0.00 0.00 6.00 6.00 um is on vdd}}

test wrong-n {an n ring on vss is untied} -body {
    lindex [trace wrong_n] 2
} -result {{untied: n tap ring at 10.00 0.00 16.00 6.00 um is on vss}}

test swapped {both rings on the other supply are both untied} -body {
    lrange [trace swapped] 0 1
} -result {2 2}

test shared-well {a well that joins two n rings does not tie the one without its via} -body {
    trace shared_well
} -result {3 1 {{untied: n tap ring at 20.00 0.00 26.00 6.00 um is on an unnamed net}}}

test strapped {a ring tied through a met2 strap to the labelled pad is tied} -body {
    trace strapped
} -result {2 0 {}}

test strap-open {the same strap without its far via leaves the ring untied} -body {
    lrange [trace strap_open] 0 1
} -result {2 1}

test well-net {an n ring on a net named by --well is tied, and untied without it} -body {
    list [lrange [trace tail_well --well tail] 0 1] [lrange [trace tail_well] 0 1]
} -result {{3 0} {3 1}}

test no-vdd {a layout with no vdd label fails} -body {
    trace no_vdd
} -returnCodes error -match glob -result {*no net is labelled vdd*}

test no-well-label {a --well net that no label names fails} -body {
    trace good --well tail
} -returnCodes error -match glob -result {*no net is labelled tail*}

test no-rings {a layout with no tap ring fails} -body {
    trace no_rings
} -returnCodes error -match glob -result {*no tap ring*}

test garbled {a file that is not a layout fails} -body {
    trace garbled
} -returnCodes error -match glob -result {*not a readable layout*}

test two-tops {a layout with two top cells fails} -body {
    trace two_tops
} -returnCodes error -match glob -result {*2 top cells*}

test missing {a missing layout fails} -body {
    trace no_such_case
} -returnCodes error -match glob -result {*no layout at*}

cleanupTests
file delete -force [temporaryDirectory]
