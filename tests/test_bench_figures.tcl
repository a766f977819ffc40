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

# settling: p1e high while clk is high, from 3 ns after clk rises to 0.5 ns after it falls, and
# p2e from 3.5 ns after clk falls to 0.7 ns after it rises, each edge 0.5 ns long. At 90 % of the
# level p1e opens 63.05 ns and p2e 0.75 ns after the start of each clk period.
proc pulse_at {time start stop} {
    set offset [expr {fmod($time, 125e-9)}]
    if {$offset < $start || $offset > $stop + 0.5e-9} {
        return 0.0
    } elseif {$offset < $start + 0.5e-9} {
        return [expr {1.8 * ($offset - $start) / 0.5e-9}]
    } elseif {$offset > $stop} {
        return [expr {1.8 * ($stop + 0.5e-9 - $offset) / 0.5e-9}]
    }
    return 1.8
}
set p1e {{time} {pulse_at $time 3e-9 63e-9}}
set p2e {{time} {pulse_at [expr {$time + 62.5e-9}] 3.5e-9 63.2e-9}}
set still {{time} {expr {0.6}}}

# a step of size volts from the instant start on
proc step_column {start size} {
    return [list time [format {expr {0.6 + ($time >= %.12g ? %g : 0.0)}} $start $size]]
}
proc write_settling {path v1 vout} {
    global phase p1e p2e
    write_run $path 25.2e-6 0.25e-9 [list $phase $v1 $vout $p1e $p2e]
}
proc settling_figures {path} {
    set figures [run_figures settling $path]
    list [format %.2f [dict get $figures drift_v1_mv]] [format %.2f [dict get $figures drift_vout_mv]]
}

test settling-v1-p2e {v1 still moving 2 ns before p2e opens is read on v1 alone} -body {
    write_settling [file join $work settle_v1.txt] [step_column [expr {10.00075e-6 - 2e-9}] 0.4e-3] $still
    settling_figures [file join $work settle_v1.txt]
} -result {0.40 0.00}

test settling-before-window {a move 6 ns before p2e opens is settled and not read} -body {
    write_settling [file join $work settle_early.txt] [step_column [expr {10.00075e-6 - 6e-9}] 0.4e-3] $still
    settling_figures [file join $work settle_early.txt]
} -result {0.00 0.00}

test settling-vout-p1e {vout still moving before p1e opens is read} -body {
    write_settling [file join $work settle_vout.txt] $still [step_column [expr {10.06305e-6 - 1e-9}] -0.3e-3]
    settling_figures [file join $work settle_vout.txt]
} -result {0.00 0.30}

# the adc's pedestal lands on vout after the read edge and before p2e opens
test settling-pedestal {a kick on vout between the read edge and p2e is not read} -body {
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 + ($offset > 0.3e-9 && $offset < 2.5e-9 ? 2e-3 : 0.0)}
    }}
    write_settling [file join $work settle_kick.txt] $still $kicked
    settling_figures [file join $work settle_kick.txt]
} -result {0.00 0.00}

# p1e starts to fall 63 ns into each period, and its own edge couples 1 mV onto v1 from 63.1 ns
test settling-p1e-kick {the kick of p1e's own edge is not read} -body {
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 - ($offset > 63.1e-9 && $offset < 66e-9 ? 1e-3 : 0.0)}
    }}
    write_settling [file join $work settle_p1e_kick.txt] $kicked $still
    settling_figures [file join $work settle_p1e_kick.txt]
} -result {0.00 0.00}

# p1e's driver lifts it by 2 % just before it falls, which couples 0.5 mV onto v1
test settling-phase-lift {a lift of the phase ahead of its fall ends the window} -body {
    set lifted {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        if {$offset >= 62.7e-9 && $offset <= 63.1e-9} {
            return 1.836
        }
        pulse_at $time 3e-9 63e-9
    }}
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 + ($offset >= 62.7e-9 && $offset < 66e-9 ? 0.5e-3 : 0.0)}
    }}
    write_run [file join $work settle_lift.txt] 25.2e-6 0.25e-9 [list $phase $kicked $still $lifted $p2e]
    settling_figures [file join $work settle_lift.txt]
} -result {0.00 0.00}

# a clk edge kick that has not died away when p2e starts to open is read on v1
test settling-clk-kick {v1 still recovering from a kick of the clk edge is read} -body {
    set kicked {{time} {
        set offset [expr {fmod($time, 125e-9)}]
        expr {0.6 - ($offset > 0.2e-9 && $offset < 0.6e-9 ? 0.5e-3 : 0.0)}
    }}
    write_settling [file join $work settle_clk_kick.txt] $kicked $still
    settling_figures [file join $work settle_clk_kick.txt]
} -result {0.50 0.00}

test settling-worst {the larger of two moves is kept in either order} -body {
    set small_first {{time} {expr {0.6 + ($time >= 10.06205e-6 ? 0.2e-3 : 0.0)
        + ($time >= 20.06205e-6 ? 0.7e-3 : 0.0)}}}
    set large_first {{time} {expr {0.6 + ($time >= 10.06205e-6 ? 0.7e-3 : 0.0)
        + ($time >= 20.06205e-6 ? 0.2e-3 : 0.0)}}}
    write_settling [file join $work settle_small.txt] $small_first $still
    write_settling [file join $work settle_large.txt] $large_first $still
    list [settling_figures [file join $work settle_small.txt]] [settling_figures [file join $work settle_large.txt]]
} -result {{0.70 0.00} {0.70 0.00}}

test settling-no-p2e {a run whose p2e never rises fails} -body {
    set flat {{time} {expr {0.0}}}
    write_run [file join $work settle_dead.txt] 25.2e-6 1e-9 [list $phase $still $still $p1e $flat]
    run_figures settling [file join $work settle_dead.txt]
} -returnCodes error -match glob -result {*p2e never rises above 0.5 V*}

test settling-missing-column {a filter record without the phases fails} -body {
    run_figures settling [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*fields, expected 10}

test unknown-bench {an unknown bench name fails} -body {
    exec tclsh [file join $root tools bench_figures.tcl] filtre [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*unknown bench filtre*}

cleanupTests
file delete -force [temporaryDirectory]
