package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools characteristics.tcl]
set cases [file join $root tests cases]

proc load {name} {
    characteristics::read_text [file join $::cases $name]
}

test spread-known {least, typical and greatest of three corners} -body {
    characteristics::spread {{tt -3.101} {ss_cold -3.080} {ff_hot -3.120}}
} -result {-3.120 -3.101 -3.080}

test spread-orders {the extremes do not depend on the order of the runs} -body {
    list [characteristics::spread {{ss_cold 2.0} {tt 1.0} {ff_hot 5.0}}] \
        [characteristics::spread {{ff_hot 5.0} {tt 1.0} {ss_cold 2.0}}]
} -result {{1.0 1.0 5.0} {1.0 1.0 5.0}}

test spread-typical-27 {typical is tt at 27 C when the row sweeps temperature} -body {
    characteristics::spread {{{tt temp=-40} 76.2} {{tt temp=27} 75.0} {{ff_hot temp=125} 66.8}}
} -result {66.8 75.0 76.2}

test typical-worst {of several figures at tt the worst by the row's limit is typical, in both orders} -body {
    list [characteristics::spread {{tt 80.0} {tt 75.6} {ss_cold 90.0}} {min 55}] \
        [characteristics::spread {{tt 75.6} {tt 80.0} {ss_cold 90.0}} {min 55}] \
        [lindex [characteristics::spread {{tt -3.0} {tt -3.3}} {min -3.5 max -2.5}] 1] \
        [lindex [characteristics::spread {{tt 0.2} {tt 0.5}} {max 3}] 1]
} -result {{75.6 75.6 90.0} {75.6 75.6 90.0} -3.3 0.5}

test spread-no-typical {a row with no tt run has no typical} -body {
    lindex [characteristics::spread {{ss_cold 1.0} {ff_hot 2.0}}] 1
} -result {}

test rows-limits {limits and units come from the spec blocks} -body {
    set rows [characteristics::rows [load limits_small.toml]]
    list [characteristics::limit [dict get $rows corner_gain]] [characteristics::limit [dict get $rows ota_gain]] \
        [dict get $rows ota_gain unit]
} -result {{at least -3.5, at most -2.5} {at least 65} dB}

test table-rows {every row of the values file becomes a table row with its source} -body {
    set table [characteristics::table [characteristics::values [load values_good.csv]] \
        [characteristics::rows [load limits_small.toml]] "the test run"]
    list [regexp {\* - Gain at 500 kHz\n     - -3.12\n     - -3.101\n     - -3.08\n} $table] \
        [regexp {\* - OTA gain\n     - 66.8\n     - 75\n     - 76.2\n     - dB\n     - at least 65\n     - transistors, extracted ota} $table] \
        [regexp {model, parameters from the extracted ota and core} $table] [regexp {Values from the test run\.} $table]
} -result {1 1 1 1}

test where-with-comma {a where field with a comma keeps its value and unit} -body {
    characteristics::values "row,where,value,unit,netlist\nota_offset,tt, sigma of 30 samples,1.9684,mV,schematic"
} -result {ota_offset {{{tt, sigma of 30 samples} 1.9684 mV schematic}}}

test unknown-bench {a row whose bench has no known source fails} -body {
    characteristics::source {figure other.gain_db}
} -returnCodes error -result {no source is known for bench other}

test garbled-value {a value that is not a number fails} -body {
    characteristics::values [load values_garbled.csv]
} -returnCodes error -match glob -result {no number in line*}

test not-values {a file without the values header fails} -body {
    characteristics::values [load limits_small.toml]
} -returnCodes error -match glob -result {not a values file*}

test missing-file {a missing values file fails} -body {
    characteristics::read_text [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no file*}

test unknown-row {a row that no limits file holds fails} -body {
    characteristics::table {other {{tt 1.0 dB extracted}}} [characteristics::rows [load limits_small.toml]] run
} -returnCodes error -result {row other is in no limits file}

cleanupTests
