package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bench_figures.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# synthetic run: clk high for the first half of each 125 ns period with 1 ns edges,
# vout taking the value of its function 10 ns after each phase edge
proc phase_at {time} {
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

# columns are written as wrdata does: a time column before each vector
proc write_run {path stop step columns} {
    set channel [open $path w]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set fields {}
        foreach column $columns {
            lappend fields $time [format %.9g [apply $column $time]]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

proc run_figures {bench path} {
    set output [exec tclsh [file join $::root tools bench_figures.tcl] $bench $path]
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

set work [makeDirectory figures_work]
set phase {{time} {phase_at $time}}

# four tones; vout holds full amplitude while clk is low and half while it is high,
# so a run read on the wrong edge loses 6 dB
set tones {{time} {
    set pi [expr {acos(-1)}]
    set held [expr {fmod($time - 72.5e-9, 125e-9) < 62.5e-9 ? 1.0 : 0.5}]
    expr {0.6 + $held * (0.05 * sin(2 * $pi * 50e3 * $time)
        + 0.025 * sin(2 * $pi * 500e3 * $time) + 0.0025 * sin(2 * $pi * 2e6 * $time)
        + 0.0005 * sin(2 * $pi * 3e6 * $time))}
}}
set source {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.05 * (sin(2 * $pi * 50e3 * $time) + sin(2 * $pi * 500e3 * $time)
        + sin(2 * $pi * 2e6 * $time) + sin(2 * $pi * 3e6 * $time))}
}}
write_run [file join $work filter.txt] 25.2e-6 1e-9 [list $phase $tones $source]

test filter-gains {known tone amplitudes give known gains and a positive attenuation} -body {
    set figures [run_figures filter [file join $work filter.txt]]
    list [format %.3f [dict get $figures gain_50k_db]] \
        [format %.3f [dict get $figures gain_500k_db]] \
        [format %.3f [dict get $figures atten_2m_db]] \
        [format %.3f [dict get $figures atten_3m_db]]
} -result {0.000 -6.021 26.021 40.000}

# the same run with the 500 kHz tone above the 50 kHz one: the sign must follow
set rising {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.025 * sin(2 * $pi * 50e3 * $time) + 0.05 * sin(2 * $pi * 500e3 * $time)
        + 0.1 * sin(2 * $pi * 2e6 * $time) + 0.05 * sin(2 * $pi * 3e6 * $time)}
}}
write_run [file join $work rising.txt] 25.2e-6 1e-9 [list $phase $rising $source]

test filter-signs {a larger tone at 500 kHz, 2 MHz and 3 MHz turns each figure over} -body {
    set figures [run_figures filter [file join $work rising.txt]]
    list [format %.3f [dict get $figures gain_50k_db]] \
        [format %.3f [dict get $figures gain_500k_db]] \
        [format %.3f [dict get $figures atten_2m_db]] \
        [format %.3f [dict get $figures atten_3m_db]]
} -result {-6.021 6.021 -12.041 -6.021}

# a large output tone at 3.2 MHz (bin 64) must not be read as the 3 MHz gain
set shifted {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.05 * sin(2 * $pi * 50e3 * $time) + 0.025 * sin(2 * $pi * 500e3 * $time)
        + 0.0025 * sin(2 * $pi * 2e6 * $time) + 0.0005 * sin(2 * $pi * 3e6 * $time)
        + 0.02 * sin(2 * $pi * 3.2e6 * $time)}
}}
write_run [file join $work shifted.txt] 25.2e-6 1e-9 [list $phase $shifted $source]

test filter-3m-bin {a large tone at 3.2 MHz leaves the 3 MHz figure alone} -body {
    format %.3f [dict get [run_figures filter [file join $work shifted.txt]] atten_3m_db]
} -result 40.000

# a source without the 3 MHz tone, as an older bench wrote it
set three {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.05 * (sin(2 * $pi * 50e3 * $time) + sin(2 * $pi * 500e3 * $time)
        + sin(2 * $pi * 2e6 * $time))}
}}
write_run [file join $work three.txt] 25.2e-6 1e-9 [list $phase $tones $three]

