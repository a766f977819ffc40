#!/usr/bin/env tclsh
# Fleischer-Laker low-Q biquad with E-type damping, bilinear Butterworth low-pass.
# Integrator 1 (v1) integrates in p2, integrator 2 (vout) integrates in p1 and holds in p2,
# vout is read at the end of p2.

namespace eval filter {
    variable fs 8e6
    variable fc 5e5
    variable pi [expr {acos(-1)}]
    variable unitsMin 26
    variable unitsMax 40
    variable totalMax 160
    variable ratioTolerance 0.01
    variable readEdge p2
}

# complex arithmetic on {re im} pairs
proc filter::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc filter::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc filter::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc filter::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc filter::cscale {k a} {
    list [expr {$k*[lindex $a 0]}] [expr {$k*[lindex $a 1]}]
}
proc filter::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc filter::unit {phase} {
    list [expr {cos($phase)}] [expr {sin($phase)}]
}

# prewarped bilinear map, normalised so that the constant term of the denominator is 1
proc filter::ideal {} {
    variable fs
    variable fc
    variable pi
    set wa [expr {tan($pi*$fc/$fs)}]
    set a2 [expr {1 + sqrt(2)*$wa + $wa*$wa}]
    set a1 [expr {2*$wa*$wa - 2}]
    set a0 [expr {1 - sqrt(2)*$wa + $wa*$wa}]
    set k6 [expr {$a2/$a0 - 1}]
    set k45 [expr {$a1/$a0 + $k6 + 2}]
    set k2 [expr {$wa*$wa/$a0}]
    set k4 [expr {sqrt($k45)}]
    dict create K1 $k4 K2 $k2 K4 $k4 K5 $k4 K6 $k6 K45 $k45
}

# vout and v1 per volt of vin, read at the end of p1 or p2, with the input held or continuous.
# k2 switched passes C2 (vin(n) - vin(n-1)) in p1 alone, so integrator 2 holds through p2.
# k2 unswitched is the earlier branch from vin straight to x2, which still moves vout in p2.
proc filter::response {f k read {input continuous} {k2 switched}} {
    variable fs
    variable pi
    if {$read ni {p1 p2}} {
        error "unknown read edge $read"
    }
    if {$input ni {held continuous}} {
        error "unknown input $input"
    }
    if {$k2 ni {switched unswitched}} {
        error "unknown k2 branch $k2"
    }
    dict with k {}
    set w [unit [expr {-2*$pi*$f/$fs}]]
    set u [csub {1 0} $w]
    set num [cadd [cscale $K2 [cmul $u $u]] [cscale [expr {$K1*$K5}] $w]]
    set den [cadd [cmul [csub [list [expr {1 + $K6}] 0] $w] $u] [cscale [expr {$K4*$K5}] $w]]
    set h [cscale -1 [cdiv $num $den]]
    set v1 [cdiv [cmul $w [cadd [cscale $K4 $h] [list $K1 0]]] $u]
    if {$read eq "p1"} {
        return [list $h $v1]
    }

    # half a period after p1 ends, a continuous input has moved on
    set d [expr {$input eq "held" ? {1 0} : [unit [expr {-$pi*$f/$fs}]]}]
    if {$k2 eq "switched"} {
        return [list [cmul $h $d] $v1]
    }

    # the unswitched branch has seen only part of the input step by the end of p2
    set early [csub [cmul $w $h] [cscale $K2 [csub $d $w]]]
    list [cdiv $early $d] $v1
}

proc filter::gainDb {f k read {input continuous} {k2 switched}} {
    expr {20*log10([cabs [lindex [response $f $k $read $input $k2] 0]])}
}

# equal peaks on v1 and vout: K1 and K4 set the v1 swing, K5 carries the inverse factor
proc filter::scale {k} {
    variable fs
    set peakV1 0.0
    set peakOut 0.0
    for {set i 1} {$i <= 4000} {incr i} {
        set f [expr {$i*$fs/8000.0}]
        lassign [response $f $k p1] h v1
        set peakV1 [expr {max($peakV1, [cabs $v1])}]
        set peakOut [expr {max($peakOut, [cabs $h])}]
    }
    set factor [expr {$peakOut/$peakV1}]
    dict set k K1 [expr {[dict get $k K1]*$factor}]
    dict set k K4 [expr {[dict get $k K4]*$factor}]
    dict set k K5 [expr {[dict get $k K5]/$factor}]
    return $k
}

