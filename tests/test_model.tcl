package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_model_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
set cases [file join $root tests cases]
set work [makeDirectory model_work]
set compiled [model::compile $work]
set nominal [file join $root model nominal.params]

proc params_with {name changes} {
    set params [model::read_params $::nominal]
    foreach {key value} $changes {
        dict set params $key $value
    }
    set path [file join $::work $name.params]
    model::write_params $path $params
    return $path
}

proc filter_record {params name} {
    set table [file join $::work $name.txt]
    model::run $::compiled $params $model::filter_tones $model::filter_stop $table
    return $table
}

# the coefficient script's response, read at the end of p2 with a continuous input
set coefficients [filter::coefficients [filter::quantise [filter::scale [filter::ideal]]]]
set ideal_record [filter_record $nominal ideal]

test model-ideal-response {an ideal OTA gives the coefficient script's gain at each tone} -body {
    set misses {}
    foreach frequency {50e3 500e3 2e6} bin {1 10 40} {
        set gain [waveform::db [lindex [model::tone_gains $ideal_record 5e-6 25e-6 160 [list $bin]] 0]]
        set want [filter::gainDb $frequency $coefficients p2 continuous unswitched]
        if {abs($gain - $want) > 0.01} {
            lappend misses "$frequency Hz: $gain dB against $want dB"
        }
    }
    return $misses
} -result {}

test model-ideal-figures {the bench figures of the ideal model} -body {
    set figures [model::filter_figures $ideal_record]
    list [format %.2f [dict get $figures gain_50k_db]] [format %.2f [dict get $figures gain_500k_db]] \
        [format %.1f [dict get $figures atten_2m_db]]
} -result {-0.00 -3.10 24.6}

# a lossy integrator damps the poles, so the gain near the corner falls and the ratio-set dc gain drops
test model-finite-gain {40 dB of OTA gain lowers the 500 kHz gain and the 50 kHz gain} -body {
    set lossy [params_with lossy {gain1_int_db 40 gain1_hold_db 40 gain2_int_db 40 gain2_hold_db 40}]
    set ideal [model::filter_figures $ideal_record]
    set finite [model::filter_figures [filter_record $lossy lossy]]
    set drop500 [expr {[dict get $ideal gain_500k_db] - [dict get $finite gain_500k_db]}]
    set drop50 [expr {[dict get $ideal gain_50k_db] - [dict get $finite gain_50k_db]}]
    list [expr {$drop500 > 0.1 && $drop500 < 1.0}] [expr {$drop50 > 0.05 && $drop50 < 0.5}]
} -result {1 1}

test model-slow-settling {a slow OTA leaves charge behind and moves the 500 kHz gain} -body {
    set slow [params_with slow {ugf1_int_hz 5e6 ugf1_hold_hz 5e6 ugf2_int_hz 5e6 ugf2_hold_hz 5e6}]
    set ideal [model::filter_figures $ideal_record]
    set late [model::filter_figures [filter_record $slow slow]]
    expr {abs([dict get $ideal gain_500k_db] - [dict get $late gain_500k_db]) > 0.1}
} -result 1

test model-capacitor-ratio {twice the damping capacitor lowers the 500 kHz gain by decibels} -body {
    set damped [params_with damped [list c6_f [expr {2 * [dict get [model::read_params $nominal] c6_f]}]]]
    set figures [model::filter_figures [filter_record $damped damped]]
    expr {[dict get $figures gain_500k_db] < -5.0}
} -result 1

test model-missing-file {the model stops when its parameter file is missing} -body {
    filter_record [file join $cases no_such.params] missing_file
} -returnCodes error -match glob -result "*cannot open parameter file*"

test model-missing-name {the model stops when a parameter is missing} -body {
    filter_record [file join $cases model_missing.params] missing_name
} -returnCodes error -match glob -result "*has no c6_f*"

test model-garbled-line {the model stops on a line that is not a name and a number} -body {
    filter_record [file join $cases model_garbled.params] garbled
} -returnCodes error -match glob -result "*is not \"name value\"*"

test params-read-missing {reading a parameter file without c6_f fails} -body {
    model::read_params [file join $cases model_missing.params]
} -returnCodes error -match glob -result "*has no c6_f"

test params-read-garbled {reading a garbled parameter file fails} -body {
    model::read_params [file join $cases model_garbled.params]
} -returnCodes error -match glob -result "*is not \"name value\"*"

test params-read-absent {reading an absent parameter file fails} -body {
    model::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result "*is missing"

test network-arrays {units and parallel wiring are summed by net pair, in either order} -body {
    set network [model::network_capacitance [file join $cases sc_network_extracted.spice] 1.0]
    lmap name {ca cb k1 k4 k2 k5 k6 units_ca units_cb} {dict get $network $name}
} -result {2.5 3.0 1.25 1.0 1.0 1.0 1.0 2 3}

test network-loads {virtual-ground and output loads} -body {
    set network [model::network_capacitance [file join $cases sc_network_extracted.spice] 1.0]
    lmap name {quiet_x1 quiet_x2 quiet_right14 quiet_right56 load_v1 load_vout} {dict get $network $name}
} -result {8.1875 0.0625 16.0 0.0 6.0 4.0}

test network-wrong-unit {a MIM device of another size fails} -body {
    model::network_capacitance [file join $cases sc_network_wrong_unit.spice] 1.0
} -returnCodes error -match glob -result "*not a 5 um x 5 um unit*"

test network-garbled {a capacitor without a number fails} -body {
    model::network_capacitance [file join $cases sc_network_garbled.spice] 1.0
} -returnCodes error -match glob -result "*is not \"name a b value\"*"

test network-empty-array {an array with no unit fails} -body {
    model::network_capacitance [file join $cases sc_network_no_k2.spice] 1.0
} -returnCodes error -match glob -result "*no unit of array k2"

test network-missing {a missing netlist fails} -body {
    model::network_capacitance [file join $cases no_such.spice] 1.0
} -returnCodes error -match glob -result "*is missing"

test agreement-order {the gap is the same whichever gain is higher} -body {
    list [model::agreement -3.0 -3.25] [model::agreement -3.25 -3.0]
} -result {0.25 0.25}

# a table in the testbench's form: vout carries 0.5 of the 500 kHz tone and 0.1 of the 2 MHz tone
test short-figures {known tone gains on the short record} -body {
    set path [file join $work short_known.txt]
    set channel [open $path w]
    set pi [expr {acos(-1)}]
    for {set edge 0} {$edge < 80} {incr edge} {
        set time [expr {$edge * 125e-9 + 5e-9}]
        set in [expr {0.6 + 0.05 * sin(2 * $pi * 500e3 * $time) + 0.05 * sin(2 * $pi * 2e6 * $time)}]
        set out [expr {0.6 + 0.025 * sin(2 * $pi * 500e3 * $time) + 0.005 * sin(2 * $pi * 2e6 * $time)}]
        puts $channel "$time 0 $time $out $time $in"
        set later [expr {$time + 1e-9}]
        puts $channel "$later 1.8 $later 0.6 $later 0.6"
        set fall [expr {$time + 62.5e-9}]
        puts $channel "$fall 1.8 $fall 0.6 $fall 0.6"
        set low [expr {$fall + 1e-9}]
        puts $channel "$low 0 $low 0.6 $low 0.6"
    }
    close $channel
    set figures [model::short_figures $path]
    list [format %.3f [dict get $figures gain_500k_db]] [format %.3f [dict get $figures gain_2m_db]]
} -result {-6.021 -20.000}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