test filter-no-3m-tone {a source without the 3 MHz tone fails} -body {
    run_figures filter [file join $work three.txt]
} -returnCodes error -match glob -result {*the source has no tone at bin 60*}

# a step of 1 mV within 5 ns of one read edge, early in the record and then late
foreach {name moment} {drift_early 6.0e-6 drift_late 24.0e-6} {
    set jump [list {time} [string map [list MOMENT $moment] {
        set edge MOMENT
        expr {0.6 + ($time > $edge - 3e-9 && $time < $edge + 60e-9 ? 1e-3 : 0.0)
            + ($time > 20.0625e-6 && $time < 20.125e-6 - 8e-9 ? 2e-3 : 0.0)}
    }]]
    write_run [file join $work $name.txt] 25.2e-6 1e-9 [list $phase $jump $source]
}

test filter-drift-worst {the largest late move is kept in either order} -body {
    list [format %.2f [dict get [run_figures filter [file join $work drift_early.txt]] settle_drift_mv]] \
        [format %.2f [dict get [run_figures filter [file join $work drift_late.txt]] settle_drift_mv]]
} -result {1.00 1.00}

# the rising clk edge couples 5 mV onto a still vout from 0.3 ns into the edge: the read is
# taken as clk starts to rise, so the drift must not see it (read at half level, it would be 5 mV)
set kicked {{time} {
    set offset [expr {fmod($time, 125e-9)}]
    expr {0.6 + ($offset > 0.3e-9 && $offset < 2.5e-9 ? 5e-3 : 0.0)}
}}
write_run [file join $work kicked.txt] 25.2e-6 0.25e-9 [list $phase $kicked $source]

test filter-edge-kick {a kick that starts within the clk edge is not read} -body {
    format %.2f [dict get [run_figures filter [file join $work kicked.txt]] settle_drift_mv]
} -result 0.00

# ngspice may step straight across the clk edge: on a 1 ns grid the point after the read edge
# already holds a 5 mV kick that starts 0.4 ns into the edge, which a straight line would read
# as 0.5 mV
set coarse {{time} {
    set offset [expr {fmod($time, 125e-9)}]
    expr {0.6 + ($offset > 0.4e-9 && $offset < 3e-9 ? 5e-3 : 0.0)}
}}
write_run [file join $work coarse.txt] 25.2e-6 1e-9 [list $phase $coarse $source]

test filter-coarse-step {a kick after the read edge inside one simulator step is not read} -body {
    format %.2f [dict get [run_figures filter [file join $work coarse.txt]] settle_drift_mv]
} -result 0.00

test sample-before {each instant takes the last point at or before it} -body {
    waveform::sample_before {0.0 1.0 2.0 3.0} {5.0 10.0 20.0 30.0} {0.0 0.5 2.0 2.9 3.0}
} -result {5.0 5.0 20.0 20.0 30.0}

test sample-before-outside {an instant outside the waveform fails} -body {
    waveform::sample_before {0.0 1.0 2.0} {5.0 10.0 20.0} {0.5 2.5}
} -returnCodes error -match glob -result {*instant 2.5 lies outside the waveform*}

# 0.3 V fundamental at 100 kHz with -40 dBc second and -60 dBc third
set distorted {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.3 * sin(2 * $pi * 100e3 * $time) + 0.003 * sin(4 * $pi * 100e3 * $time)
        + 0.0003 * sin(6 * $pi * 100e3 * $time)}
}}
write_run [file join $work thd.txt] 15.2e-6 2e-9 [list $phase $distorted $source]

test thd-known {known harmonics give their sum} -body {
    set figures [run_figures thd [file join $work thd.txt]]
    list [format %.2f [dict get $figures thd_dbc]] [format %.3f [dict get $figures out_swing_vpp]]
} -result {-39.96 0.600}

