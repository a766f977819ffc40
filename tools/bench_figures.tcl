# figures of the whole-circuit benches from vout sampled at the read edge
# usage: tclsh tools/bench_figures.tcl filter|settling|response|alias|noise_check|thd|startup|wakeup|chip|testctl_alone|powerup ?waveform file?

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] filter_coefficients.tcl]

namespace eval figures {}

# read edges of the run: where clk starts to rise at the corbi pin, taken at 10 % of its top level.
# The adc samples vout there, at the end of p2, before clkgen's delay lets any switch of the filter move.
proc figures::read_edges {wave} {
    set high 0.0
    foreach value [dict get $wave phase] {
        if {$value > $high} {
            set high $value
        }
    }
    if {$high < 0.5} {
        error "the read phase never rises above 0.5 V"
    }
    return [waveform::crossings [dict get $wave time] [dict get $wave phase] [expr {0.1 * $high}] rise]
}

# take the last simulated point at or before each read edge instead of interpolating: ngspice's
# step across the clk edge can end inside the adc's own pedestal, and a straight line to it
# would read part of that kick
proc figures::sampled {wave name edges} {
    return [waveform::sample_before [dict get $wave time] [dict get $wave $name] $edges]
}

# gain of each bin of the read output over the source's level at the same bin, as a dict
proc figures::tone_gains {out in bins} {
    set drive [lmap bin $bins {waveform::amplitude $in $bin}]
    set largest [tcl::mathfunc::max {*}$drive]
    set gains {}
    foreach bin $bins level $drive {
        if {$level < 0.01 * $largest} {
            error "the source has no tone at bin $bin"
        }
        dict set gains $bin [expr {[waveform::amplitude $out $bin] / $level}]
    }
    return $gains
}

proc figures::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# four tones at bins 1, 10, 40 and 60 of 160 samples (50 kHz, 500 kHz, 2 MHz, 3 MHz)
proc figures::filter {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 25e-6 160]
    set out [sampled $wave vout $edges]
    set in [sampled $wave source $edges]

    array set gain [tone_gains $out $in {1 10 40 60}]
    emit gain_50k_db [waveform::db $gain(1)]
    emit gain_500k_db [waveform::db [expr {$gain(10) / $gain(1)}]]
    emit atten_2m_db [waveform::db [expr {$gain(1) / $gain(40)}]]
    emit atten_3m_db [waveform::db [expr {$gain(1) / $gain(60)}]]

    # late drift: how far vout still moves in the last 5 ns before each read edge
    set early [waveform::sample [dict get $wave time] [dict get $wave vout] [lmap edge $edges {expr {$edge - 5e-9}}]]
    set drift 0.0
    foreach late $out before $early {
        set drift [expr {max($drift, abs($late - $before))}]
    }
    emit settle_drift_mv [expr {1000.0 * $drift}]
}

# settling windows of one marker column. The marker rises over the first of three equal steps
# and falls over the third, so its half-level crossings lie half a step after the window starts
# and half a step before it ends. Returns the start of each window and the step.
proc figures::settling_windows {times marker} {
    set rises [waveform::crossings $times $marker 0.5 rise]
    set falls [waveform::crossings $times $marker 0.5 fall]
    if {[llength $rises] == 0} {
        error "the settling marker never rises through 0.5 V"
    }
    set windows {}
    set step 0.0
    foreach rise $rises {
        set index [lsearch -sorted -real -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} {
            break
        }
        set length [expr {($fall - $rise) / 2.0}]
        if {$step == 0.0} {
            set step $length
        } elseif {abs($length - $step) > 0.01 * $step} {
            error "settling windows of [expr {3 * $step}] s and [expr {3 * $length}] s"
        }
        lappend windows [expr {$rise - $length / 2.0}]
    }
    return [list $windows $step]
}

# remaining settling error after the last of four samples one step apart, for a decaying
# exponential on a straight line, x(k) = a + b k + c q^k. The second differences drop the
# line, so q = g2 / g1, and the tail left at the last sample is c q^3 = g2 q^2 / (1 - q)^2.
# q is taken by its size and held to exp(-1/3), a time constant as long as the window, since
# a slower tail cannot be told apart from the curvature of a slow signal.
proc figures::tail_error {samples} {
    if {[llength $samples] != 4} {
        error "a tail takes four samples, not [llength $samples]"
    }
    lassign $samples x0 x1 x2 x3
    set first [expr {$x2 - 2.0 * $x1 + $x0}]
    set second [expr {$x3 - 2.0 * $x2 + $x1}]
    set slowest [expr {exp(-1.0 / 3.0)}]
    if {$second == 0.0} {
        return 0.0
    } elseif {$first == 0.0} {
        set ratio $slowest
    } else {
        set ratio [expr {min(abs($second / $first), $slowest)}]
    }
    return [expr {abs($second) * $ratio ** 2 / (1.0 - $ratio) ** 2}]
}

