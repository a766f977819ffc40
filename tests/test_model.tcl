package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corbi_model_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
set cases [file join $root tests cases]
set work [makeDirectory model_work]
set compiled [model::compile $work]
set split [model::compile $work biquad_split_tb]
set nominal [file join $root model nominal.params]

# arrays of the network with the switched k2, its top plate on right56 or on a net of its own
set arrays_right56 {ca CA x1 v1 cb CB x2 vout k1 N1 right14 left1 k4 N4 right14 left4 k2 N2 right56 left2 k5 N5 right56 left5 k6 N6 right56 left6}
set arrays_right2 [string map {"k2 N2 right56 left2" "k2 N2 right2 left2"} $arrays_right56]

proc params_with {name changes} {
    set params [model::read_params $::nominal]
    foreach {key value} $changes {
        if {![dict exists $params $key]} {
            error "no parameter $key"
        }
        dict set params $key $value
    }
    set path [file join $::work $name.params]
    model::write_params $path $params
    return $path
}

proc record {params name tones {bench own} {extra {}}} {
    set table [file join $::work $name.txt]
    model::run [expr {$bench eq "own" ? $::compiled : $::split}] $params $tones $model::filter_stop $table \
        2.5 0.6 $extra
    return $table
}

proc filter_record {params name} {
    record $params $name $model::filter_tones
}

# gain in dB of each tone of a record of 160 read samples from 5 us
proc gains {table tones} {
    lmap gain [model::tone_gains $table 5e-6 25e-6 160 [model::tone_bins $tones 5e-6 25e-6 160]] {
        waveform::db $gain
    }
}

# the bilinear biquad from the arrays of a parameter file, read at the end of p2 with integrator 2
# holding, where k2 passes C2 (vin(n) - vin(n-1)) sampled with k1:
#   H(z) = -(K2 (1 - 1/z)^2 + K1 K5 / z) / ((1 + K6 - 1/z) (1 - 1/z) + K4 K5 / z)
proc bilinear_db {params frequency} {
    dict with params {}
    set c2 [expr {$c_vin_x2_f + $c_left2_right56_f + $c_left2_right2_f}]
    set k1 [expr {$c_left1_right14_f / $c_v1_x1_f}]
    set k4 [expr {$c_left4_right14_f / $c_v1_x1_f}]
    set k2 [expr {$c2 / $c_vout_x2_f}]
    set k5 [expr {$c_left5_right56_f / $c_vout_x2_f}]
    set k6 [expr {$c_left6_right56_f / $c_vout_x2_f}]
    set angle [expr {-2 * acos(-1) * $frequency / 8e6}]
    set zr [expr {cos($angle)}]
    set zi [expr {sin($angle)}]
    set ur [expr {1 - $zr}]
    set ui [expr {-$zi}]
    set u2r [expr {$ur * $ur - $ui * $ui}]
    set u2i [expr {2 * $ur * $ui}]
    set nr [expr {$k2 * $u2r + $k1 * $k5 * $zr}]
    set ni [expr {$k2 * $u2i + $k1 * $k5 * $zi}]
    set dr [expr {(1 + $k6 - $zr) * $ur + $zi * $ui + $k4 * $k5 * $zr}]
    set di [expr {(1 + $k6 - $zr) * $ui - $zi * $ur + $k4 * $k5 * $zi}]
    expr {20 * log10(hypot($nr, $ni) / hypot($dr, $di))}
}

set tones_4 {{50e3 0.05} {500e3 0.05} {2e6 0.05} {3e6 0.05}}
set ideal_record [record $nominal ideal $tones_4]

test model-ideal-response {an ideal OTA gives the bilinear response of the arrays within 0.01 dB} -body {
    set misses {}
    set params [model::read_params $nominal]
    foreach tone $tones_4 gain [gains $ideal_record $tones_4] {
        set frequency [lindex $tone 0]
        set want [bilinear_db $params $frequency]
        if {abs($gain - $want) > 0.01} {
            lappend misses "$frequency Hz: $gain dB against $want dB"
        }
    }
    return $misses
} -result {}

