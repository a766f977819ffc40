# figures of the whole-circuit benches from vout sampled at the read edge
# usage: tclsh tools/bench_figures.tcl filter|settling|response|noise_check|thd|startup|wakeup|chip|testctl_alone|powerup ?waveform file?

source [file join [file dirname [info script]] waveform.tcl]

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

proc figures::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# four tones at bins 1, 10, 40 and 60 of 160 samples (50 kHz, 500 kHz, 2 MHz, 3 MHz)
proc figures::filter {path} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [read_edges $wave] 5e-6 25e-6 160]
    set out [sampled $wave vout $edges]
    set in [sampled $wave source $edges]

    set bins {1 10 40 60}
    set drive [lmap bin $bins {waveform::amplitude $in $bin}]
    set largest [tcl::mathfunc::max {*}$drive]
    foreach bin $bins level $drive {
        if {$level < 0.01 * $largest} {
            error "the source has no tone at bin $bin"
        }
        set gain($bin) [expr {[waveform::amplitude $out $bin] / $level}]
    }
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

# settling of both integrators: how far v1 and vout move in the last 5 ns before p1e and p2e
# open (90 % of their level). Each window ends at the last simulated point before the early
# phase leaves its level by 0.25 %, up or down, because its own edge couples charge onto x1 and
# x2 from then on (0.4 mV on v1 from the first 30 mV of p2e at ff_hot, and its driver lifts it
# by 8 mV first). vout ends at the read edge in
# place of p2e, since the adc's pedestal lands on it in between and nothing samples vout at p2e.
proc figures::settling {path} {
    set wave [waveform::read_columns $path {phase v1 vout p1e p2e}]
    set times [dict get $wave time]
    set ends {}
    foreach name {p1e p2e} {
        set values [dict get $wave $name]
        set opens [waveform::crossings $times $values [expr {0.9 * [waveform::top $wave $name]}] fall]
        set kept {}
        foreach open [waveform::window_edges $opens 5e-6 25e-6 160] {
            set level [lindex [waveform::sample $times $values [list [expr {$open - 5e-9}]]] 0]
            set index [lsearch -sorted -real -bisect $times $open]
            while {$index > 0 && abs([lindex $values $index] - $level) > 0.0025 * $level} {
                incr index -1
            }
            if {$open - [lindex $times $index] > 5e-9} {
                error "$name leaves its level more than 5 ns before it opens at $open s"
            }
            lappend kept [lindex $times $index]
        }
        dict set ends $name $kept
    }
    set reads [waveform::window_edges [read_edges $wave] 5e-6 25e-6 160]

    foreach {name instants} [list v1 [concat [dict get $ends p1e] [dict get $ends p2e]] \
            vout [concat [dict get $ends p1e] $reads]] {
        set instants [lsort -real $instants]
        set late [sampled $wave $name $instants]
        set early [waveform::sample $times [dict get $wave $name] \
            [lmap instant $instants {expr {$instant - 5e-9}}]]
        set drift 0.0
        foreach after $late before $early {
            set drift [expr {max($drift, abs($after - $before))}]
        }
        emit drift_${name}_mv [expr {1000.0 * $drift}]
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
        error "usage: bench_figures.tcl filter|settling|response|noise_check|thd|startup|wakeup|chip|testctl_alone|powerup ?waveform file?"
    }
    set bench [lindex $arguments 0]
    if {$bench ni {filter settling response noise_check thd startup wakeup chip testctl_alone powerup}} {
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
