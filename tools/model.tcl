# the real-number model of the biquad: its parameter file, its runs in Icarus and their figures

source [file join [file dirname [file normalize [info script]]] bench_figures.tcl]
source [file join [file dirname [file normalize [info script]]] filter_coefficients.tcl]
source [file join [file dirname [file normalize [info script]]] sc_network_parts.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # nets of the model in the order of its parameter names; vcm stands for every fixed net
    variable nets {vcm vin v1 vout left1 left2 left4 left5 left6 right2 right14 right56 x1 x2}

    # nets that are part of a virtual ground or float in some phase; the model reads their pairs
    variable inner {left2 right2 right14 right56 x1 x2}

    # fixed nets of the core, which the model takes as vcm
    variable fixed {0 vss vdd vcm p1 p1b p1e p2 p2b p2e ib1 ib2}

    # what holds each net in each phase, as in model/biquad.sv
    variable roles {
        p1 {
            vcm fixed vin input v1 output1 vout output2 left1 input left2 input left4 output2
            left5 output1 left6 output2 right2 ground2 right14 fixed right56 ground2
            x1 ground1 x2 ground2
        }
        p2 {
            vcm fixed vin input v1 output1 vout output2 left1 fixed left2 floating left4 fixed
            left5 fixed left6 fixed right2 floating right14 ground1 right56 fixed
            x1 ground1 x2 ground2
        }
    }

    # kit figures of one 5 um x 5 um cap_mim_m3_1 unit at typical: 2 fF/um^2 on a side grown by 0.15 um
    variable unit_nominal_f [expr {2e-15 * 5.15 * 5.15}]

    # the time each loop has to settle in the nominal parameters: the plan's least phase width
    variable phase_floor_s 55e-9

    # pins of the ota subcircuit and the core's net on each, for each of its two instances
    variable ota_pins {
        1 {inp vcm inn x1 out v1 ibias ib1 vdd vdd vss vss}
        2 {inp vcm inn x2 out vout ibias ib2 vdd vdd vss vss}
    }
}

# a pair of model nets in the order of the nets list
proc model::pair {a b} {
    variable nets
    foreach net [list $a $b] {
        if {$net ni $nets} {
            error "net $net is no net of the model"
        }
    }
    expr {[lsearch -exact $nets $a] < [lsearch -exact $nets $b] ? [list $a $b] : [list $b $a]}
}

proc model::pair_name {pair} {
    return "c_[lindex $pair 0]_[lindex $pair 1]_f"
}

# every pair the model reads: those with a net that is part of a virtual ground or floats
proc model::inner_pairs {} {
    variable nets
    variable inner
    set result {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $nets]} {incr j} {
            set a [lindex $nets $i]
            set b [lindex $nets $j]
            if {$a in $inner || $b in $inner} {
                lappend result [list $a $b]
            }
        }
    }
    return $result
}

# every name the model reads, in the order the files list them
variable model::names [concat [lmap pair [model::inner_pairs] {model::pair_name $pair}] {
    gain1_int_db gain1_hold_db gain2_int_db gain2_hold_db
    ugf1_int_hz ugf1_hold_hz ugf2_int_hz ugf2_hold_hz phase1_s phase2_s
}]

# parameter file: "name value" a line, # starts a comment, every name exactly once
proc model::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "parameter file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel

    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number is not \"name value\": $line"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "$path line $number names an unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path line $number gives $name a second time"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path has no $name"
        }
    }
    return $params
}

proc model::write_params {path params {heading {}}} {
    variable names
    set channel [open $path w]
    foreach line $heading {
        puts $channel "# $line"
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%-20s %.6g" $name [dict get $params $name]]
    }
    close $channel
}

# capacitance parameters from pair capacitances keyed by model::pair, zero where none is given
proc model::capacitance_params {pairs} {
    set params [dict create]
    foreach pair [inner_pairs] {
        dict set params [pair_name $pair] [lookup $pairs $pair]
    }
    return $params
}

