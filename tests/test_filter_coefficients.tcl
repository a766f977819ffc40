package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools filter_coefficients.tcl]

set ideal [filter::ideal]
set units [filter::quantise [filter::scale $ideal]]
set quantised [filter::coefficients $units]

proc gains {k frequencies args} {
    lmap f $frequencies {format %.3f [filter::gainDb $f $k {*}$args]}
}

proc phase_deg {k f args} {
    lassign [lindex [filter::response $f $k {*}$args] 0] re im
    expr {atan2($im, $re) * 180 / acos(-1)}
}

# unit counts

test units-quantised {the unit counts of the drawn arrays} -body {
    set units
} -result {CA 33 CB 38 N1 9 N2 2 N4 9 N5 29 N6 28 total 148}

test units-dc-gain {k1 and k4 share their count, so the dc gain is 1 by ratios} -body {
    format %.4f [filter::gainDb 1e3 $quantised p2]
} -result 0.0000

# read at the end of p2 with k2 switched

test read-edge-quantised {50 kHz, 500 kHz, 2 MHz and 3 MHz of the quantised bilinear response} -body {
    gains $quantised {5e4 5e5 2e6 3e6} p2
} -result {0.000 -2.978 -28.166 -43.975}

test read-edge-ideal {the prewarped ideal has -3.010 dB at the cutoff} -body {
    gains $ideal {5e5 2e6 3e6} p2
} -result {-3.010 -28.060 -43.365}

test read-edge-zero {the ideal double zero sits at fs/2 with k2 switched, not with it unswitched} -body {
    list [expr {[filter::gainDb 3.99e6 $ideal p2] < -100}] \
        [expr {[filter::gainDb 3.99e6 $ideal p2 continuous unswitched] > -30}]
} -result {1 1}

test read-edge-inverting {the filter inverts at low frequency} -body {
    lassign [lindex [filter::response 1e3 $quantised p2] 0] re im
    format %.3f $re
} -result -1.000

# the held output is read half a period after p1 ends, so its phase lags by pi f / fs
test read-edge-lag {at 500 kHz the end of p2 lags the end of p1 by 11.25 degrees} -body {
    set lag [expr {[phase_deg $quantised 5e5 p1] - [phase_deg $quantised 5e5 p2]}]
    format %.2f $lag
} -result 11.25

test read-edge-held-input {a held input reads the same gain as a continuous one} -body {
    gains $quantised {5e5 3e6} p2 held
} -result {-2.978 -43.975}

# the earlier unswitched branch, kept for the design-failure note and the model

test unswitched-quantised {k2 unswitched fills in the stopband} -body {
    gains $quantised {5e4 5e5 2e6 3e6} p2 continuous unswitched
} -result {-0.001 -3.105 -24.571 -24.205}

test unswitched-held {with a held input the unswitched branch is worse still} -body {
    gains $quantised {2e6} p2 held unswitched
} -result -20.060

# bad arguments

test unknown-edge {an unknown read edge fails} -body {
    filter::gainDb 5e5 $quantised p3
} -returnCodes error -result {unknown read edge p3}

test unknown-branch {an unknown k2 branch fails} -body {
    filter::gainDb 5e5 $quantised p2 continuous open
} -returnCodes error -result {unknown k2 branch open}

test unknown-input {an unknown input fails} -body {
    filter::gainDb 5e5 $quantised p2 sampled
} -returnCodes error -result {unknown input sampled}

test quantise-too-few-units {a unit budget that no set meets fails} -body {
    set saved $filter::totalMax
    set filter::totalMax 100
    try {
        filter::quantise [filter::scale $ideal]
    } finally {
        set filter::totalMax $saved
    }
} -returnCodes error -match glob -result {no capacitor set meets the ratio tolerance*}

cleanupTests
