package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_icarus_bench_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools icarus_bench.tcl]

proc source_list {name args} {
    set path [file join [temporaryDirectory] $name.f]
    set channel [open $path w]
    puts $channel "# case"
    foreach file $args {
        puts $channel $file
    }
    close $channel
    return $path
}

proc run_case {name} {
    set list [source_list $name [file join $::cases $name.sv]]
    icarusbench::run failures $list {} [file join [temporaryDirectory] $name]
}

test count-known {a count of 3 reads 3} -body {
    icarusbench::figure "checks = 7\nfailures = 3\n" failures
} -result 3

test count-other-name {the count is taken by its own name, not the line before it} -body {
    icarusbench::figure "failures = 12\nchecks = 6\n" failures
} -result 12

test count-missing {output with no count fails} -body {
    icarusbench::figure "checks = 7\n" failures
} -returnCodes error -result {no failures printed}

test count-negative {a negative count is garbled} -body {
    icarusbench::figure "failures = -1\n" failures
} -returnCodes error -match glob -result {garbled count*}

test count-fraction {a fractional count is garbled} -body {
    icarusbench::figure "failures = 1.5\n" failures
} -returnCodes error -match glob -result {garbled count*}

test count-twice {a count printed twice fails, in both orders} -body {
    list [catch {icarusbench::figure "failures = 0\nfailures = 2\n" failures}] \
         [catch {icarusbench::figure "failures = 2\nfailures = 0\n" failures}]
} -result {1 1}

test count-fatal {a fatal message fails even with a count} -body {
    icarusbench::figure "failures = 0\nFATAL: tb.sv:3: stopped\n" failures
} -returnCodes error -match glob -result {the simulation reported*}

test run-known {a compiled bench that prints 3 gives 3} -body {
    run_case icarus_count
} -output "checks = 7\nfailures = 3\n*" -match glob -result 3

test run-fatal {a bench that ends in \$fatal fails} -body {
    run_case icarus_fatal
} -output * -match glob -returnCodes error -result {the simulation failed*}

test run-error {a bench that reports \$error fails} -body {
    run_case icarus_error
} -output * -match glob -returnCodes error -result {the simulation reported: ERROR*}

test run-silent {a bench that prints no count fails} -body {
    run_case icarus_silent
} -output * -match glob -returnCodes error -result {no failures printed}

test run-broken {a bench that does not compile fails} -body {
    run_case icarus_broken
} -returnCodes error -match glob -result {compilation failed*}

test list-missing-file {a source list naming a missing file fails} -body {
    icarusbench::sources [source_list absent [file join $cases no_such.sv]]
} -returnCodes error -match glob -result {*which does not exist}

test list-empty {a source list naming nothing fails} -body {
    icarusbench::sources [source_list empty]
} -returnCodes error -match glob -result {*names no source}

test list-absent {a missing source list fails} -body {
    icarusbench::sources [file join [temporaryDirectory] none.f]
} -returnCodes error -match glob -result {no source list*}

foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $path
}
cleanupTests
file delete -force [temporaryDirectory]