# unit counts of the coefficient script on the pairs of network::arrays, an ideal OTA and no parasitics
proc model::nominal {} {
    variable unit_nominal_f
    variable phase_floor_s
    set units [filter::quantise [filter::scale [filter::ideal]]]
    set pairs [dict create]
    foreach {name key top bottom} $network::arrays {
        dict set pairs [pair $top $bottom] [expr {[dict get $units $key] * $unit_nominal_f}]
    }
    set params [capacitance_params $pairs]
    foreach name {gain1_int_db gain1_hold_db gain2_int_db gain2_hold_db} {
        dict set params $name 200
    }
    foreach name {ugf1_int_hz ugf1_hold_hz ugf2_int_hz ugf2_hold_hz} {
        dict set params $name 1e12
    }
    dict set params phase1_s $phase_floor_s
    dict set params phase2_s $phase_floor_s
    return $params
}

# phase1_s and phase2_s from the clkgen bench's printout: window1_ns, in which p1, p1b and p1e
# are all closed, and window2_ns, in which p2e is closed. Each must be printed once and lie
# between 1 ns and half the 125 ns clock period, which also catches a figure in seconds.
proc model::windows {text} {
    set result [dict create]
    foreach {window name} {1 phase1_s 2 phase2_s} {
        set values [regexp -all -line -inline "^\\s*window${window}_ns\\s*=(.*)\$" $text]
        if {[llength $values] == 0} {
            error "the clkgen bench printed no window${window}_ns"
        }
        if {[llength $values] > 2} {
            error "the clkgen bench printed window${window}_ns more than once"
        }
        set value [string trim [lindex $values 1]]
        if {![string is double -strict $value]} {
            error "window${window}_ns reads \"$value\", not a number"
        }
        if {!($value >= 1 && $value < 62.5)} {
            error "window${window}_ns reads $value ns, outside 1 ns to 62.5 ns"
        }
        dict set result $name [expr {1e-9 * $value}]
    }
    return $result
}

# the model and a testbench compiled into folder
proc model::compile {folder {bench biquad_tb}} {
    variable root
    set target [file join $folder $bench.vvp]
    exec iverilog -g2012 -o $target [file join $root logic timescale.sv] \
        [file join $root model biquad.sv] [file join $root model $bench.sv] 2>@1
    return $target
}

# one record: tones is a list of {frequency amplitude}; returns the CPU time of vvp in seconds
proc model::run {compiled params_path tones stop table {step 2.5} {vcm 0.6} {extra {}}} {
    set tone_path [file rootname $table].tones
    set channel [open $tone_path w]
    foreach tone $tones {
        puts $channel [format "%.9g %.9g" {*}$tone]
    }
    close $channel
    set stop_ns [format %.6f [expr {$stop * 1e9}]]
    if {[catch {exec /usr/bin/time -f "cpu_seconds %U %S" vvp -n $compiled +model_params=$params_path \
            +tones=$tone_path +table=$table +stop_ns=$stop_ns +vcm=$vcm +step_ns=$step {*}$extra 2>@1} output]} {
        error "the model run failed: $output"
    }
    if {[string match "*FATAL*" $output] || [string match "*rror*" $output]} {
        error "the model run failed: $output"
    }
    if {![regexp {cpu_seconds (\S+) (\S+)} $output -> user system]} {
        error "no CPU time from the model run: $output"
    }
    return [expr {$user + $system}]
}

# bin of each tone on a record of count read samples from start to stop; a tone between two
# bins would leak into its neighbours, so each must sit on a whole bin of its own below nyquist
proc model::tone_bins {tones start stop count} {
    set window [expr {$stop - $start}]
    set bins {}
    foreach tone $tones {
        set frequency [lindex $tone 0]
        set exact [expr {$frequency * $window}]
        set bin [expr {int(round($exact))}]
        if {abs($exact - $bin) > 1e-6 * max(1.0, $exact)} {
            error [format "a tone at %g Hz falls between bins of a %g us record" $frequency [expr {$window * 1e6}]]
        }
        if {$bin < 1 || 2 * $bin >= $count} {
            error [format "a tone at %g Hz falls on bin %d, outside a record of %d samples" $frequency $bin $count]
        }
        if {$bin in $bins} {
            error "two tones fall on bin $bin"
        }
        lappend bins $bin
    }
    return $bins
}