# an exponential settling after each event, the second one slower
# 4.61 us into 6 mV takes the next read edge, 4.625 us; the second final value lies 1.1 mV high,
# so 9.69 us takes the read edge at 9.75 us
set settling {{time} {
    if {$time < 2e-6} {
        return 0.0
    } elseif {$time < 14e-6} {
        return [expr {0.6 - 0.6 * exp(-($time - 2e-6) / 1e-6)}]
    } elseif {$time < 16e-6} {
        return 1.5
    }
    expr {0.6 + 0.9 * exp(-($time - 16e-6) / 2e-6)}
}}
write_run [file join $work startup.txt] 30e-6 5e-9 [list $phase $settling $source]

test startup-two-events {each event gets its own settling time} -body {
    set times [dict get [run_figures startup [file join $work startup.txt]] settle_us]
    lmap value $times {format %.2f $value}
} -result {4.63 9.75}

# wake-up: en rises from 0.5 us, and between the 5 ns points of the run its half level falls at
# 0.5025 us. At the read edge vout is 0.5 V plus 0.2 V decaying with 0.5 us, which is within
# 1 mV from 3.149 us, so the read edge at 3.25 us is the first to stay in. The other half of
# each period carries 20 mV more, decaying with 2 us, so a run read on the falling edge reads
# about 5 us.
proc wakeup_level {time bump} {
    if {$time < 0.5e-6} {
        set level 0.7
    } else {
        set level [expr {0.5 + 0.2 * exp(-($time - 0.5e-6) / 0.5e-6)}]
    }
    if {fmod($time - 72.5e-9, 125e-9) >= 62.5e-9 && $time >= 0.5e-6} {
        set level [expr {$level + 0.02 * exp(-($time - 0.5e-6) / 2e-6)}]
    }
    lassign $bump from to size
    if {$time >= $from && $time < $to} {
        set level [expr {$level + $size}]
    }
    return $level
}
proc en_rising {at} {
    return [list {time} [format {
        if {$time <= %1$s} {
            return 0.0
        } elseif {$time < %1$s + 1e-9} {
            return [expr {1.8 * ($time - %1$s) / 1e-9}]
        }
        return 1.8
    } $at]]
}
set en_once [en_rising 0.5e-6]
set woken {{time} {wakeup_level $time {0 0 0}}}
write_run [file join $work wakeup.txt] 8e-6 5e-9 [list $phase $woken $en_once]

test wakeup-known {a known decay settles at the first read edge inside 1 mV} -body {
    set figures [run_figures wakeup [file join $work wakeup.txt]]
    list [format %.3f [dict get $figures wakeup_us]] [format %.4f [dict get $figures vout_settled_v]]
} -result {2.748 0.5000}

test wakeup-late-move {a 3 mV move from 5 us to 5.2 us counts over the earlier settling} -body {
    set bumped {{time} {wakeup_level $time {5e-6 5.2e-6 0.003}}}
    write_run [file join $work wakeup_bump.txt] 8e-6 5e-9 [list $phase $bumped $en_once]
    format %.3f [dict get [run_figures wakeup [file join $work wakeup_bump.txt]] wakeup_us]
} -result 4.748

test wakeup-later-en {en rising 1 us later shortens the figure by 1 us} -body {
    set en_late [en_rising 1.5e-6]
    write_run [file join $work wakeup_late.txt] 8e-6 5e-9 [list $phase $woken $en_late]
    format %.3f [dict get [run_figures wakeup [file join $work wakeup_late.txt]] wakeup_us]
} -result 1.748

test wakeup-never {vout still moving over the last microsecond fails} -body {
    set slow {{time} {expr {0.5 + 0.2 * exp(-$time / 5e-6)}}}
    write_run [file join $work wakeup_slow.txt] 8e-6 5e-9 [list $phase $slow $en_once]
    run_figures wakeup [file join $work wakeup_slow.txt]
} -returnCodes error -match glob -result {*still moving*}

test wakeup-no-rise {en that never rises fails} -body {
    set low {{time} {return 0.0}}
    write_run [file join $work wakeup_low.txt] 8e-6 5e-9 [list $phase $woken $low]
    run_figures wakeup [file join $work wakeup_low.txt]
} -returnCodes error -match glob -result {*never rises above 0.5 V*}