# the quantised bilinear response: -3.0 dB at 500 kHz, 28.17 dB at 2 MHz and 44.0 dB at 3 MHz
test model-ideal-figures {the ideal model's gains against the quantised bilinear figures} -body {
    lassign [gains $ideal_record $tones_4] low mid high higher
    list [format %.1f [expr {$mid - $low}]] [format %.2f [expr {$low - $high}]] [format %.1f [expr {$low - $higher}]]
} -result {-3.0 28.17 44.0}

test model-ideal-bench-figures {the filter bench's figures of the ideal model} -body {
    set figures [model::filter_figures [filter_record $nominal ideal_filter]]
    list [format %.2f [dict get $figures gain_50k_db]] [format %.2f [dict get $figures gain_500k_db]] \
        [format %.2f [dict get $figures atten_2m_db]]
} -result {0.00 -2.98 28.17}

# k2 on x2 and vin is the earlier unswitched branch; with vin held from the falling edge
# through p2 the model delivers the same difference through it
test model-k2-placement {k2 on right56, on right2 or on x2 and vin gives one response} -body {
    set params [model::read_params $nominal]
    set c2 [expr {[dict get $params c_vin_x2_f] + [dict get $params c_left2_right56_f] + [dict get $params c_left2_right2_f]}]
    set spread {}
    foreach name {c_vin_x2_f c_left2_right56_f c_left2_right2_f} {
        set changes {c_vin_x2_f 0 c_left2_right56_f 0 c_left2_right2_f 0}
        dict set changes $name $c2
        set path [params_with k2_$name $changes]
        lappend spread [gains [record $path k2_$name $tones_4] $tones_4]
    }
    set misses {}
    foreach first [lindex $spread 0] second [lindex $spread 1] third [lindex $spread 2] {
        if {abs($first - $second) > 0.001 || abs($first - $third) > 0.001} {
            lappend misses "$first $second $third"
        }
    }
    return $misses
} -result {}

# the clock and vin moved by processes of their own, in either order at a shared instant,
# against the model's own bench, with a finite OTA so that OTA 2's lag counts
test model-event-order {a bench with separate clock and input processes reads the same gains} -body {
    set finite [params_with finite {gain1_int_db 75 gain1_hold_db 75 gain2_int_db 75 gain2_hold_db 75
        ugf1_int_hz 45e6 ugf1_hold_hz 45e6 ugf2_int_hz 45e6 ugf2_hold_hz 45e6
        c_vcm_x1_f 2e-13 c_vcm_x2_f 2e-13 c_vcm_right56_f 4e-14 c_vout_right56_f 1e-14}]
    set own [model::filter_figures [filter_record $finite finite_own]]
    set misses {}
    foreach order {clock_first vin_first} {
        set other [model::filter_figures [record $finite finite_$order $model::filter_tones split +order=$order]]
        dict for {name value} $own {
            if {abs($value - [dict get $other $name]) > 0.001} {
                lappend misses "$order $name: [dict get $other $name] against $value"
            }
        }
    }
    return $misses
} -result {}

test model-split-order-missing {the split bench stops without an order} -body {
    record $nominal split_no_order $model::filter_tones split
} -returnCodes error -match glob -result "*no +order=*"

# a lossy integrator damps the poles, so the gain near the corner falls and the ratio-set dc gain drops
test model-finite-gain {40 dB of OTA gain lowers the 500 kHz gain and the 50 kHz gain} -body {
    set lossy [params_with lossy {gain1_int_db 40 gain1_hold_db 40 gain2_int_db 40 gain2_hold_db 40}]
    set ideal [model::filter_figures [filter_record $nominal ideal_filter]]
    set finite [model::filter_figures [filter_record $lossy lossy]]
    set drop500 [expr {[dict get $ideal gain_500k_db] - [dict get $finite gain_500k_db]}]
    set drop50 [expr {[dict get $ideal gain_50k_db] - [dict get $finite gain_50k_db]}]
    list [expr {$drop500 > 0.1 && $drop500 < 1.0}] [expr {$drop50 > 0.05 && $drop50 < 0.5}]
} -result {1 1}

