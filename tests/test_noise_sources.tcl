package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools noise_sources.tcl]
set cases [file join $root tests cases]

proc densities {path} {
    set analyses [sources::parse_log [file join $::cases $path]]
    lmap ota {ota1 ota2} {
        set density [sources::density [dict get $analyses $ota] [dict get $noise::devices sampled $ota]]
        format "%.3f %.2f %.2f" [dict get $density gain] \
            [expr {1e9 * [dict get $density thermal]}] [expr {1e9 * [dict get $density flicker]}]
    }
}

# source resistance

test resistance-ten-kohm {12.87 nV/rtHz is the thermal noise of 10 kohm at 27 C} -body {
    format %.2f [expr {1e-3 * [noise::source_resistance 1.28748e-8]}]
} -result 10.00

test resistance-square {twice the density needs four times the resistance} -body {
    format %.3f [expr {[noise::source_resistance 4e-8] / [noise::source_resistance 2e-8]}]
} -result 4.000

test resistance-zero {a density of zero fails} -body {
    noise::source_resistance 0
} -returnCodes error -match glob -result {source density must be a positive number*}

test resistance-garbled {a density that is not a number fails} -body {
    noise::source_resistance 2.0e-O8
} -returnCodes error -match glob -result {source density must be a positive number*}

# input-referred density of each ota group

test density-known {own devices only, 1/f part taken off, referred through the gain to the node} -body {
    densities noise_sources_good.log
} -result {{0.500 10.00 6.00} {1.000 13.00 5.00}}

test density-report {figures of both otas with the matching resistors} -body {
    regexp -all -inline {\S+ = \S+} [sources::report [file join $cases noise_sources_good.log]]
} -result {{ota1_en_nv = 10} {ota1_flicker_nv = 6} {ota1_rinject_kohm = 6.03279} {ota2_en_nv = 13} {ota2_flicker_nv = 5} {ota2_rinject_kohm = 10.1954}}

test density-garbled {a value that is not a number fails} -body {
    sources::parse_log [file join $cases noise_sources_garbled.log]
} -returnCodes error -match glob -result {*not a number: 5.0e-O9}

test density-short {a log without the ota2 analysis fails} -body {
    sources::report [file join $cases noise_sources_short.log]
} -returnCodes error -match glob -result {*analysis ota2 is missing*}

test density-no-spectrum {an analysis without its input spectrum fails} -body {
    densities noise_sources_no_spectrum.log
} -returnCodes error -match glob -result {inoise_spectrum is missing}

test density-missing {a missing log fails} -body {
    sources::parse_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*is missing}

# --at arguments from signoff sim's summary

test at-known {densities in nV/rtHz become en1 and en2 in V/rtHz} -body {
    sources::at_arguments [file join $cases noise_sources_summary.txt]
} -result {--at en1=2.0442e-08 --at en2=1.95e-08}

test at-order {ota2 printed first still goes to en2} -body {
    sources::at_arguments [file join $cases noise_sources_summary_swapped.txt]
} -result {--at en1=2.0442e-08 --at en2=1.95e-08}

test at-short {a summary without ota2 fails} -body {
    sources::at_arguments [file join $cases noise_sources_summary_short.txt]
} -returnCodes error -match glob -result {no source size for ota2*}

test at-garbled {a garbled density fails} -body {
    sources::at_arguments [file join $cases noise_sources_summary_garbled.txt]
} -returnCodes error -match glob -result {no source size for ota1*}

test at-missing {a missing summary fails} -body {
    sources::at_arguments [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
