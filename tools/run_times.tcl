# wall time of each ngspice run of a signoff run, from its folder: deck written to log last written
# usage: tclsh tools/run_times.tcl SPEC_FOLDER
# SPEC_FOLDER is build/signoff/NAME/spec; each run is BENCH/RUN/ with run.sp and run.log

namespace eval runtimes {}

proc runtimes::collect {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set runs {}
    foreach deck [glob -nocomplain -directory $folder -- */*/run.sp] {
        set run [file dirname $deck]
        set log [file join $run run.log]
        if {![file exists $log]} {
            error "$run has a deck and no log"
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        if {$seconds < 0} {
            error "$run has a log older than its deck"
        }
        lappend runs [list [file tail [file dirname $run]] [file tail $run] $seconds]
    }
    if {[llength $runs] == 0} {
        error "no run in $folder"
    }
    lsort -integer -decreasing -index 2 $runs
}

# longest run, run count and total seconds of each bench, longest first
proc runtimes::by_bench {runs} {
    set benches {}
    foreach run $runs {
        lassign $run bench name seconds
        if {![dict exists $benches $bench]} {
            dict set benches $bench [list $name $seconds 0 0]
        }
        lassign [dict get $benches $bench] longest_name longest count total
        if {$seconds > $longest} {
            set longest_name $name
            set longest $seconds
        }
        dict set benches $bench [list $longest_name $longest [incr count] [expr {$total + $seconds}]]
    }
    set rows {}
    dict for {bench values} $benches {
        lappend rows [list $bench {*}$values]
    }
    lsort -integer -decreasing -index 2 $rows
}

proc runtimes::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: run_times.tcl SPEC_FOLDER"
    }
    set rows [by_bench [collect [lindex $arguments 0]]]
    puts [format "%-22s %-26s %8s %5s %8s" bench longest_run seconds runs total_s]
    foreach row $rows {
        puts [format "%-22s %-26s %8d %5d %8d" {*}$row]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runtimes::main $argv} message]} {
        puts stderr "run_times: $message"
        exit 1
    }
}
