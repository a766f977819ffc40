# sampled output noise of the biquad at the read edge, an estimate from .noise and kT/C
# usage: tclsh tools/noise_estimate.tcl ?check?   (as the noise or noise_check_held bench, under signoff)
#        tclsh tools/noise_estimate.tcl LOG NETLIST TEMP_C ?check?   (recompute from a finished run)
# check replaces the otas' own noise by the injected sources of benches/noise_check_held.spice, sized
# by --at en1 and en2 (V/rtHz, from bench noise_sources), and leaves out kT/C, to compare with bench noise_check

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable cycles 400
    variable devices {sampled {ota1 {.xota1. .xbias.} ota2 {.xota2. .xbias.}} check {ota1 rinject1 ota2 rinject2}}
}

# unit capacitors of sc_network, counted by the nets on their plates
proc noise::capacitors {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set groups {ca {x1 v1} cb {x2 vout} k1 {right14 left1} k2 {right2 left2} k4 {right14 left4}
        k5 {right56 left5} k6 {right56 left6}}
    set counts [dict create]
    foreach {name nets} $groups {
        dict set counts $name 0
    }
    set inside 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "sc_network"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $fields 0]] eq ".ends"} break
        if {[lsearch -exact $fields sky130_fd_pr__cap_mim_m3_1] != 3} continue
        set plates [lsort [lrange $fields 1 2]]
        foreach {name nets} $groups {
            if {$plates eq [lsort $nets]} {
                dict incr counts $name
            }
        }
    }
    if {!$inside} {
        error "no sc_network subcircuit in $path"
    }
    dict for {name count} $counts {
        if {$count == 0} {
            error "no unit of $name found in $path"
        }
    }
    return $counts
}

# charge variance that a switch leaves on a capacitor when it opens
proc noise::ktc_charge {temp_c capacitance} {
    variable boltzmann
    if {$capacitance <= 0} {
        error "capacitance must be positive, not $capacitance"
    }
    return [expr {$boltzmann * ($temp_c + 273.15) * $capacitance}]
}

