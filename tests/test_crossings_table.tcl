package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_crossings_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools crossings_table.tcl]
set cases [file join $root tests cases]

test read-rows {rows keep their value, unit, status and place} -body {
    lindex [crossings::read_log [file join $cases crossing_good.log] biquad] 0
} -result {{ota_gain met 66.2 dB {at least 65} {ss_cold temp=125}} {testctl_gate_sequence missed 2 {} {at most 0} ss_cold}}

test read-figures {a bench without a row keeps its printed figures} -body {
    lindex [crossings::read_log [file join $cases crossing_good.log] biquad] 1
} -result {{biquad ss_cold {gain_50k_db=-0.01 gain_500k_db=-2.96 atten_2m_db=27.9}}}

test table-says-missed {a missed row reads as missed in the table} -body {
    set output [file join [temporaryDirectory] table.rst]
    crossings::write_table $output [list "ss, 1.62 V, -40 C" [file join $cases crossing_good.log] biquad]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    list [regexp {\* - testctl_gate_sequence\n     - 2\n     - at most 0\n     - ss_cold\n     - missed} $text] \
        [regexp {ss, 1.62 V, -40 C\n-----------------} $text]
} -result {1 1}

test other-bench-ignored {a bench line not asked for is left out} -body {
    lindex [crossings::read_log [file join $cases crossing_good.log] switch_sweep] 1
} -result {}

test failed-bench {a reported bench that printed an error in place of its figures fails} -body {
    crossings::read_log [file join $cases crossing_failed_bench.log] switch_sweep
} -returnCodes error -match glob -result {*switch_sweep did not print its figures*}

test garbled-row {a row line that cannot be read fails} -body {
    crossings::read_log [file join $cases crossing_garbled.log] biquad
} -returnCodes error -match glob -result {*cannot read the row line*}

test empty-log {a log with nothing to report fails} -body {
    set path [file join [temporaryDirectory] empty.log]
    close [open $path w]
    catch {crossings::read_log $path biquad} message
    file delete $path
    error $message
} -returnCodes error -match glob -result {*no row and no bench figures*}

test missing-log {a missing log fails} -body {
    crossings::read_log [file join $cases no_such.log] biquad
} -returnCodes error -match glob -result {*no such file*}

test odd-arguments {a label without its log fails} -body {
    crossings::main {out.rst "ss, 1.62 V, -40 C" some.log}
} -returnCodes error -match glob -result {usage:*}

cleanupTests
file delete -force [temporaryDirectory]