proc filter::roundUnits {x} {
    expr {max(1, int(round($x)))}
}

# integrating caps ca and cb in units, branches rounded, closest 500 kHz gain at the read edge wins
# K1 shares the unit count of K4, so the dc gain is exactly 1
# K2 is held to 1 % like the pole ratios, since with K1 K5 it places the double zero at fs/2
proc filter::quantise {k} {
    variable unitsMin
    variable unitsMax
    variable totalMax
    variable ratioTolerance
    variable readEdge
    set best {}
    set bestCost 1e9
    set target500 [gainDb 5e5 $k $readEdge]
    set target2m [gainDb 2e6 $k $readEdge]
    for {set ca $unitsMin} {$ca <= $unitsMax} {incr ca} {
        for {set cb $unitsMin} {$cb <= $unitsMax} {incr cb} {
            set n4 [roundUnits [expr {[dict get $k K4]*$ca}]]
            set n5 [roundUnits [expr {[dict get $k K5]*$cb}]]
            set n6 [roundUnits [expr {[dict get $k K6]*$cb}]]
            set n2 [roundUnits [expr {[dict get $k K2]*$cb}]]
            set total [expr {$ca + $cb + 2*$n4 + $n5 + $n6 + $n2}]
            set e45 [expr {double($n4)*$n5/($ca*$cb)/[dict get $k K45] - 1}]
            set e6 [expr {double($n6)/$cb/[dict get $k K6] - 1}]
            set e2 [expr {double($n2)/$cb/[dict get $k K2] - 1}]
            if {abs($e45) > $ratioTolerance || abs($e6) > $ratioTolerance || abs($e2) > $ratioTolerance
                    || $total > $totalMax} {
                continue
            }
            set trial [coefficients [dict create CA $ca CB $cb N1 $n4 N2 $n2 N4 $n4 N5 $n5 N6 $n6]]
            set miss500 [expr {[gainDb 5e5 $trial $readEdge] - $target500}]
            set miss2m [expr {[gainDb 2e6 $trial $readEdge] - $target2m}]
            set cost [expr {abs($miss500) + 0.1*abs($miss2m) + 1e-5*$total}]
            if {$cost < $bestCost} {
                set bestCost $cost
                set best [dict create CA $ca CB $cb N1 $n4 N2 $n2 N4 $n4 N5 $n5 N6 $n6 total $total]
            }
        }
    }
    if {$best eq {}} {
        error "no capacitor set meets the ratio tolerance within $totalMax units"
    }
    return $best
}

proc filter::coefficients {units} {
    dict with units {}
    set k [dict create K1 [expr {double($N1)/$CA}] K2 [expr {double($N2)/$CB}] \
        K4 [expr {double($N4)/$CA}] K5 [expr {double($N5)/$CB}] K6 [expr {double($N6)/$CB}]]
    dict set k K45 [expr {[dict get $k K4]*[dict get $k K5]}]
    return $k
}

proc filter::report {} {
    set ideal [ideal]
    set scaled [scale $ideal]
    set units [quantise $scaled]
    set real [coefficients $units]

    puts "coefficient  ideal     scaled    quantised  error_pct"
    foreach name {K1 K2 K4 K5 K6 K45} {
        set s [dict get $scaled $name]
        set q [dict get $real $name]
        puts [format "%-11s  %.5f   %.5f   %.5f    %+.2f" $name [dict get $ideal $name] $s $q [expr {100*($q/$s - 1)}]]
    }
    puts ""
    puts "branch  units"
    foreach {name key} {ca CA cb CB k1 N1 k2 N2 k4 N4 k5 N5 k6 N6 total total} {
        puts [format "%-6s  %d" $name [dict get $units $key]]
    }
    puts ""
    puts "f_hz      set        read_db    unswitched_k2_db  v1_peak"
    foreach {label k} [list ideal $scaled quantised $real] {
        foreach f {5e4 5e5 2e6 3e6} {
            lassign [response $f $k p2] h v1
            puts [format "%-8g  %-9s  %8.3f   %8.3f          %.3f" $f $label \
                [gainDb $f $k p2] [gainDb $f $k p2 continuous unswitched] [cabs $v1]]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    filter::report
}
