package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout placement.tcl]
source [file join $root tools filter_coefficients.tcl]

proc groupCount {sites group} {
    llength [lsearch -all [dict values $sites] $group]
}

proc designCounts {} {
    set units [filter::quantise [filter::scale [filter::ideal]]]
    set counts {}
    foreach {name key} {ca CA cb CB k1 N1 k4 N4 k2 N2 k5 N5 k6 N6} {
        dict set counts $name [dict get $units $key]
    }
    return $counts
}

# 4 x 5 with two odd groups: a takes the site below the centre, b its mirror above
test centroid-1 {two odd groups share the innermost mirror pair} -body {
    set sites [place::commonCentroid {a 3 b 1} 4 5]
    list [dict get $sites {1 2}] [dict get $sites {2 2}] [groupCount $sites a] [groupCount $sites b] [groupCount $sites dummy]
} -result {a b 3 1 16}

test centroid-2 {known offsets of the 4 x 5 case, in pitches} -body {
    set sites [place::commonCentroid {a 3 b 1} 4 5]
    dict map {group offset} [place::centroidOffsets $sites 4 5] {
        lmap value $offset {format %.4f $value}
    }
} -result {a {-0.1667 0.0000} b {0.5000 0.0000}}

test centroid-3 {an even group sits on mirror pairs, so its centroid is the centre} -body {
    set sites [place::commonCentroid {a 6} 6 5]
    dict get [place::centroidOffsets $sites 6 5] a
} -result {0.0 0.0}

test design-1 {the design's counts come from the coefficient script and are all placed} -body {
    set counts [designCounts]
    lassign [place::gridSize [::tcl::mathop::+ {*}[dict values $counts]] 1.43] rows cols
    set sites [place::commonCentroid $counts $rows $cols]
    place::check $sites $counts $rows $cols
    dict map {group count} $counts {groupCount $sites $group}
} -result [designCounts]

test design-2 {every group of the design is within half a pitch of the centre} -body {
    set counts [designCounts]
    lassign [place::gridSize [::tcl::mathop::+ {*}[dict values $counts]] 1.43] rows cols
    set sites [place::commonCentroid $counts $rows $cols]
    set worst 0.0
    foreach offset [dict values [place::centroidOffsets $sites $rows $cols]] {
        foreach value $offset {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    expr {$worst <= 0.5 && $worst > 0.0}
} -result 1

test design-4 {site count equals the array, ring complete} -body {
    set counts [designCounts]
    lassign [place::gridSize [::tcl::mathop::+ {*}[dict values $counts]] 1.43] rows cols
    set sites [place::commonCentroid $counts $rows $cols]
    set ring 0
    dict for {site group} $sites {
        lassign $site r c
        if {($r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1) && $group eq "dummy"} {
            incr ring
        }
    }
    expr {[dict size $sites] == $rows*$cols && $ring == 2*($rows + $cols) - 4}
} -result 1

test garbled-1 {a garbled count is refused} -body {
    place::commonCentroid {ca 33 cb 3x8} 12 17
} -returnCodes error -result "unit count of cb must be a positive integer, got '3x8'"

test garbled-2 {a missing count is refused} -body {
    place::commonCentroid {ca 33 cb {}} 12 17
} -returnCodes error -result "unit count of cb must be a positive integer, got ''"

test garbled-3 {more units than interior sites are refused} -body {
    place::commonCentroid {ca 100 cb 60} 12 17
} -returnCodes error -result "160 units do not fit 150 interior sites"

test check-1 {a count that differs from the script's fails the check} -body {
    set counts [designCounts]
    set sites [place::commonCentroid $counts 12 17]
    dict set counts k6 [expr {[dict get $counts k6] + 1}]
    place::check $sites $counts 12 17
} -returnCodes error -match glob -result "k6 has * units placed, * wanted"

# a group two rows below the centre, its partner two rows above, in either order
proc lopsided {low high} {
    set sites {}
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            dict set sites [list $r $c] dummy
        }
    }
    dict set sites {1 2} $low
    dict set sites {1 3} $low
    dict set sites {4 2} $high
    dict set sites {4 3} $high
    return $sites
}

test check-2 {an off-centre group is caught when it comes first} -body {
    place::check [lopsided a b] {a 2 b 2} 6 6
} -returnCodes error -result "centroid of a is off by -1.500 0.000 pitches"

test check-3 {an off-centre group is caught when it comes last} -body {
    place::check [lopsided b a] {a 2 b 2} 6 6
} -returnCodes error -result "centroid of a is off by 1.500 0.000 pitches"

test check-4 {a unit on the ring fails the check} -body {
    set sites [place::commonCentroid {a 2} 4 4]
    dict set sites {1 1} dummy
    dict set sites {0 0} a
    place::check $sites {a 2} 4 4
} -returnCodes error -result "unit of a on the dummy ring at 0 0"

test grid-1 {interior rows are even and hold the total} -body {
    lassign [place::gridSize 148 1.43] rows cols
    list $rows $cols [expr {($rows - 2)*($cols - 2) >= 148}]
} -result {12 17 1}

cleanupTests