test wakeup-twice {en rising twice fails} -body {
    set pulsed {{time} {expr {($time > 0.5e-6 && $time < 1e-6) || $time > 2e-6 ? 1.8 : 0.0}}}
    write_run [file join $work wakeup_twice.txt] 8e-6 5e-9 [list $phase $woken $pulsed]
    run_figures wakeup [file join $work wakeup_twice.txt]
} -returnCodes error -match glob -result {*en rises 2 times, expected once*}

test wakeup-missing-column {a run without the en column fails} -body {
    write_run [file join $work wakeup_short.txt] 8e-6 5e-9 [list $phase $woken]
    run_figures wakeup [file join $work wakeup_short.txt]
} -returnCodes error -match glob -result {*has 4 fields, expected 6*}

# chip: pad at 0.98 of the source amplitude
set pad {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.98 * 0.2 * sin(2 * $pi * 100e3 * $time)}
}}
set tone {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.2 * sin(2 * $pi * 100e3 * $time)}
}}
write_run [file join $work chip.txt] 17.5e-6 2e-9 [list $phase $pad $tone]

test chip-gain {pad gain of a known ratio} -body {
    format %.3f [dict get [run_figures chip [file join $work chip.txt]] pad_gain_db]
} -result -0.175

# broken inputs
test read-good {a well-formed file reads back by column} -body {
    set wave [waveform::read_columns [file join $cases wave_good.txt] {phase vout source}]
    list [dict get $wave phase] [dict get $wave time]
} -result {{0.0 0.9 1.8} {0.0 1e-9 2e-9}}

test read-missing {a missing file fails} -body {
    waveform::read_columns [file join $cases no_such_file.txt] {phase vout source}
} -returnCodes error -match glob -result {*is missing}

test read-garbled {a field that is not a number fails} -body {
    waveform::read_columns [file join $cases wave_garbled.txt] {phase vout source}
} -returnCodes error -match glob -result {*line 2 has a field that is not a number: 0.6x}

test read-short-row {a row with a column missing fails} -body {
    waveform::read_columns [file join $cases wave_short_row.txt] {phase vout source}
} -returnCodes error -match glob -result {*line 2 has 4 fields, expected 6}

test read-empty {an empty file fails} -body {
    waveform::read_columns [file join $cases wave_empty.txt] {phase vout source}
} -returnCodes error -match glob -result {*fewer than two points}