# gain of vout over the source at each bin, read at the read edges as figures::filter reads them
proc model::tone_gains {path start stop count bins} {
    set wave [waveform::read_columns $path {phase vout source}]
    set edges [waveform::window_edges [figures::read_edges $wave] $start $stop $count]
    set out [figures::sampled $wave vout $edges]
    set in [figures::sampled $wave source $edges]
    set gains {}
    foreach bin $bins {
        lappend gains [expr {[waveform::amplitude $out $bin] / [waveform::amplitude $in $bin]}]
    }
    return $gains
}

# the filter bench's record: 50 kHz, 500 kHz and 2 MHz, 160 read samples from 5 us
variable model::filter_tones {{50e3 0.05} {500e3 0.05} {2e6 0.05}}
variable model::filter_stop 25.2e-6

proc model::filter_figures {path} {
    variable filter_tones
    lassign [tone_gains $path 5e-6 25e-6 160 [tone_bins $filter_tones 5e-6 25e-6 160]] low mid high
    dict create gain_50k_db [waveform::db $low] gain_500k_db [waveform::db [expr {$mid / $low}]] \
        atten_2m_db [waveform::db [expr {$low / $high}]]
}

# the short record of the model bench: 500 kHz, 2 MHz and 3 MHz, 32 read samples from 5 us
variable model::short_tones {{500e3 0.05} {2e6 0.05} {3e6 0.05}}
variable model::short_names {gain_500k_db gain_2m_db gain_3m_db}
variable model::short_stop 9.2e-6

proc model::short_figures {path} {
    variable short_tones
    variable short_names
    set gains [tone_gains $path 5e-6 9e-6 32 [tone_bins $short_tones 5e-6 9e-6 32]]
    set result [dict create]
    foreach name $short_names gain $gains {
        dict set result $name [waveform::db $gain]
    }
    return $result
}

proc model::net_of {name} {
    variable nets
    variable fixed
    if {$name in $fixed} {
        return vcm
    }
    if {$name ni $nets} {
        error "net $name is no net of the model"
    }
    return $name
}

# lines of one subcircuit of a netlist, from its .subckt line to the line before its .ends
proc model::subckt {netlist name} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            return $lines
        }
        if {$inside} {
            lappend lines $line
        }
    }
    error "$netlist holds no complete $name"
}

# a net of the extracted core as a model net. Every net inside an OTA is taken as vcm, since the
# OTA's own wiring is taken out again and what is left on those nets couples to another block.
proc model::core_net {name} {
    if {[regexp {^xota[12]_} $name]} {
        return vcm
    }
    regexp {^xnetwork_(.+)$} $name -> name
    net_of $name
}

# a wire line as {a b value}
proc model::wire {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
        error "capacitor line is not \"name a b value\": $line"
    }
    lrange $fields 1 3
}

proc model::add {pairsName a b value} {
    upvar 1 $pairsName pairs
    if {$a ne $b} {
        set pair [pair $a $b]
        dict set pairs $pair [expr {[lookup $pairs $pair] + $value}]
    }
}