test model-slow-settling {a slow OTA leaves charge behind and moves the 500 kHz gain} -body {
    set slow [params_with slow {ugf1_int_hz 5e6 ugf1_hold_hz 5e6 ugf2_int_hz 5e6 ugf2_hold_hz 5e6}]
    set ideal [model::filter_figures [filter_record $nominal ideal_filter]]
    set late [model::filter_figures [filter_record $slow slow]]
    expr {abs([dict get $ideal gain_500k_db] - [dict get $late gain_500k_db]) > 0.1}
} -result 1

# OTA 2 integrates in p1, so with only that loop slow the p1 window alone moves the gain
test model-phase-windows {phase1_s times OTA 2's integration, not phase2_s} -body {
    set slow2 {ugf2_int_hz 5e6}
    set base [model::filter_figures [filter_record [params_with slow2 $slow2] slow2]]
    set short1 [model::filter_figures [filter_record [params_with short1 [concat $slow2 {phase1_s 30e-9}]] short1]]
    set short2 [model::filter_figures [filter_record [params_with short2 [concat $slow2 {phase2_s 30e-9}]] short2]]
    set moved1 [expr {abs([dict get $short1 gain_500k_db] - [dict get $base gain_500k_db])}]
    set moved2 [expr {abs([dict get $short2 gain_500k_db] - [dict get $base gain_500k_db])}]
    list [expr {$moved1 > 0.1}] [expr {$moved2 < 0.001}]
} -result {1 1}

test model-capacitor-ratio {twice the damping capacitor lowers the 500 kHz gain by decibels} -body {
    set c6 [dict get [model::read_params $nominal] c_left6_right56_f]
    set damped [params_with damped [list c_left6_right56_f [expr {2 * $c6}]]]
    set figures [model::filter_figures [filter_record $damped damped]]
    expr {[dict get $figures gain_500k_db] < -5.0}
} -result 1

# wiring from vout to right56 is reset with k6 in p2 but meets vout again unchanged, so in the
# switched circuit it adds to cb, not to k6: the 500 kHz gain moves by hundredths, not tenths
test model-k6-wiring {vout to right56 wiring of 1 % of cb moves the 500 kHz gain by under 0.05 dB} -body {
    set cb [dict get [model::read_params $nominal] c_vout_x2_f]
    set c6 [dict get [model::read_params $nominal] c_left6_right56_f]
    set wired [params_with wired [list c_vout_right56_f [expr {0.01 * $cb}]]]
    set in_k6 [params_with in_k6 [list c_left6_right56_f [expr {$c6 + 0.01 * $cb}]]]
    set ideal [dict get [model::filter_figures [filter_record $nominal ideal_filter]] gain_500k_db]
    set wire [dict get [model::filter_figures [filter_record $wired wired]] gain_500k_db]
    set k6 [dict get [model::filter_figures [filter_record $in_k6 in_k6]] gain_500k_db]
    list [expr {abs($wire - $ideal) < 0.05}] [expr {$ideal - $k6 > 0.05}]
} -result {1 1}

test model-missing-file {the model stops when its parameter file is missing} -body {
    filter_record [file join $cases no_such.params] missing_file
} -returnCodes error -match glob -result "*cannot open parameter file*"

test model-missing-name {the model stops when a parameter is missing} -body {
    filter_record [file join $cases model_missing.params] missing_name
} -returnCodes error -match glob -result "*has no c_left6_right56_f*"

test model-garbled-line {the model stops on a line that is not a name and a number} -body {
    filter_record [file join $cases model_garbled.params] garbled
} -returnCodes error -match glob -result "*is not \"name value\"*"

test params-read-missing {reading a parameter file without c_left6_right56_f fails} -body {
    model::read_params [file join $cases model_missing.params]
} -returnCodes error -match glob -result "*has no c_left6_right56_f"

test params-read-garbled {reading a garbled parameter file fails} -body {
    model::read_params [file join $cases model_garbled.params]
} -returnCodes error -match glob -result "*is not \"name value\"*"