test window-short {a record with too few read edges fails} -body {
    run_figures filter [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*found 0 read edges*}

test window-count {a run cut short fails on its edge count} -body {
    write_run [file join $work cut.txt] 20e-6 1e-9 [list $phase $tones $source]
    run_figures filter [file join $work cut.txt]
} -returnCodes error -match glob -result {*found 120 read edges between 5e-6 and 25e-6 s, expected 160*}

test settle-never {an output that never settles fails} -body {
    set moving {{time} {expr {0.6 + 0.1 * sin(2 * acos(-1) * 1e6 * $time)}}}
    write_run [file join $work moving.txt] 30e-6 5e-9 [list $phase $moving $source]
    run_figures startup [file join $work moving.txt]
} -returnCodes error -match glob -result {*still moving*}

# testctl alone: logic levels on a 1.8 V supply, each edge 0.5 ns long
# edges is a list of time and new level (0 or 1); start is the level at time 0
proc logic_column {start edges {high 1.8}} {
    return [list {time} [format {
        set level %s
        foreach {at next} {%s} {
            if {$time >= $at + 0.5e-9} {
                set level $next
            } elseif {$time > $at} {
                set fraction [expr {($time - $at) / 0.5e-9}]
                return [expr {%s * ($level + ($next - $level) * $fraction)}]
            }
        }
        expr {%s * $level}
    } $start $edges $high $high]]
}

proc write_testctl {path sel_v1 sel_out sel_vcm buf_en {high 1.8}} {
    set supply {{time} {expr {1.8}}}
    set columns [list $supply]
    foreach spec [list $sel_v1 $sel_out $sel_vcm $buf_en] {
        lassign $spec start edges
        lappend columns [logic_column $start $edges $high]
    }
    write_run $path 6e-6 1e-9 $columns
}

set good_v1 {0 {2.127e-6 1 3.502e-6 0}}
set good_out {0 {4.627e-6 1}}
set good_vcm {0 {}}
set good_buf {0 {1.127e-6 1}}

test testctl-good {the RTL's four edges, each 2 ns after its clock, give no error} -body {
    write_testctl [file join $work tc_good.txt] $good_v1 $good_out $good_vcm $good_buf
    dict get [run_figures testctl_alone [file join $work tc_good.txt]] edge_errors
} -result 0

test testctl-late {sel_out one cycle late is a missing edge and an extra one} -body {
    write_testctl [file join $work tc_late.txt] $good_v1 {0 {4.752e-6 1}} $good_vcm $good_buf
    dict get [run_figures testctl_alone [file join $work tc_late.txt]] edge_errors
} -result 2

test testctl-early {an edge before its clock edge does not count} -body {
    write_testctl [file join $work tc_early.txt] $good_v1 {0 {4.620e-6 1}} $good_vcm $good_buf
    dict get [run_figures testctl_alone [file join $work tc_early.txt]] edge_errors
} -result 2

test testctl-swapped {sel_v1 with its edges swapped misses both and adds two} -body {
    write_testctl [file join $work tc_swap.txt] {1 {2.127e-6 0 3.502e-6 1}} $good_out $good_vcm $good_buf
    dict get [run_figures testctl_alone [file join $work tc_swap.txt]] edge_errors
} -result 4

test testctl-upset {buf_en falling with nothing changed is one error} -body {
    write_testctl [file join $work tc_upset.txt] $good_v1 $good_out $good_vcm {0 {1.127e-6 1 5.0e-6 0}}
    dict get [run_figures testctl_alone [file join $work tc_upset.txt]] edge_errors
} -result 1

test testctl-half-swing {outputs that reach only 40 % of the supply make no edge} -body {
    write_testctl [file join $work tc_half.txt] $good_v1 $good_out $good_vcm $good_buf 0.72
    dict get [run_figures testctl_alone [file join $work tc_half.txt]] edge_errors
} -result 4

test testctl-no-supply {a run whose supply column is missing fails} -body {
    run_figures testctl_alone [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*fields, expected 10}

test testctl-dead-supply {a supply column near 0 V fails} -body {
    set columns [list {{time} {expr {0.01}}}]
    foreach name {a b c d} {
        lappend columns {{time} {expr {0.0}}}
    }
    write_run [file join $work tc_dead.txt] 6e-6 10e-9 $columns
    run_figures testctl_alone [file join $work tc_dead.txt]
} -returnCodes error -match glob -result {*supply column averages*}

# power-up: a 2 us supply ramp to 1.8 V and four outputs, each low unless given a window in which it sits at the supply
proc write_powerup {path windows} {
    set columns [list {{time} {expr {min(1.8, 1.8 * $time / 2e-6)}}}]
    foreach name {sel_v1 sel_out sel_vcm buf_en} {
        set window [expr {[dict exists $windows $name] ? [dict get $windows $name] : {0 0}}]
        lassign $window from to
        lappend columns [list {time} "expr {\$time >= $from && \$time < $to ? min(1.8, 1.8 * \$time / 2e-6) : 0.0}"]
    }
    write_run $path 3.5e-6 5e-9 $columns
}

test powerup-quiet {outputs held low through the ramp and reset read 0} -body {
    write_powerup [file join $work pu_quiet.txt] {}
    dict get [run_figures powerup [file join $work pu_quiet.txt]] release_supply_v
} -result 0

# samples every 5 ns, so the last high sample of a window is 5 ns before its end
test powerup-ramp {sel_out following the ramp until 0.5 us is released at 0.446 V} -body {
    write_powerup [file join $work pu_ramp.txt] {sel_out {0 0.5e-6}}
    format %.3f [dict get [run_figures powerup [file join $work pu_ramp.txt]] release_supply_v]
} -result 0.446

test powerup-worst-first {the later of two releases counts, sel_v1 the later} -body {
    write_powerup [file join $work pu_first.txt] {sel_v1 {0 1.0e-6} buf_en {0 0.5e-6}}
    format %.3f [dict get [run_figures powerup [file join $work pu_first.txt]] release_supply_v]
} -result 0.895

test powerup-worst-last {the later of two releases counts, buf_en the later} -body {
    write_powerup [file join $work pu_last.txt] {sel_v1 {0 0.5e-6} buf_en {0 1.0e-6}}
    format %.3f [dict get [run_figures powerup [file join $work pu_last.txt]] release_supply_v]
} -result 0.895

test powerup-after-reset {buf_en high after the ramp reads as the full supply} -body {
    write_powerup [file join $work pu_late.txt] {buf_en {3.0e-6 3.2e-6}}
    format %.3f [dict get [run_figures powerup [file join $work pu_late.txt]] release_supply_v]
} -result 1.800

test powerup-half-swing {an output at 40 % of the supply is not high} -body {
    set columns [list {{time} {expr {min(1.8, 1.8 * $time / 2e-6)}}}]
    foreach name {a b c d} {
        lappend columns {{time} {expr {0.4 * min(1.8, 1.8 * $time / 2e-6)}}}
    }
    write_run [file join $work pu_half.txt] 3.5e-6 5e-9 $columns
    dict get [run_figures powerup [file join $work pu_half.txt]] release_supply_v
} -result 0

test powerup-dead-supply {a supply that never rises fails} -body {
    set columns [list {{time} {expr {0.3}}}]
    foreach name {a b c d} {
        lappend columns {{time} {expr {0.0}}}
    }
    write_run [file join $work pu_dead.txt] 3.5e-6 10e-9 $columns
    run_figures powerup [file join $work pu_dead.txt]
} -returnCodes error -match glob -result {*never rises above 1 V*}

test powerup-missing-column {a run with too few columns fails} -body {
    run_figures powerup [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*fields, expected 10}

# settling: window1 marks the 12 ns before each clk period starts and window2 the 12 ns before
# 62.5 ns into it, from 5 us on, each a trapezoid of three 4 ns steps as the bench draws it
proc marker_at {time end} {
    set start [expr {$end - 12e-9}]
    if {$time < 5e-6 + $start} {
        return 0.0
    }
    set offset [expr {fmod($time - $start + 1e-15, 125e-9) - 1e-15}]
    if {$offset < 4e-9} {
        return [expr {$offset / 4e-9}]
    } elseif {$offset < 8e-9} {
        return 1.0
    } elseif {$offset < 12e-9} {
        return [expr {(12e-9 - $offset) / 4e-9}]
    }
    return 0.0
}
set window1 {{time} {marker_at $time 0.0}}
set window2 {{time} {marker_at $time 62.5e-9}}
set still {{time} {expr {0.6}}}

# an exponential tail that leaves size volts at the end of the phase ending at end, with a
# time constant of tau, over the 40 ns before that end and flat elsewhere
proc tail_at {time end size tau} {
    set periods [expr {($end - $time) / 125e-9}]
    set ahead [expr {($periods - floor($periods + 1e-6)) * 125e-9}]
    if {$ahead > 40e-9} {
        return 0.0
    }
    expr {-$size * exp($ahead / $tau)}
}

proc write_settling {path v1 vout {vin {}}} {
    global window1 window2 still
    if {$vin eq ""} {
        set vin $still
    }
    write_run $path 25.2e-6 0.5e-9 [list $window1 $v1 $window2 $vout $vin]
}
proc settling_figures {path} {
    set figures [run_figures settling $path]
    list [format %.3f [dict get $figures settle_v1_mv]] [format %.3f [dict get $figures settle_vout_mv]]
}

test tail-error-known {four samples of a tail on a line give what is left of the tail} -body {
    set samples {}
    foreach k {0 1 2 3} {
        lappend samples [expr {0.6 + 2e-4 * $k + 1e-3 * 0.5 ** $k}]
    }
    format %.4e [figures::tail_error $samples]
} -result 1.2500e-04

test tail-error-line {a straight line leaves no tail} -body {
    figures::tail_error {0.6 0.6001 0.6002 0.6003}
} -result 0.0

test tail-error-three {three samples fail} -body {
    figures::tail_error {0.6 0.6001 0.6002}
} -returnCodes error -result {a tail takes four samples, not 3}

# 0.2 mV left on v1 at the end of p2 (8 ns), 0.1 mV left on vout at the end of p1 (5 ns), on a
# slow ramp; a reading off by half, or from the other phase's window, shows
test settling-known-tails {a known tail on each output comes out at its size} -body {
    set v1 {{time} {expr {0.6 + 1e3 * $time + [tail_at $time 0.0 0.2e-3 8e-9]}}}
    set vout {{time} {expr {0.6 - 1e3 * $time + [tail_at $time 62.5e-9 -0.1e-3 5e-9]}}}
    write_settling [file join $work settle_tails.txt] $v1 $vout
    settling_figures [file join $work settle_tails.txt]
} -result {0.200 0.100}

# the four tones of the bench on vin reach vout through K2 as 2/66 of vin, here 2 ns late as
# behind a real OTA; v1 carries a 50 kHz sine whose steepest slope is the same 0.053 mV/ns
set tones_in {{time} {
    set pi [expr {acos(-1)}]
    expr {0.6 + 0.05 * (sin(2 * $pi * 50e3 * $time) + sin(2 * $pi * 500e3 * $time)
        + sin(2 * $pi * 2e6 * $time) + sin(2 * $pi * 3e6 * $time))}
}}
set through_k2 [list {time} [format {
    set pi [expr {acos(-1)}]
    set late [expr {$time - 2e-9}]
    expr {0.6 %s 2.0 / 66.0 * 0.05 * (sin(2 * $pi * 50e3 * $late) + sin(2 * $pi * 500e3 * $late)
        + sin(2 * $pi * 2e6 * $late) + sin(2 * $pi * 3e6 * $late))}
} -]]
set slow {{time} {expr {0.6 + 0.169 * sin(2 * acos(-1) * 50e3 * $time)}}}

test settling-by-design {vout following vin through K2 and a slow sine on v1 read near zero} -body {
    write_settling [file join $work settle_design.txt] $slow $through_k2 $tones_in
    lmap value [settling_figures [file join $work settle_design.txt]] {expr {$value < 0.01}}
} -result {1 1}

test settling-k2-sign {vout moving with vin instead of against it reads high} -body {
    set wrong [string map {{0.6 -} {0.6 +}} $through_k2]
    write_settling [file join $work settle_sign.txt] $still $wrong $tones_in
    expr {[lindex [settling_figures [file join $work settle_sign.txt]] 1] > 0.05}
} -result 1

test settling-worst {the larger tail is kept in either order} -body {
    set results {}
    foreach {first second} {0.1e-3 0.25e-3 0.25e-3 0.1e-3} {
        set v1 [list {time} [format {
            expr {0.6 + ($time > 10e-6 && $time < 10.2e-6 ? [tail_at $time 0.0 %g 8e-9] : 0.0)
                + ($time > 20e-6 && $time < 20.2e-6 ? [tail_at $time 0.0 %g 8e-9] : 0.0)}
        } $first $second]]
        write_settling [file join $work settle_order.txt] $v1 $still
        lappend results [settling_figures [file join $work settle_order.txt]]
    }
    set results
} -result {{0.250 0.000} {0.250 0.000}}

# the adc samples 0.85 ns after the clk source rises and the clk edge couples from 0.3 ns on
test settling-after-window {a kick that starts after the window ends is not read} -body {
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 + ($offset > 0.3e-9 && $offset < 5e-9 ? 1e-3 : 0.0)}
    }}
    write_settling [file join $work settle_late_kick.txt] $kicked $kicked
    settling_figures [file join $work settle_late_kick.txt]
} -result {0.000 0.000}