# settling error of each integrator when its phase ends, worst over the 160 windows of each
# marker from 5 us on. window1 ends where the clk source starts to rise, at the end of p2. In
# p2 integrator 1 takes only the charge that K1 and K4 sampled in p1, so nothing but its own
# settling moves v1, and v1 is read as it is. window2 ends where the clk source starts to fall,
# at the end of p1. The charge on x2 is conserved through p1, so vout follows vin by
# -C2 / (CB + C6) on top of its own settling. That share is added back, from the unit counts,
# before the tail is read.
proc figures::settling {path} {
    set wave [waveform::read_columns $path {window1 v1 window2 vout vin}]
    set times [dict get $wave time]

    set units [filter::quantise [filter::scale [filter::ideal]]]
    set through_k2 [expr {double([dict get $units N2]) / ([dict get $units CB] + [dict get $units N6])}]
    set output {}
    foreach vin [dict get $wave vin] vout [dict get $wave vout] {
        lappend output [expr {$vout + $through_k2 * $vin}]
    }

    foreach {name marker values} [list v1 window1 [dict get $wave v1] vout window2 $output] {
        lassign [settling_windows $times [dict get $wave $marker]] starts step
        set ends [lmap start $starts {expr {$start + 3.0 * $step}}]
        set kept [waveform::window_edges $ends 4.99e-6 24.99e-6 160]
        set worst 0.0
        foreach end $kept {
            set instants [lmap count {3 2 1 0} {expr {$end - $count * $step}}]
            set error [tail_error [waveform::sample $times $values $instants]]
            set worst [expr {max($worst, $error)}]
        }
        emit settle_${name}_mv [expr {1000.0 * $worst}]
    }
}

# eleven tones on 50 kHz bins of 160 samples, each output against the source at its own bin
proc figures::response {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 25e-6 160]
    set out [sampled $wave vout $edges]
    set in [sampled $wave source $edges]

    foreach bin {1 4 8 10 12 16 24 30 40 60 70} {
        set gain [expr {[waveform::amplitude $out $bin] / [waveform::amplitude $in $bin]}]
        emit gain_${bin}_db [waveform::db $gain]
    }
}

# a 50 kHz tone and four tones above half the clock rate (8.2, 7.5, 6 and 11 MHz), each read
# against the source at the bin it lands on (200 kHz, 500 kHz, 2 MHz, 3 MHz) and over the 50 kHz gain
proc figures::alias {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 25e-6 160]
    set out [sampled $wave vout $edges]
    set in [sampled $wave source $edges]

    array set gain [tone_gains $out $in {1 4 10 40 60}]
    foreach bin {4 10 40 60} name {alias_200k_db alias_500k_db alias_2m_db alias_3m_db} {
        emit $name [waveform::db [expr {$gain($bin) / $gain(1)}]]
    }
}

# rms of vout at 200 read edges from 5 us, about their mean, with only the injected noise driving it
proc figures::noise_check {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 30e-6 200]
    set out [sampled $wave vout $edges]
    set mean [waveform::mean $out]
    set sum 0.0
    foreach value $out {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    emit out_noise_uvrms [expr {1e6 * sqrt($sum / [llength $out])}]
}

# 100 kHz over one period after 5 us: bin 1 of 80 samples
proc figures::thd {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 15e-6 80]
    set out [sampled $wave vout $edges]
    set swing [expr {2.0 * [waveform::amplitude $out 1]}]
    emit out_swing_vpp $swing
    emit thd_dbc [waveform::thd_dbc $out 1 10]
}

# settling after the supply ramp (ends at 2 us) and after the overload is released (16 us)
proc figures::startup {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [read_edges $wave]
    set out [sampled $wave vout $edges]
    foreach {event stop} {2e-6 14e-6 16e-6 30e-6} {
        set settle [waveform::settle_time $edges $out $event $stop 6e-3 8]
        emit settle_us [expr {1e6 * $settle}]
    }
}

