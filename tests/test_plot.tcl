package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_plot_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plot.tcl]
set cases [file join $root tests cases]
set work [makeDirectory plot_work]
set pi [expr {acos(-1)}]

# figures::response on a synthetic run: clk high in the first half of each 125 ns period,
# vout at its full value while clk is low and half of it while clk is high, so reading on the
# wrong edge loses 6 dB. Each tone has its own gain, some above 1. The 2.5 ns grid puts every
# read edge on a point; a grid that misses alternate edges folds bin 70 onto bin 10.
set bins {1 4 8 10 12 16 24 30 40 60 70}
set gains {1.0 0.9 0.8 0.7 0.6 0.5 2.0 0.1 0.05 0.02 1.5}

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

set channel [open [file join $work response.txt] w]
for {set index 0} {$index <= 10080} {incr index} {
    set time [expr {$index * 2.5e-9}]
    set held [expr {fmod($time - 72.5e-9, 125e-9) < 62.5e-9 ? 1.0 : 0.5}]
    set in 0.6
    set out 0.6
    foreach bin $bins gain $gains {
        set tone [expr {0.02 * sin(2 * $pi * $bin * 50e3 * $time + $bin)}]
        set in [expr {$in + $tone}]
        set out [expr {$out - $held * $gain * $tone}]
    }
    puts $channel [format "%g %.6g %g %.9g %g %.9g" $time [clock_at $time] $time $out $time $in]
}
close $channel

proc response_figures {path} {
    set output [exec tclsh [file join $::root tools bench_figures.tcl] response $path]
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name [format %.2f $value]
        }
    }
    return $result
}

test response-gains {each bin reads its own gain at the read edge} -body {
    set figures [response_figures [file join $work response.txt]]
    lmap bin $bins {dict get $figures gain_${bin}_db}
} -result {0.00 -0.92 -1.94 -3.10 -4.44 -6.02 6.02 -20.00 -26.02 -33.98 3.52}

test response-missing {a missing waveform fails} -body {
    exec tclsh [file join $root tools bench_figures.tcl] response [file join $work none.txt]
} -returnCodes error -match glob -result {*is missing*}

test response-garbled {a garbled waveform fails} -body {
    exec tclsh [file join $root tools bench_figures.tcl] response [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test response-short {a record shorter than the window fails} -body {
    exec tclsh [file join $root tools bench_figures.tcl] response [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*read edges*}

# reductions for the plots

test spectrum-known {a -40 dBc third harmonic and a -60 dBc second, dc left out} -body {
    set samples {}
    for {set n 0} {$n < 160} {incr n} {
        lappend samples [expr {0.6 + 0.3 * sin(2 * $pi * 2 * $n / 160) + 0.003 * sin(2 * $pi * 6 * $n / 160)
            + 0.0003 * cos(2 * $pi * 4 * $n / 160)}]
    }
    set spectrum [plot::spectrum_dbc $samples 2]
    list [llength $spectrum] [lindex $spectrum 0 0] \
        [format %.2f [lindex $spectrum 1 1]] [format %.2f [lindex $spectrum 3 1]] [format %.2f [lindex $spectrum 5 1]]
} -result {79 1 0.00 -60.00 -40.00}

test spectrum-no-fundamental {a record without its fundamental fails} -body {
    plot::spectrum_dbc [lrepeat 160 0.6] 2
} -returnCodes error -match glob -result {*is zero}

test run-figures {gain_<bin>_db lines give points sorted by frequency, other figures are ignored} -body {
    plot::response_points [plot::read_figures [file join $cases response_run.log]]
} -result {{50000.0 0.01} {200000.0 -0.4} {500000.0 -3.1}}

test run-figures-empty {a log with no gain lines fails} -body {
    plot::response_points [plot::read_figures [file join $cases model_response_good.txt]]
} -returnCodes error -match glob -result {fewer than two*}

test run-log-missing {a missing run log fails} -body {
    plot::read_figures [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*is missing}

test model-good {the model's curve reads back, comments skipped} -body {
    plot::read_model [file join $cases model_response_good.txt]
} -result {{50000 0.0} {500000 -3.1} {2e6 -24.6}}

test model-garbled {a line with a third field fails} -body {
    plot::read_model [file join $cases model_response_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not*}

# drawing, smoke only

test svg-smoke {a figure with a line, markers and an event writes one svg with each} -body {
    set figure [plot::figure "test" "f (Hz)" "gain (dB)" {1e4 1e6} {-10 0} log]
    plot::line figure {{1e4 0} {1e5 -3} {1e6 -9}} #1f5fa8 "a"
    plot::markers figure {{1e5 -3}} #c8402a "b"
    plot::event figure 2e5 "edge"
    set path [file join $work smoke.svg]
    plot::write $figure $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -all {<svg } $text] [regexp -all {<polyline } $text] [regexp -all {<circle } $text] \
        [string match *</svg>* $text]
} -result {1 1 2 1}

cleanupTests