test settling-in-window {a kick 2 ns before the window ends is read} -body {
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 + ($offset > 123e-9 || $offset < 5e-9 ? 1e-3 : 0.0)}
    }}
    write_settling [file join $work settle_early_kick.txt] $kicked $still
    expr {[lindex [settling_figures [file join $work settle_early_kick.txt]] 0] > 1.0}
} -result 1

test settling-no-marker {a run whose window marker never rises fails} -body {
    set flat {{time} {expr {0.0}}}
    write_run [file join $work settle_dead.txt] 25.2e-6 1e-9 [list $flat $still $window2 $still $still]
    run_figures settling [file join $work settle_dead.txt]
} -returnCodes error -match glob -result {*settling marker never rises through 0.5 V*}

test settling-short-run {a run cut short fails on its window count} -body {
    write_run [file join $work settle_short.txt] 20e-6 0.5e-9 [list $window1 $still $window2 $still $still]
    run_figures settling [file join $work settle_short.txt]
} -returnCodes error -match glob -result {*found 121 read edges*expected 160*}

test settling-missing-column {a record without the vin column fails} -body {
    write_run [file join $work settle_no_vin.txt] 25.2e-6 1e-9 [list $window1 $still $window2 $still]
    run_figures settling [file join $work settle_no_vin.txt]
} -returnCodes error -match glob -result {*has 8 fields, expected 10}