# capacitance between the model's nets in the extracted core (biquad_core, with the network and
# both OTAs): each MIM unit of an array counts unit_f on its pair and each extracted wire its own
# value, with the fixed nets taken as vcm. The OTAs' block runs already hold the OTA cell's own
# wiring, so the wiring of the netlist's ota subcircuit is taken out once for each instance, and
# the OTAs' own MIM units are left out. The switches' junction and overlap capacitance is not in
# the extraction. Returns the units of each array, each array's capacitance with the wiring in
# parallel, and every pair of nets keyed by model::pair.
proc model::core_capacitance {netlist unit_f {arrays {}}} {
    variable ota_pins
    if {$arrays eq {}} {
        set arrays $network::arrays
    }
    set core [lrange [subckt $netlist biquad_core] 1 end]
    set ota [subckt $netlist ota]
    set pins [lrange [regexp -all -inline {\S+} [lindex $ota 0]] 2 end]
    if {$pins ne {inp inn out ibias vdd vss}} {
        error "the ota subcircuit's pins are $pins, not inp inn out ibias vdd vss"
    }

    set array_of [dict create]
    set units [dict create]
    foreach {name key top bottom} $arrays {
        dict set array_of [pair [net_of $top] [net_of $bottom]] $name
        dict set units $name 0
    }

    set pairs [dict create]
    foreach line $core {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {[*+.]*} [lindex $fields 0]]} {
            continue
        }
        set kind [string toupper [string index [lindex $fields 0] 0]]
        if {$kind eq "X" && [lsearch -exact $fields sky130_fd_pr__cap_mim_m3_1] == 3} {
            set size [lsort [lrange $fields 4 end]]
            if {$size ne {l=5 w=5}} {
                error "MIM device [lindex $fields 0] is not a 5 um x 5 um unit: $size"
            }
            lassign $fields device first second
            if {[regexp {^xota[12]_} $first] || [regexp {^xota[12]_} $second]} {
                continue
            }
            set a [core_net $first]
            set b [core_net $second]
            if {$a eq $b} {
                continue
            }
            set pair [pair $a $b]
            if {![dict exists $array_of $pair]} {
                error "MIM device $device sits between $pair, which is no array"
            }
            dict incr units [dict get $array_of $pair]
            add pairs $a $b $unit_f
        } elseif {$kind eq "C"} {
            lassign [wire $line] a b value
            add pairs [core_net $a] [core_net $b] $value
        }
    }

    # the OTA cell's own wiring, once for each instance
    set own [dict create]
    dict for {instance nets} $ota_pins {
        foreach line [lrange $ota 1 end] {
            if {![string match -nocase {c*} [string trim $line]]} {
                continue
            }
            lassign [wire $line] a b value
            set a [net_of [expr {[dict exists $nets $a] ? [dict get $nets $a] : "vcm"}]]
            set b [net_of [expr {[dict exists $nets $b] ? [dict get $nets $b] : "vcm"}]]
            add own $a $b $value
        }
    }
    dict for {pair value} $own {
        set left [expr {[lookup $pairs $pair] - $value}]
        if {$left < 0} {
            error [format "the ota's own wiring between %s and %s (%g) exceeds the core's (%g)" \
                {*}$pair $value [lookup $pairs $pair]]
        }
        dict set pairs $pair $left
    }

    set capacitance [dict create]
    dict for {pair name} $array_of {
        if {[dict get $units $name] == 0} {
            error "$netlist has no unit of array $name"
        }
        dict set capacitance $name [dict get $pairs $pair]
    }
    dict create units $units arrays $capacitance pairs $pairs
}

# gap between the model's gain and the transistors' gain, in dB
proc model::agreement {model transistors} {
    expr {abs($model - $transistors)}
}

proc model::lookup {table key} {
    expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}
}

proc model::series {a b} {
    expr {$a * $b / ($a + $b)}
}

# nets that play a role in a phase
proc model::nets_of {phase role} {
    variable roles
    set result {}
    dict for {net what} [dict get $roles $phase] {
        if {$what eq $role} {
            lappend result $net
        }
    }
    return $result
}

# capacitance between two sets of nets
proc model::between {pairs first second} {
    set sum 0.0
    dict for {pair value} $pairs {
        lassign $pair a b
        if {($a in $first && $b in $second) || ($b in $first && $a in $second)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# K6 as sc_ratio measures it: the capacitance from OTA 2's output side to its virtual ground in
# held p1 over that in held p2, less one
proc model::k6_held {pairs} {
    set held [between $pairs [nets_of p2 output2] [nets_of p2 ground2]]
    if {!($held > 0)} {
        error "no capacitance between vout and x2"
    }
    expr {[between $pairs [nets_of p1 output2] [nets_of p1 ground2]] / $held - 1}
}

# capacitance each OTA drives in each phase: everything on its output nets but its virtual
# ground, the wire outside the cells, and its feedback in series with the rest of its virtual
# ground; in p2 OTA 2 also carries the adc
proc model::phase_loads {pairs outside adc} {
    variable nets
    set loads [dict create]
    foreach {name ota output phase} {1_int 1 v1 p2 1_hold 1 v1 p1 2_int 2 vout p1 2_hold 2 vout p2} {
        set drive [nets_of $phase output$ota]
        set ground [nets_of $phase ground$ota]
        set others {}
        foreach net $nets {
            if {$net ni $drive && $net ni $ground} {
                lappend others $net
            }
        }
        set load [expr {[between $pairs $drive $others] + [dict get $outside $output]
            + [series [between $pairs $drive $ground] [between $pairs $ground $others]]}]
        if {$name eq "2_hold"} {
            set load [expr {$load + $adc}]
        }
        dict set loads $name $load
    }
    return $loads
}
