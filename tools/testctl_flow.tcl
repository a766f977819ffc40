# testctl through the stock OpenROAD flow on sky130hd, then its routed slack and violations
# usage: tclsh tools/testctl_flow.tcl   (from the project's root; work goes to $SIGNOFF_DIR or build/flow)

namespace eval flow {
    variable corners {slow fast}
    variable checks {max setup min hold}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# slack lines of logic/flow/timing.tcl, in seconds, to a dict of corner and check in ns
proc flow::slacks {text} {
    variable corners
    variable checks
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^slack\s+(\S+)\s+(\S+)\s+(.*)$} [string trim $line] -> corner path value]} {
            continue
        }
        if {![dict exists $checks $path] || $corner ni $corners} {
            error "unknown slack line: $line"
        }
        if {![string is double -strict $value]} {
            error "garbled slack: $line"
        }

        # a path-less design reports an infinite slack
        if {abs($value) > 1e-3} {
            error "no timed path at $corner for [dict get $checks $path]: $line"
        }
        set key [list $corner [dict get $checks $path]]
        if {[dict exists $found $key]} {
            error "slack for $key printed twice"
        }
        dict set found $key [expr {$value * 1e9}]
    }
    foreach corner $corners {
        foreach check [dict values $checks] {
            if {![dict exists $found [list $corner $check]]} {
                error "no $check slack at $corner"
            }
        }
    }
    return $found
}

proc flow::worst {slacks} {
    set worst {}
    dict for {key value} $slacks {
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $key $value]
        }
    }
    return $worst
}

# the one integer printed after NAME
proc flow::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$name\\s+(.*)\$" [string trim $line] -> value]} {
            if {![regexp {^\d+$} $value]} {
                error "garbled $name: $line"
            }
            lappend values [scan $value %d]
        }
    }
    if {[llength $values] != 1} {
        error "expected one $name line, found [llength $values]"
    }
    lindex $values 0
}

# violations in the detailed router's report, which is empty when the routing is clean
proc flow::route_violations {path} {
    set text [read_text $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "no violation entry in the non-empty report $path"
    }
    return $count
}

proc flow::main {} {
    set root [pwd]
    set config [file join $root logic flow config.mk]
    if {![file isfile $config]} {
        error "run from the project's root: no $config"
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # two threads at most, so the flow shares the machine with other runs
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                    CORBI_ROOT=$root NUM_CORES=2 finish >& $log}]} {
        error "the flow failed, see $log:\n[join [lrange [split [read_text $log] \n] end-15 end] \n]"
    }
    set seconds [expr {[clock seconds] - $start}]

    set results [file join $work results sky130hd testctl base]
    set reports [file join $work reports sky130hd testctl base]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }
    set ::env(RESULTS_DIR) $results
    set timing_log [file join $work timing.log]
    if {[catch {exec openroad -exit -no_init -threads 2 [file join $root logic flow timing.tcl] >& $timing_log}]} {
        error "the timing script failed, see $timing_log"
    }
    set text [read_text $timing_log]
    set slacks [slacks $text]
    set antenna [count $text antenna_nets]
    set route [route_violations [file join $reports 5_route_drc.rpt]]

    dict for {key value} $slacks {
        puts [format "%s_%s_slack_ns = %.3f" [lindex $key 1] [lindex $key 0] $value]
    }
    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "cells = [count $text cells]"
    if {![regexp -line {^cell_area_um2\s+([0-9.]+)\s*$} $text -> area]} {
        error "no cell area in $timing_log"
    }
    puts [format "cell_area_um2 = %.1f" $area]
    puts "flow_seconds = $seconds"
    puts [format "slack_ns = %.3f" [lindex [worst $slacks] 1]]
    puts "violations = [expr {$route + $antenna}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "testctl_flow: $message"
        exit 1
    }
}