proc noise::energy {samples} {
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# one clock cycle of the charge equations, p1 then p2, with every voltage about vcm.
# state holds v1 and vout at the end of the last p2, the x2 noise then (u), and what k2 kept
# when it last opened: x2 and vin at the end of the last p1 and its sampled charge.
# drive holds vin at the end of p1, and the noise of this cycle:
# q14 and q56 are charges into the integrating caps, q2 the charge k2 keeps as p1e opens,
# n1p1 n1p2 (x1) and n2p1 n2p2 (x2) the otas' input noise at the end of each phase.
proc noise::cycle {caps state drive} {
    dict with caps {}
    dict with state {}
    dict with drive {}

    # p1: integrator 1 holds, integrator 2 takes k5 (v1), k6 (vout) and k2 (the change of vin)
    # k2 returns the charge it kept last cycle and keeps a new one, so its noise is a difference
    set v1_p1 [expr {$v1 + (1 + $cp1 / $ca) * ($n1p1 - $n1_last)}]
    set out_p1 [expr {($cb * $out - $k5 * $v1_p1 - $k2 * ($vin_p1 - $vin_last)
        + ($cb + $cp2 + $k2 + $k5 + $k6) * $n2p1 - ($cb + $cp2) * $u - $k2 * $n2_last
        + $q56 + $q2 - $q2_last) / ($cb + $k6)}]

    # p2: integrator 1 takes k1 (vin) and k4 (vout), integrator 2 holds with k2 floating
    set v1_p2 [expr {$v1_p1 + (($ca + $cp1 + $k1 + $k4) * $n1p2 - ($ca + $cp1) * $n1p1
        + $k1 * $vin_p1 + $k4 * $out_p1 + $q14) / $ca}]
    set out_p2 [expr {$out_p1 + (1 + $cp2 / $cb) * ($n2p2 - $n2p1)}]

    dict create v1 $v1_p2 out $out_p2 u $n2p2 n1_last $n1p2 n2_last $n2p1 vin_last $vin_p1 q2_last $q2
}

proc noise::rest {} {
    dict create v1 0.0 out 0.0 u 0.0 n1_last 0.0 n2_last 0.0 vin_last 0.0 q2_last 0.0
}

proc noise::quiet {} {
    dict create vin_p1 0.0 q14 0.0 q56 0.0 q2 0.0 n1p1 0.0 n1p2 0.0 n2p1 0.0 n2p2 0.0
}

# vout at the read edge after a unit impulse of one noise source in cycle 0
proc noise::impulse {caps source} {
    variable cycles
    set names {switch_k14 q14 switch_k56 q56 switch_k2 q2 ota1_p1 n1p1 ota1_p2 n1p2 ota2_p1 n2p1 ota2_p2 n2p2}
    if {![dict exists $names $source]} {
        error "unknown noise source $source"
    }
    set state [rest]
    set result {}
    for {set n 0} {$n < $cycles} {incr n} {
        set drive [quiet]
        if {$n == 0} {
            dict set drive [dict get $names $source] 1.0
        }
        set state [cycle $caps $state $drive]
        lappend result [dict get $state out]
    }
    return $result
}

# gain from vin to vout at the read edge, vin continuous (p1 ends half a period before p2)
proc noise::signal_gain {caps frequency clock} {
    variable cycles
    set pi [expr {acos(-1)}]
    set state [rest]
    set real 0.0
    set imaginary 0.0
    set count 0
    for {set n 0} {$n < 2 * $cycles} {incr n} {
        set drive [quiet]
        dict set drive vin_p1 [expr {sin(2 * $pi * $frequency * ($n - 0.5) / $clock)}]
        set state [cycle $caps $state $drive]
        if {$n >= $cycles} {
            set angle [expr {2 * $pi * $frequency * $n / $clock}]
            set real [expr {$real + [dict get $state out] * cos($angle)}]
            set imaginary [expr {$imaginary + [dict get $state out] * sin($angle)}]
            incr count
        }
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# capacitances in farads from unit counts and the unit value; cp1 and cp2 are the x-node parasitics
proc noise::farads {counts unit cp1 cp2} {
    set caps [dict create cp1 $cp1 cp2 $cp2]
    dict for {name count} $counts {
        dict set caps $name [expr {$count * $unit}]
    }
    return $caps
}

# output variance of each source: sampled variance times the energy of its impulse response.
# k14 and k56 are sampled twice a cycle, k2 once, as it floats through p2.
proc noise::budget {caps temp_c ota_variance} {
    set variance [dict create \
        switch_k14 [expr {2 * [ktc_charge $temp_c [expr {[dict get $caps k1] + [dict get $caps k4]}]]}] \
        switch_k56 [expr {2 * [ktc_charge $temp_c [expr {[dict get $caps k5] + [dict get $caps k6]}]]}] \
        switch_k2 [ktc_charge $temp_c [dict get $caps k2]]]
    foreach source {ota1_p1 ota1_p2 ota2_p1 ota2_p2} {
        if {![dict exists $ota_variance $source]} {
            error "no ota noise for $source"
        }
        dict set variance $source [dict get $ota_variance $source]
    }
    set result [dict create]
    dict for {source value} $variance {
        dict set result $source [expr {$value * [energy [impulse $caps $source]]}]
    }
    return $result
}

# integrated noise of each device from ngspice's noise2 plot, for each labelled analysis
# lines: "analysis NAME" then "onoise_total.DEVICE = VALUE" (mosfets) or "onoise_total_DEVICE = VALUE";
# a device's parts (DEVICE.id, DEVICE_thermal) are dropped, since its own line holds their sum
proc noise::parse_log {path} {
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
        if {$label eq ""} continue
        if {[regexp {^onoise_total[._](\S+) = (\S+)$} $line -> device value]} {
            if {![string is double -strict $value]} {
                error "$path: $device has a value that is not a number: $value"
            }
            dict set result $label $device $value
        }
    }
    if {[dict size $result] == 0} {
        error "no labelled analysis in $path"
    }

    dict for {label devices} $result {
        dict set result $label [whole_devices $devices]
    }
    return $result
}

# drop each entry whose name, cut at a dot or underscore, is already a device of its own
proc noise::whole_devices {devices} {
    set kept [dict create]
    dict for {device value} $devices {
        set part 0
        foreach index [regexp -all -indices -inline {[._]} $device] {
            if {[dict exists $devices [string range $device 0 [lindex $index 0]-1]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set kept $device $value
        }
    }
    return $kept
}

# resistor whose thermal noise at 27 C has the given density in V/rtHz
proc noise::source_resistance {density} {
    variable boltzmann
    if {![string is double -strict $density] || $density <= 0} {
        error "source density must be a positive number, not $density"
    }
    return [expr {$density ** 2 / (4 * $boltzmann * 300.15)}]
}

# rms sum of the devices whose names hold one of the patterns
proc noise::group_variance {devices patterns} {
    set sum 0.0
    set found 0
    dict for {device value} $devices {
        foreach pattern $patterns {
            if {[string first $pattern [string tolower $device]] >= 0} {
                set sum [expr {$sum + $value * $value}]
                incr found
                break
            }
        }
    }
    if {$found == 0} {
        error "no device matches $patterns"
    }
    return $sum
}

# the otas' own noise at their inputs in each held phase, and the x-node parasitic from the
# ratio of output to input noise in the hold phase, where only the feedback cap loads x
proc noise::ota_noise {analyses counts unit {mode sampled}} {
    variable devices
    foreach label {x1_p1 v1_p1 x1_p2 x2_p1 x2_p2 vout_p2} {
        if {![dict exists $analyses $label]} {
            error "analysis $label is missing from the noise log"
        }
    }
    set ota1 [dict get $devices $mode ota1]
    set ota2 [dict get $devices $mode ota2]
    set variance [dict create \
        ota1_p1 [group_variance [dict get $analyses x1_p1] $ota1] \
        ota1_p2 [group_variance [dict get $analyses x1_p2] $ota1] \
        ota2_p1 [group_variance [dict get $analyses x2_p1] $ota2] \
        ota2_p2 [group_variance [dict get $analyses x2_p2] $ota2]]

    set ca [expr {[dict get $counts ca] * $unit}]
    set cb [expr {[dict get $counts cb] * $unit}]
    set gain1 [expr {sqrt([group_variance [dict get $analyses v1_p1] $ota1] / [dict get $variance ota1_p1])}]
    set gain2 [expr {sqrt([group_variance [dict get $analyses vout_p2] $ota2] / [dict get $variance ota2_p2])}]
    dict set variance cp1 [expr {max(0.0, ($gain1 - 1) * $ca)}]
    dict set variance cp2 [expr {max(0.0, ($gain2 - 1) * $cb)}]
    return $variance
}

proc noise::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc noise::report {log netlist temp_c unit {mode sampled}} {
    set counts [capacitors $netlist]
    set ota [ota_noise [parse_log $log] $counts $unit $mode]
    set caps [farads $counts $unit [dict get $ota cp1] [dict get $ota cp2]]
    set parts [budget $caps $temp_c $ota]

    if {$mode eq "check"} {
        set parts [dict remove $parts switch_k14 switch_k56 switch_k2]
        puts "estimate for the injected sources alone, without kT/C, to compare with bench noise_check"
    } else {
        puts "estimate of the sampled output noise at the read edge (kT/C and held-phase .noise), not a noise simulation"
    }
    puts [format "unit capacitor %.2f fF, x1 parasitic %.0f fF, x2 parasitic %.0f fF" \
        [expr {$unit * 1e15}] [expr {[dict get $caps cp1] * 1e15}] [expr {[dict get $caps cp2] * 1e15}]]
    set total 0.0
    foreach source [dict keys $parts] {
        set value [dict get $parts $source]
        set total [expr {$total + $value}]
        emit ${source}_uvrms [expr {1e6 * sqrt($value)}]
    }
    emit out_noise_uvrms [expr {1e6 * sqrt($total)}]
}

# the held leaves in each phase, with .noise read at both otas' inputs and outputs
proc noise::write_deck {path root header netlist {mode sampled} {resistors {}}} {
    set channel [open $path w]
    puts $channel "CORBI noise: held-phase .noise of each ota and the unit capacitor"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $root/benches/fixture.spice"
    puts $channel ".param phase1=1 tap=0"
    if {$mode eq "check"} {
        puts $channel ".include $root/benches/noise_check_held.spice"
        foreach index {1 2} resistance $resistors {
            puts $channel [format "rinject%d nref%d 0 %.6g" $index $index $resistance]
        }
    } else {
        puts $channel ".include $root/benches/held.spice"
        puts $channel "vtie1 inn1 x1 0"
        puts $channel "vtie2 inn2 x2 0"
    }
    puts $channel "vunit unit_top 0 dc 0 ac 1"
    puts $channel "xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    puts $channel ".option sparse"
    puts $channel ".control"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let unit = mag(i(vunit)) / (2 * pi * 1e6)"
    puts $channel "echo \"unit_capacitor = \$&unit\""
    puts $channel "destroy all"
    foreach {phase tag} {1 p1 0 p2} {
        puts $channel "alterparam phase1 = $phase"
        puts $channel "reset"
        puts $channel "alter vvcm acmag = 1"
        foreach node {x1 v1 x2 vout} {
            puts $channel "noise v($node) vvcm dec 20 10 1g 1"
            puts $channel "setplot noise2"
            puts $channel "echo \"analysis ${node}_$tag\""
            puts $channel "print all"
            puts $channel "destroy all"
        }
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc noise::unit_from_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^unit_capacitor = (\S+)$} $text -> unit] || ![string is double -strict $unit]
            || $unit <= 0} {
        error "no unit capacitor in $path"
    }
    return $unit
}

# ngspice's notes on stderr would land inside the printed vectors, so stderr gets its own file
proc noise::simulate {deck log} {
    set messages [file rootname $log].err
    if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
        error "ngspice failed on $deck: $message"
    }
    foreach path [list $log $messages] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp -line -nocase {^error.*$} $text line]} {
            error "ngspice reported: $line"
        }
    }
}

