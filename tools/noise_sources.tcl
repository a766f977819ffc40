# size the injected sources of the noise cross-check from .noise of each ota in its hold phase
# usage: tclsh tools/noise_sources.tcl             (as bench noise_sources, under signoff)
#        tclsh tools/noise_sources.tcl at SUMMARY  (signoff sim's output of that bench, to --at arguments)

source [file join [file dirname [info script]] noise_estimate.tcl]

namespace eval sources {
    # the input noise is never flat below the loop's bandwidth, since its 1/f corner is near 1 MHz,
    # so the 1/f part is taken off each device and the thermal rest is read at 1 MHz, where each
    # loop still passes the source to x at a gain above 0.99
    variable frequency 1e6
    variable holds {ota1 {node x1 phase 1 source vsize1} ota2 {node x2 phase 0 source vsize2}}
}

# every printed vector of each labelled single-frequency analysis: "analysis NAME", then "NAME = VALUE"
proc sources::parse_log {path} {
    if {![file readable $path]} {
        error "noise log $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set result [dict create]
    set label {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^analysis (\S+)$} $line -> label]} {
            dict set result $label [dict create]
            continue
        }
        if {$label eq "" || ![regexp {^(\S+) = (\S+)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path: $name has a value that is not a number: $value"
        }
        dict set result $label $name $value
    }
    return $result
}

# input-referred density of one group of devices, split into its thermal and 1/f parts:
# each device's output density, less its 1overf part, over the gain from the source to the node
proc sources::density {vectors patterns} {
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "$name is missing"
        }
    }
    if {[dict get $vectors inoise_spectrum] <= 0} {
        error "inoise_spectrum must be positive"
    }
    set gain [expr {[dict get $vectors onoise_spectrum] / [dict get $vectors inoise_spectrum]}]

    set devices [dict create]
    dict for {name value} $vectors {
        if {$name ne "onoise_spectrum" && [regexp {^onoise[._](.+)$} $name -> device]} {
            dict set devices $device $value
        }
    }
    set thermal 0.0
    set flicker 0.0
    set found 0
    dict for {device value} [noise::whole_devices $devices] {
        set matched 0
        foreach pattern $patterns {
            if {[string first $pattern [string tolower $device]] >= 0} {
                set matched 1
            }
        }
        if {!$matched} continue
        incr found
        set part 0.0
        foreach name [list $device.1overf ${device}_1overf] {
            if {[dict exists $devices $name]} {
                set part [dict get $devices $name]
            }
        }
        set thermal [expr {$thermal + $value ** 2 - $part ** 2}]
        set flicker [expr {$flicker + $part ** 2}]
    }
    if {$found == 0} {
        error "no device matches $patterns"
    }
    dict create gain $gain thermal [expr {sqrt(max(0.0, $thermal)) / $gain}] flicker [expr {sqrt($flicker) / $gain}]
}

proc sources::report {log} {
    variable holds
    variable frequency
    set analyses [parse_log $log]
    set lines [list [format "each ota in its hold phase at %g MHz, input-referred, the thermal part sizes its source" \
        [expr {$frequency / 1e6}]]]
    foreach ota [dict keys $holds] {
        if {![dict exists $analyses $ota]} {
            error "analysis $ota is missing from the noise log"
        }
        set density [density [dict get $analyses $ota] [dict get $noise::devices sampled $ota]]
        set thermal [dict get $density thermal]
        lappend lines [format "%s_en_nv = %.6g" $ota [expr {1e9 * $thermal}]]
        lappend lines [format "%s_flicker_nv = %.6g" $ota [expr {1e9 * [dict get $density flicker]}]]
        lappend lines [format "%s_rinject_kohm = %.6g" $ota [expr {1e-3 * [noise::source_resistance $thermal]}]]
    }
    return [join $lines "\n"]
}

proc sources::write_deck {path root header netlist} {
    variable holds
    variable frequency
    set channel [open $path w]
    puts $channel "CORBI noise sources: held-phase .noise of each ota, referred to its injected source"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $root/benches/fixture.spice"
    puts $channel ".param phase1=1 tap=0"
    puts $channel ".include $root/benches/noise_check_held.spice"
    puts $channel "vsize1 nref1 0 dc 0 ac 1"
    puts $channel "vsize2 nref2 0 dc 0 ac 1"
    puts $channel ".option sparse"
    puts $channel ".control"
    dict for {ota hold} $holds {
        dict with hold {}
        puts $channel "alterparam phase1 = $phase"
        puts $channel "reset"
        puts $channel "noise v($node) $source lin 1 $frequency $frequency 1"
        puts $channel "setplot noise1"
        puts $channel "echo \"analysis $ota\""
        puts $channel "print all"
        puts $channel "destroy all"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc sources::bench {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) noise_sources.sp]
    set log [file join $env(SIGNOFF_DIR) noise_sources.log]
    write_deck $deck [pwd] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    noise::simulate $deck $log
    puts [report $log]
}

# --at arguments for both sides of the cross-check, in V/rtHz
proc sources::at_arguments {path} {
    if {![file readable $path]} {
        error "summary $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set arguments {}
    foreach {ota parameter} {ota1 en1 ota2 en2} {
        if {![regexp "(?:^|\[\\s,:\])${ota}_en_nv=(\\S+?),?(?:\\s|$)" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "no source size for $ota in $path"
        }
        lappend arguments --at [format "%s=%.5g" $parameter [expr {1e-9 * $value}]]
    }
    return [join $arguments " "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] == 2 && [lindex $argv 0] eq "at"} {
            puts [sources::at_arguments [lindex $argv 1]]
        } elseif {[llength $argv] == 0} {
            sources::bench
        } else {
            error "usage: noise_sources.tcl ?at SUMMARY?"
        }
    } message]} {
        puts stderr "noise_sources: $message"
        exit 1
    }
}
