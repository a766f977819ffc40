package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout body_ties.tcl]

# three nmos ring groups and one pmos group, as the switch row draws them
set groups {{vss 10.0 20.0} {vss 20.8 30.0} {vss 30.8 34.0} {vdd 36.0 50.0}}
set ties {{vss 10.0} {vss 20.0} {vss 20.8} {vss 30.0} {vss 30.8} {vss 34.0} {vdd 36.0} {vdd 50.0}}

test ties-all {every group tied and both bars joined to their supplies} -body {
    ties::check $groups $ties {vss vdd}
} -result {}

test ties-one-left-out {the middle nmos group without its two ties fails} -body {
    ties::check $groups [lsearch -all -inline -not -regexp $ties {^vss (20.8|30.0)$}] {vss vdd}
} -returnCodes error -result {ring of vss from 20.80 um to 30.00 um has no tie}

test ties-last-left-out {the last nmos group without its ties fails} -body {
    ties::check $groups [lsearch -all -inline -not -regexp $ties {^vss (30.8|34.0)$}] {vss vdd}
} -returnCodes error -result {ring of vss from 30.80 um to 34.00 um has no tie}

test ties-one-edge-enough {one tie on either edge of a group is enough} -body {
    list [ties::check $groups [lsearch -all -inline -not $ties {vss 20.8}] {vss vdd}] \
        [ties::check $groups [lsearch -all -inline -not $ties {vss 30.0}] {vss vdd}]
} -result {{} {}}

test ties-wrong-supply {a vdd tie on an nmos ring fails} -body {
    ties::check $groups [concat $ties {{vdd 25.0}}] {vss vdd}
} -returnCodes error -result {ring of vss from 20.80 um to 30.00 um carries a tie to vdd}

test ties-well-unjoined {a pmos bar that never reaches vdd fails} -body {
    ties::check $groups $ties {vss}
} -returnCodes error -result {ring of vdd from 36.00 um to 50.00 um sits on a bar that never reaches vdd}

test ties-no-groups {no ring group at all fails} -body {
    ties::check {} $ties {vss vdd}
} -returnCodes error -result {no ring group to check}

test ties-garbled {a position that is not a number fails} -body {
    ties::check {{vss 10.0 2O.0}} $ties {vss vdd}
} -returnCodes error -match glob -result {ring entry is not a net and positions: vss 10.0 2O.0}

cleanupTests
