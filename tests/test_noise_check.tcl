package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_noise_check_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory noise_check_work]

proc clock_at {time} {
    set offset [expr {fmod($time, 125e-9)}]
    if {$offset < 1e-9} {
        return [expr {1.8 * $offset / 1e-9}]
    } elseif {$offset < 62.5e-9} {
        return 1.8
    } elseif {$offset < 63.5e-9} {
        return [expr {1.8 * (63.5e-9 - $offset) / 1e-9}]
    }
    return 0.0
}

# vout steps by +-100 uV each cycle 10 ns after clk falls and holds to the read edge, while
# clk is high it sits 300 uV off, so a read on the wrong edge gives more than 100 uV
proc write_run {path stop} {
    set channel [open $path w]
    for {set index 0} {$index * 2.5e-9 <= $stop} {incr index} {
        set time [expr {$index * 2.5e-9}]
        set cycle [expr {int(floor(($time - 72.5e-9) / 125e-9)) + 1}]
        set held [expr {fmod($time - 72.5e-9 + 125e-9, 125e-9) < 55e-9 ? 1 : 0}]
        set sign [expr {$cycle % 2 ? 1.0 : -1.0}]
        set vout [expr {$held ? 0.6 + 100e-6 * $sign : 0.6 + 300e-6}]
        puts $channel [format "%g %.6g %g %.9g %g 0.6" $time [clock_at $time] $time $vout $time]
    }
    close $channel
}

proc check_figure {path} {
    set output [exec tclsh [file join $::root tools bench_figures.tcl] noise_check $path]
    regexp {out_noise_uvrms = (\S+)} $output -> value
    format %.2f $value
}

write_run [file join $work noise_check.txt] 30.2e-6
write_run [file join $work short.txt] 25.2e-6

test noise-check-known {alternating 100 uV at the read edges gives 100 uVrms} -body {
    check_figure [file join $work noise_check.txt]
} -result 100.00

test noise-check-short {a run too short for 200 read edges fails} -body {
    check_figure [file join $work short.txt]
} -returnCodes error -match glob -result {*expected 200*}

test noise-check-missing {a missing waveform fails} -body {
    check_figure [file join $work none.txt]
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