proc noise::bench {{mode sampled}} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set resistors {}
    if {$mode eq "check"} {
        foreach name {EN1 EN2} {
            if {![info exists env(SIGNOFF_$name)]} {
                error "[string tolower $name] is not set: size the sources with make noise-check"
            }
            lappend resistors [source_resistance $env(SIGNOFF_$name)]
        }
        puts [format "injected sources %.4g and %.4g V/rtHz, rinject1 %.4g ohm, rinject2 %.4g ohm" \
            $env(SIGNOFF_EN1) $env(SIGNOFF_EN2) {*}$resistors]
    }
    set root [pwd]
    set dir $env(SIGNOFF_DIR)
    set deck [file join $dir noise_held.sp]
    set log [file join $dir noise_held.log]
    write_deck $deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $mode $resistors
    simulate $deck $log
    report $log $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP) [unit_from_log $log] $mode
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set mode sampled
        if {[lindex $argv end] eq "check"} {
            set mode check
            set argv [lrange $argv 0 end-1]
        }
        if {[llength $argv] == 3} {
            lassign $argv log netlist temp
            noise::report $log $netlist $temp [noise::unit_from_log $log] $mode
        } elseif {[llength $argv] == 0} {
            noise::bench $mode
        } else {
            error "usage: noise_estimate.tcl ?LOG NETLIST TEMP_C? ?check?"
        }
    } message]} {
        puts stderr "noise_estimate: $message"
        exit 1
    }
}
