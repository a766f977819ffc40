package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_run_times_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools run_times.tcl]

# a run folder whose deck was written at start and whose log was last written at stop
proc make_run {folder bench run start stop} {
    set path [file join $folder $bench $run]
    file mkdir $path
    foreach {name time} [list run.sp $start run.log $stop] {
        close [open [file join $path $name] w]
        file mtime [file join $path $name] $time
    }
}

set base 1800000000

test one-run {a run that took 240 s reads 240 s} -body {
    set folder [file join [temporaryDirectory] one]
    make_run $folder filter tt $base [expr {$base + 240}]
    runtimes::collect $folder
} -result {{filter tt 240}}

test longest-first {the longer of two runs of a bench is its longest, in both orders} -body {
    set first [file join [temporaryDirectory] first]
    make_run $first filter tt $base [expr {$base + 100}]
    make_run $first filter ss_cold $base [expr {$base + 300}]
    set second [file join [temporaryDirectory] second]
    make_run $second filter tt $base [expr {$base + 300}]
    make_run $second filter ss_cold $base [expr {$base + 100}]
    list [runtimes::by_bench [runtimes::collect $first]] [runtimes::by_bench [runtimes::collect $second]]
} -result {{{filter ss_cold 300 2 400}} {{filter tt 300 2 400}}}

test benches-sorted {benches are listed longest first} -body {
    set folder [file join [temporaryDirectory] sorted]
    make_run $folder ota_ac tt $base [expr {$base + 5}]
    make_run $folder chip tt $base [expr {$base + 150}]
    lmap row [runtimes::by_bench [runtimes::collect $folder]] {lindex $row 0}
} -result {chip ota_ac}

test no-log {a run with a deck and no log fails} -body {
    set folder [file join [temporaryDirectory] nolog]
    file mkdir [file join $folder filter tt]
    close [open [file join $folder filter tt run.sp] w]
    runtimes::collect $folder
} -returnCodes error -match glob -result {*has a deck and no log}

test log-older {a log older than its deck fails} -body {
    set folder [file join [temporaryDirectory] older]
    make_run $folder filter tt [expr {$base + 10}] $base
    runtimes::collect $folder
} -returnCodes error -match glob -result {*log older than its deck}

test empty-folder {a folder with no run fails} -body {
    set folder [file join [temporaryDirectory] empty]
    file mkdir $folder
    runtimes::collect $folder
} -returnCodes error -match glob -result {no run in*}

test missing-folder {a missing folder fails} -body {
    runtimes::collect [file join [temporaryDirectory] absent]
} -returnCodes error -match glob -result {no folder*}

foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $path
}
cleanupTests
file delete -force [temporaryDirectory]