# wake-up: from en rising through half its top level until vout, read at each read edge, stays
# within 1 mV of its settled value, the mean of the last eight reads of the run
proc figures::wakeup {path} {
    set wave [waveform::read_columns $path {phase vout en}]
    set times [dict get $wave time]
    set rises [waveform::crossings $times [dict get $wave en] [expr {0.5 * [waveform::top $wave en]}] rise]
    if {[llength $rises] != 1} {
        error "en rises [llength $rises] times, expected once"
    }
    set edges [read_edges $wave]
    set out [sampled $wave vout $edges]
    set settle [waveform::settle_time $edges $out [lindex $rises 0] [lindex $times end] 1e-3 8]
    emit wakeup_us [expr {1e6 * $settle}]
    emit vout_settled_v [waveform::mean [lrange $out end-7 end]]
}

# pad against source at 100 kHz over one period, from 4 us after the mode change at 3 us
proc figures::chip {path} {
    set wave [waveform::read_columns $path {phase pad source}]
    set edges [waveform::window_edges [read_edges $wave] 7e-6 17e-6 80]
    set pad [sampled $wave pad $edges]
    set in [sampled $wave source $edges]
    emit pad_gain_db [waveform::db [expr {[waveform::amplitude $pad 1] / [waveform::amplitude $in 1]}]]
}

# testctl alone: the edges its outputs make against those of the RTL for the deck's stimulus.
# The clock rises every 125 ns from 0 and reset ends at 0.5 us. Code 01 reaches pins_prior at
# 1.0 us and is taken; buf_en closes one cycle later and sel_v1 after the eight-cycle warm-up.
# Code 10 is taken at 3.5 us, which opens sel_v1; sel_out closes nine cycles later.
# An edge counts if it comes within 20 ns after its clock edge; any other crossing is an error.
proc figures::testctl_alone {path} {
    set outputs {sel_v1 sel_out sel_vcm buf_en}
    set wave [waveform::read_columns $path [list supply {*}$outputs]]
    set level [expr {0.5 * [waveform::mean [dict get $wave supply]]}]
    if {$level < 0.5} {
        error "the supply column averages [expr {2 * $level}] V"
    }
    set expected {buf_en rise 1.125e-6 sel_v1 rise 2.125e-6 sel_v1 fall 3.5e-6 sel_out rise 4.625e-6}
    set errors 0
    foreach name $outputs {
        foreach direction {rise fall} {
            set seen [waveform::crossings [dict get $wave time] [dict get $wave $name] $level $direction]
            foreach {want_name want_direction clock} $expected {
                if {$want_name ne $name || $want_direction ne $direction} continue
                set match -1
                set index 0
                foreach edge $seen {
                    if {$edge >= $clock && $edge <= $clock + 20e-9} {
                        set match $index
                        break
                    }
                    incr index
                }
                if {$match < 0} {
                    incr errors
                } else {
                    set seen [lreplace $seen $match $match]
                }
            }
            incr errors [llength $seen]
        }
    }
    emit edge_errors $errors
}

# power-up: the supply at the last sample where any output of testctl's gates stands above half
# the supply, from the start of the ramp through the end of reset; 0 when none ever does.
# An output high after the ramp reads as the full supply.
proc figures::powerup {path} {
    set outputs {sel_v1 sel_out sel_vcm buf_en}
    set wave [waveform::read_columns $path [list supply {*}$outputs]]
    set top 0.0
    foreach value [dict get $wave supply] {
        set top [expr {max($top, $value)}]
    }
    if {$top < 1.0} {
        error "the supply column never rises above 1 V"
    }
    set release 0.0
    foreach name $outputs {
        foreach supply [dict get $wave supply] value [dict get $wave $name] {
            if {$value > 0.5 * $supply} {
                set release [expr {max($release, $supply)}]
            }
        }
    }
    emit release_supply_v $release
}

proc figures::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: bench_figures.tcl filter|settling|response|alias|noise_check|thd|startup|wakeup|chip|testctl_alone|powerup ?waveform file?"
    }
    set bench [lindex $arguments 0]
    if {$bench ni {filter settling response alias noise_check thd startup wakeup chip testctl_alone powerup}} {
        error "unknown bench $bench"
    }
    if {[llength $arguments] == 2} {
        set path [lindex $arguments 1]
    } else {
        set path [file join [waveform::env_dir] $bench.txt]
    }
    $bench $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "bench_figures: $message"
        exit 1
    }
}
