package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gmid.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# square law with vt = 0.4 V, k = 100 uA/V^2, lambda 0.05, Cgg 10 fF, W 10 um:
# gm/Id = 10 falls at vgs = 0.6 V, with gm/gds = 200, Id/W = 0.4 uA/um, fT = 0.637 GHz
proc square_law_row {rows target} {
    set table [gmid::tabulate [gmid::figures $rows 10.0] [list $target]]
    return [lindex $table 0]
}

test gmid-known-answer {square law gives the analytic row} -body {
    lassign [square_law_row [gmid::read_sweep $cases/gmid_square_law.txt] 10] target vgs gain ft density
    list [near $vgs 0.6 0.002] [near $gain 200 0.01] [near $ft 0.6366 0.01] [near $density 0.4 0.01]
} -result {1 1 1 1}

test gmid-interpolated {a target between points lands between them} -body {
    lassign [square_law_row [gmid::read_sweep $cases/gmid_square_law.txt] 9] target vgs
    expr {$vgs > 0.6 && $vgs < 0.65}
} -result 1

test gmid-descending {a sweep written from high to low vgs gives the same row} -body {
    set rows [gmid::read_sweep $cases/gmid_square_law.txt]
    set reversed [lreverse $rows]
    set file [makeFile [join $reversed \n] reversed.txt]
    set a [square_law_row $rows 10]
    set b [square_law_row [gmid::read_sweep $file] 10]
    removeFile reversed.txt
    expr {$a eq $b}
} -result 1

test gmid-pmos-sign {a negative drain current is read by its magnitude} -body {
    set rows [lmap row [gmid::read_sweep $cases/gmid_square_law.txt] {
        lset row 1 [expr {-[lindex $row 1]}]
    }]
    lassign [square_law_row $rows 10] target vgs gain ft density
    list [near $vgs 0.6 0.002] [near $density 0.4 0.01]
} -result {1 1}

test gmid-out-of-range {a gm/Id above the peak gives no row} -body {
    gmid::tabulate [gmid::figures [gmid::read_sweep $cases/gmid_square_law.txt] 10.0] {60}
} -result {}

test gmid-missing {a missing sweep fails} -body {
    gmid::read_sweep $cases/no_such_sweep.txt
} -returnCodes error -match glob -result "*is missing"

test gmid-garbled {a value that is not a number fails} -body {
    gmid::read_sweep $cases/gmid_garbled.txt
} -returnCodes error -match glob -result "*not a number"

test gmid-short-row {a row with a column missing fails} -body {
    set file [makeFile "0.5 1e-6 2e-5 1e-7 1e-14 1e-15" short.txt]
    gmid::read_sweep $file
} -returnCodes error -match glob -result "*has 6 columns, expected 7" -cleanup {
    removeFile short.txt
}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
