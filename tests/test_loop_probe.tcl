package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_tests_[pid]]
file mkdir [temporaryDirectory]

# the probe lines of the ota_stb bench, run around a two-pole loop with a known margin

set root [file dirname [file dirname [file normalize [info script]]]]

set work [makeDirectory probe_work]

proc probe_lines {} {
    set channel [open [file join $::root benches ota_stb.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\* loop probe begin\n(.*)\n\s*\* loop probe end} $text -> lines]} {
        error "ota_stb.sp has no loop probe block"
    }
    return $lines
}

# gm1 = 1 mS into 1 Mohm || 10 pF, gm2 into 100 kohm || 1 fF (half of it the input load):
# gain-bandwidth 1e10 rad/s times gm2 in mS, second pole 1e10 rad/s
proc run_loop {gm2} {
    set deck [file join $::work loop_[string map {. _} $gm2].sp]
    set channel [open $deck w]
    puts $channel "two-pole loop\ng1 n1 0 inn1 0 1m\nr1 n1 0 1meg\nc1 n1 0 10p"
    puts $channel "g2 0 out n1 0 $gm2\nr2 out 0 100k\nc2 out 0 0.5f\ncin inn1 0 0.5f"
    puts $channel "vprobe1 inn1 x1 dc 0 ac 0\niprobe1 0 x1 dc 0 ac 0\nrfb out x1 1"
    puts $channel ".control\nset stage = 1\n[probe_lines]\necho \"pm_deg = \$&margin\"\n.endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    if {![regexp {pm_deg = (\S+)} $output -> margin] || ![string is double -strict $margin]} {
        error "no margin: [string range $output end-400 end]"
    }
    return $margin
}

test probe-known {phase margin of a loop with its second pole at the gain-bandwidth} -body {
    format %.1f [run_loop 1m]
} -result 51.8

test probe-double-gain {twice the gain-bandwidth leaves 38.7 degrees} -body {
    format %.1f [run_loop 2m]
} -result 38.7

test probe-no-crossing {a loop that never reaches unity gain fails} -body {
    run_loop 1n
} -returnCodes error -match glob -result {no margin*}

cleanupTests
file delete -force [temporaryDirectory]