# alias tones: the source carries 50 kHz and four tones above 4 MHz; vout holds at each read
# edge the 50 kHz tone at unity and each alias at a known gain, so the figures are those gains
proc alias_source {tones} {
    return [list {time} [format {
        set pi [expr {acos(-1)}]
        set sum 0.6
        foreach {frequency amplitude} {%s} {
            set sum [expr {$sum + $amplitude * sin(2 * $pi * $frequency * $time)}]
        }
        return $sum
    } $tones]]
}
set alias_in {50e3 0.05 8.2e6 0.05 7.5e6 0.05 6e6 0.05 11e6 0.05}

test alias-known {each alias reads its own gain over the 50 kHz gain} -body {
    write_run [file join $work alias.txt] 25.2e-6 1e-9 [list $phase \
        [alias_source {50e3 0.025 8.2e6 0.025 7.5e6 0.0125 6e6 0.0025 11e6 0.0005}] \
        [alias_source $alias_in]]
    lmap value [dict values [run_figures alias [file join $work alias.txt]]] {format %.2f [expr {round($value * 100) / 100.0}]}
} -result {0.00 -6.02 -20.00 -33.98}

test alias-order {swapping the gains of two aliases swaps their figures} -body {
    write_run [file join $work alias.txt] 25.2e-6 1e-9 [list $phase \
        [alias_source {50e3 0.025 8.2e6 0.0005 7.5e6 0.0125 6e6 0.0025 11e6 0.025}] \
        [alias_source $alias_in]]
    lmap value [dict values [run_figures alias [file join $work alias.txt]]] {format %.2f [expr {round($value * 100) / 100.0}]}
} -result {-33.98 -6.02 -20.00 0.00}

test alias-no-tone {a source without the 6 MHz tone fails} -body {
    write_run [file join $work alias.txt] 25.2e-6 1e-9 [list $phase \
        [alias_source {50e3 0.025 8.2e6 0.025 7.5e6 0.0125 11e6 0.0005}] \
        [alias_source {50e3 0.05 8.2e6 0.05 7.5e6 0.05 11e6 0.05}]]
    run_figures alias [file join $work alias.txt]
} -returnCodes error -match glob -result {*no tone at bin 40*}

test unknown-bench {an unknown bench name fails} -body {
    exec tclsh [file join $root tools bench_figures.tcl] filtre [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*unknown bench filtre*}

cleanupTests
file delete -force [temporaryDirectory]
