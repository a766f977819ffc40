package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools noise_estimate.tcl]
source [file join $root tools filter_coefficients.tcl]
set cases [file join $root tests cases]

# kT/C and impulse energy

test ktc-one-picofarad {kT/C of 1 pF at 300 K is 64.4 uVrms} -body {
    set charge [noise::ktc_charge 26.85 1e-12]
    format %.1f [expr {1e6 * sqrt($charge) / 1e-12}]
} -result 64.4

test ktc-kelvin {the temperature is taken in celsius: 127 C against -73 C doubles the variance} -body {
    format %.3f [expr {[noise::ktc_charge 126.85 1e-12] / [noise::ktc_charge -73.15 1e-12]}]
} -result 2.000

test ktc-bad-capacitance {a capacitance of zero fails} -body {
    noise::ktc_charge 27 0
} -returnCodes error -match glob -result {capacitance must be positive*}

test energy-geometric {a decaying impulse a^n sums to 1/(1 - a^2)} -body {
    set samples {}
    for {set n 0} {$n < 200} {incr n} {
        lappend samples [expr {0.5 ** $n}]
    }
    format %.4f [noise::energy $samples]
} -result 1.3333

# with k1, k4, k5 and k6 left out, x2's noise at the read edge reaches vout through (cb + cp2) / cb,
# since k2 floats through p2, and the p1 noise is gone once k2 returns it in the next p1
set plain [dict create ca 1e-12 cb 2e-12 cp1 0.0 cp2 0.1e-12 k1 0.0 k2 0.3e-12 k4 0.0 k5 0.0 k6 0.0]

test direct-hold-term {ota2 noise at the read edge gives (1 + cp2 / cb)^2} -body {
    format %.4f [noise::energy [noise::impulse $plain ota2_p2]]
} -result 1.1025

test direct-other-phase {ota2 noise at the end of p1 stays on k2 and leaves (k2 / cb)^2 for one cycle} -body {
    format %.4f [noise::energy [noise::impulse $plain ota2_p1]]
} -result 0.0225

# k2 keeps one kT/C charge a cycle and returns it the next, so undamped it reaches vout once
test switch-k2-difference {a charge kept by k2 moves vout by 1 / cb for one cycle alone} -body {
    format %.4f [expr {[noise::energy [noise::impulse $plain switch_k2]] * 2e-12 ** 2}]
} -result 1.0000

# with k6 = cb the decay is a = 0.5 a cycle, and the energy is 2 / (1 + a) in units of 1 / (cb + k6)^2
test switch-k2-damped {the difference of successive charges decays with the damping of integrator 2} -body {
    set damped [dict replace $plain k6 2e-12]
    format %.4f [expr {[noise::energy [noise::impulse $damped switch_k2]] * 4e-12 ** 2}]
} -result 1.3333

test switch-k2-budget {k2 is sampled once a cycle: kT C2 at 27 C over cb^2 is 17.6 uVrms undamped} -body {
    set caps [dict replace $plain k1 0.1e-12 k4 0.1e-12 k6 1e-18]
    set ota [dict create ota1_p1 0.0 ota1_p2 0.0 ota2_p1 0.0 ota2_p2 0.0]
    format %.1f [expr {1e6 * sqrt([dict get [noise::budget $caps 26.85 $ota] switch_k2])}]
} -result 17.6

test unknown-source {an unknown source fails} -body {
    noise::impulse $plain ota3_p1
} -returnCodes error -match glob -result {unknown noise source ota3_p1}

# the charge equations carry the signal the way the coefficient script does
set counts {ca 33 cb 38 k1 9 k2 2 k4 9 k5 29 k6 28}
set design [noise::farads $counts 53e-15 0 0]
set coefficients [filter::coefficients {CA 33 CB 38 N1 9 N2 2 N4 9 N5 29 N6 28}]

test signal-matches-coefficients {500 kHz, 2 MHz and 3 MHz at the read edge agree with filter::response} -body {
    lmap f {5e5 2e6 3e6} {
        format %.3f [expr {abs(20 * log10([noise::signal_gain $design $f 8e6]) - [filter::gainDb $f $coefficients p2])}]
    }
} -result {0.000 0.000 0.000}

# netlist and log reading

test capacitors-counted {units are counted by their plates in either order, in sc_network only} -body {
    noise::capacitors [file join $cases noise_sc_network.spice]
} -result {ca 3 cb 2 k1 1 k2 1 k4 2 k5 1 k6 2}

test capacitors-missing-group {a group with no unit fails} -body {
    noise::capacitors [file join $cases noise_sc_network_no_k2.spice]
} -returnCodes error -match glob -result {no unit of k2 found*}

test capacitors-missing-file {a missing netlist fails} -body {
    noise::capacitors [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*is missing}

test log-devices {each device counts once, without its parts, and input noise is left out} -body {
    set devices [dict get [noise::parse_log [file join $cases noise_held_good.log]] x1_p1]
    lsort [dict keys $devices]
} -result {m.xnet.x7.msky130_fd_pr__nfet_01v8 m.xota1.x1.msky130_fd_pr__pfet_01v8_lvt r.xota1.xzero.rbody}

test ota-noise {ota groups, their rms sums and the x-node parasitics from the hold-phase gain} -body {
    set analyses [noise::parse_log [file join $cases noise_held_good.log]]
    set ota [noise::ota_noise $analyses {ca 3 cb 2 k2 1} 5e-14]
    lmap name {ota1_p1 ota1_p2 ota2_p1 cp1 cp2} {
        format %.4g [dict get $ota $name]
    }
} -result {2.5e-07 4e-08 1.01e-08 1.5e-14 6e-14}

test log-garbled {a value that is not a number fails} -body {
    noise::parse_log [file join $cases noise_held_garbled.log]
} -returnCodes error -match glob -result {*not a number: 2.0e-O4}

test log-short {a log without the vout analysis fails} -body {
    noise::ota_noise [noise::parse_log [file join $cases noise_held_short.log]] {ca 3 cb 2 k2 1} 5e-14
} -returnCodes error -match glob -result {analysis vout_p2 is missing*}

test log-missing {a missing log fails} -body {
    noise::parse_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*is missing}

test unit-missing {a log without the unit capacitor fails} -body {
    noise::unit_from_log [file join $cases noise_sc_network.spice]
} -returnCodes error -match glob -result {no unit capacitor*}

cleanupTests