test params-read-absent {reading an absent parameter file fails} -body {
    model::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result "*is missing"

test core-arrays {units and parallel wiring are summed by net pair, in either order} -body {
    set network [model::core_capacitance [file join $cases model_core.spice] 1.0 $arrays_right56]
    concat [lmap name {ca cb k1 k4 k2 k5 k6} {dict get $network arrays $name}] \
        [lmap name {ca cb k2 k6} {dict get $network units $name}]
} -result {2.5 3.0 1.25 1.0 1.0 1.0 1.0 2 3 1 1}

test core-pairs {wires by model net, fixed nets and clock lines taken as vcm} -body {
    set pairs [dict get [model::core_capacitance [file join $cases model_core.spice] 1.0 $arrays_right56] pairs]
    lmap pair {{vcm x1} {vcm right14} {vout right56} {left6 x2} {left2 vin} {vin x2} {vcm vcm}} {
        model::lookup $pairs [model::pair {*}$pair]
    }
} -result {0.15625 16.0 8.0 16.0 1.0 0.0 0.0}

# each ota of the case carries 8 from out and 0.75 from inn to quiet nets, and one MIM unit
test core-ota-wiring {the ota's own wiring is taken out for each instance, its MIM units left out} -body {
    set pairs [dict get [model::core_capacitance [file join $cases model_core.spice] 1.0 $arrays_right56] pairs]
    lmap pair {{vcm v1} {vcm vout} {vcm x2} {v1 x1} {vout x2}} {
        model::lookup $pairs [model::pair {*}$pair]
    }
} -result {2.0 0.0 0.0078125 2.5 3.0}

test core-ota-mismatch {an ota whose own wiring exceeds the core's fails} -body {
    model::core_capacitance [file join $cases model_core_ota_mismatch.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*own wiring between vcm and x1 (4.75) exceeds the core's (0.90625)"

test core-absent {a netlist without the core fails} -body {
    model::core_capacitance [file join $cases noise_sc_network.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*holds no complete biquad_core"

test core-right2 {k2 between right2 and left2, with right2's own wiring} -body {
    set network [model::core_capacitance [file join $cases model_core_right2.spice] 1.0 $arrays_right2]
    list [dict get $network arrays k2] [model::lookup [dict get $network pairs] [model::pair x2 right2]] \
        [model::lookup [dict get $network pairs] [model::pair left2 right56]]
} -result {1.0 0.75 0.0}

# sc_ratio's count: (cb + k6 + vout-right56 + left6-x2 + left4-right56) / cb - 1, without left5-x2
test core-pair-unknown {a pair with a net the model does not know fails} -body {
    model::pair x2 rightk2
} -returnCodes error -match glob -result "*net rightk2 is no net of the model"

test core-k6-held {K6 as sc_ratio measures it counts the wiring switched with k6} -body {
    set pairs [dict get [model::core_capacitance [file join $cases model_core.spice] 1.0 $arrays_right56] pairs]
    format %.6f [model::k6_held $pairs]
} -result 8.500000

test core-k6-held-empty {K6 without a vout to x2 capacitance fails} -body {
    model::k6_held [dict create [model::pair left6 right56] 1.0]
} -returnCodes error -match glob -result "*no capacitance between vout and x2"

test core-old-k2 {a unit of k2 on x2 and vin is no array of the switched network} -body {
    model::core_capacitance [file join $cases model_core_old_k2.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*sits between vin x2, which is no array"

test core-unknown-net {a wire to a net the model does not know fails} -body {
    model::core_capacitance [file join $cases model_core_unknown_net.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*net vbias is no net of the model"

test core-wrong-unit {a MIM device of another size fails} -body {
    model::core_capacitance [file join $cases model_core_wrong_unit.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*not a 5 um x 5 um unit*"

test core-garbled {a capacitor without a number fails} -body {
    model::core_capacitance [file join $cases model_core_garbled.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*is not \"name a b value\"*"

test core-empty-array {an array with no unit fails} -body {
    model::core_capacitance [file join $cases model_core_no_k2.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*no unit of array k2"

test core-missing {a missing netlist fails} -body {
    model::core_capacitance [file join $cases no_such.spice] 1.0 $arrays_right56
} -returnCodes error -match glob -result "*is missing"

proc clkgen_log {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# window1_start_ns and window1_end_ns stand beside window1_ns in the printout
test windows-read {each window goes to its own phase, in seconds} -body {
    set windows [model::windows [clkgen_log clkgen_windows_good.log]]
    list [format %.4e [dict get $windows phase1_s]] [format %.4e [dict get $windows phase2_s]]
} -result {5.7685e-08 5.9455e-08}

test windows-missing {a printout without window2_ns fails} -body {
    model::windows [clkgen_log clkgen_windows_missing.log]
} -returnCodes error -result "the clkgen bench printed no window2_ns"

test windows-failed-measure {a window left empty by a failed measure fails} -body {
    model::windows [clkgen_log clkgen_windows_failed.log]
} -returnCodes error -result {window1_ns reads "", not a number}

test windows-seconds {a window printed in seconds fails} -body {
    model::windows "window1_ns = 5.7685e-08\nwindow2_ns = 59.455\n"
} -returnCodes error -result "window1_ns reads 5.7685e-08 ns, outside 1 ns to 62.5 ns"

test windows-twice {a window printed twice fails} -body {
    model::windows "window1_ns = 57.685\nwindow2_ns = 59.455\nwindow2_ns = 58.0\n"
} -returnCodes error -result "the clkgen bench printed window2_ns more than once"

# worked by hand from the pairs of the case, 0.5 and 0.25 of outside wire on v1 and vout, adc of 1
test phase-loads {each OTA's load in each phase from the pairs of the case} -body {
    set pairs [dict get [model::core_capacitance [file join $cases model_core.spice] 1.0 $arrays_right56] pairs]
    set loads [model::phase_loads $pairs {x1 0 x2 0 v1 0.5 vout 0.25} 1.0]
    lmap name {1_int 1_hold 2_int 2_hold} {format %.5f [dict get $loads $name]}
} -result {8.70194 39.70115 20.76860 16.07377}

test agreement-order {the gap is the same whichever gain is higher} -body {
    list [model::agreement -3.0 -3.25] [model::agreement -3.25 -3.0]
} -result {0.25 0.25}

test tone-bins-short {the short record's tones sit on bins 2, 8 and 12 of 32} -body {
    model::tone_bins $model::short_tones 5e-6 9e-6 32
} -result {2 8 12}

test tone-bins-between {a tone between two bins fails} -body {
    model::tone_bins {{500e3 0.05} {2.1e6 0.05}} 5e-6 9e-6 32
} -returnCodes error -match glob -result "*2.1e+06 Hz falls between bins*"

test tone-bins-nyquist {a tone at or above half the read rate fails} -body {
    model::tone_bins {{4e6 0.05}} 5e-6 9e-6 32
} -returnCodes error -match glob -result "*falls on bin 16*"

test tone-bins-shared {two tones on one bin fail} -body {
    model::tone_bins {{2e6 0.05} {2e6 0.01}} 5e-6 9e-6 32
} -returnCodes error -match glob -result "*two tones fall on bin 8"

# a table in the testbench's form: vout carries 0.5 of the 500 kHz tone, 0.1 of the 2 MHz tone
# and 0.01 of the 3 MHz tone
test short-figures {known tone gains on the short record} -body {
    set path [file join $work short_known.txt]
    set channel [open $path w]
    set pi [expr {acos(-1)}]
    for {set edge 0} {$edge < 80} {incr edge} {
        set time [expr {$edge * 125e-9 + 5e-9}]
        set in 0.6
        set out 0.6
        foreach frequency {500e3 2e6 3e6} share {0.5 0.1 0.01} {
            set in [expr {$in + 0.05 * sin(2 * $pi * $frequency * $time)}]
            set out [expr {$out + $share * 0.05 * sin(2 * $pi * $frequency * $time)}]
        }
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
    lmap name $model::short_names {format %.3f [dict get $figures $name]}
} -result {-6.021 -20.000 -40.000}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
