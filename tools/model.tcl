# the real-number model of the biquad: its parameter file, its runs in Icarus and their figures

source [file join [file dirname [file normalize [info script]]] bench_figures.tcl]
source [file join [file dirname [file normalize [info script]]] filter_coefficients.tcl]
source [file join [file dirname [file normalize [info script]]] sc_network_parts.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every name the model reads, in the order the files list them
    variable names {
        ca_f cb_f c1_f c2_f c4_f c5_f c6_f cx1_f cx2_f cr14_f cr56_f
        gain1_int_db gain1_hold_db gain2_int_db gain2_hold_db
        ugf1_int_hz ugf1_hold_hz ugf2_int_hz ugf2_hold_hz phase_s
    }

    # kit figures of one 5 um x 5 um cap_mim_m3_1 unit at typical: 2 fF/um^2 on a side grown by 0.15 um
    variable unit_nominal_f [expr {2e-15 * 5.15 * 5.15}]

    # the time each loop has to settle: the plan's least phase width
    variable phase_s 55e-9
}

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
        puts $channel [format "%-14s %.6g" $name [dict get $params $name]]
    }
    close $channel
}

# unit counts of the coefficient script, an ideal OTA and no parasitics
proc model::nominal {} {
    variable unit_nominal_f
    variable phase_s
    set units [filter::quantise [filter::scale [filter::ideal]]]
    set params [dict create]
    foreach {name key} {ca_f CA cb_f CB c1_f N1 c2_f N2 c4_f N4 c5_f N5 c6_f N6} {
        dict set params $name [expr {[dict get $units $key] * $unit_nominal_f}]
    }
    foreach name {cx1_f cx2_f cr14_f cr56_f} {
        dict set params $name 0
    }
    foreach name {gain1_int_db gain1_hold_db gain2_int_db gain2_hold_db} {
        dict set params $name 200
    }
    foreach name {ugf1_int_hz ugf1_hold_hz ugf2_int_hz ugf2_hold_hz} {
        dict set params $name 1e12
    }
    dict set params phase_s $phase_s
    return $params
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

# the filter bench's record: 50 kHz, 500 kHz and 2 MHz at bins 1, 10 and 40 of 160 samples
proc model::filter_figures {path} {
    lassign [tone_gains $path 5e-6 25e-6 160 {1 10 40}] low mid high
    dict create gain_50k_db [waveform::db $low] gain_500k_db [waveform::db [expr {$mid / $low}]] \
        atten_2m_db [waveform::db [expr {$low / $high}]]
}
variable model::filter_tones {{50e3 0.05} {500e3 0.05} {2e6 0.05}}
variable model::filter_stop 25.2e-6

# the short record of the model bench: 500 kHz and 2 MHz at bins 2 and 8 of 32 samples
proc model::short_figures {path} {
    lassign [tone_gains $path 5e-6 9e-6 32 {2 8}] mid high
    dict create gain_500k_db [waveform::db $mid] gain_2m_db [waveform::db $high]
}
variable model::short_tones {{500e3 0.05} {2e6 0.05}}
variable model::short_stop 9.2e-6

# array capacitance from an extracted sc_network: MIM units by net pair, with the wiring
# capacitance in parallel with each array, and the wiring that loads each virtual ground.
# Left out: coupling from the switched plates (left1, left4, left5, left6), vin, v1 and vout to
# any net but their own array's other plate, the clock lines, and the switches' junction and
# overlap capacitance. Wiring between x1 and right14, and between x2 and right56, counts as a load
# in both phases, though it is shorted while its switch is on.
proc model::network_capacitance {netlist unit_f} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set body {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+sc_network\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "$netlist holds no complete sc_network"
    }

    set pairs [dict create]
    foreach {name key top bottom} $network::arrays {
        dict set pairs [lsort [list $top $bottom]] $name
        dict set units $name 0
        dict set wiring $name 0.0
    }
    set wire [dict create]
    foreach line $body {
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
            set pair [lsort [lrange $fields 1 2]]
            if {[lindex $pair 0] eq [lindex $pair 1]} {
                continue
            }
            if {![dict exists $pairs $pair]} {
                error "MIM device [lindex $fields 0] sits between $pair, which is no array"
            }
            dict incr units [dict get $pairs $pair]
        } elseif {$kind eq "C"} {
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                error "capacitor line is not \"name a b value\": $line"
            }
            set pair [lsort [lrange $fields 1 2]]
            dict set wire $pair [expr {[lookup $wire $pair] + [lindex $fields 3]}]
        }
    }
    foreach {name key top bottom} $network::arrays {
        if {[dict get $units $name] == 0} {
            error "$netlist has no unit of array $name"
        }
    }

    set result [dict create]
    foreach {name key top bottom} $network::arrays {
        set pair [lsort [list $top $bottom]]
        dict set result units_$name [dict get $units $name]
        dict set result $name [expr {[dict get $units $name] * $unit_f + [lookup $wire $pair]}]
    }

    # nets that stay at vcm or at a virtual ground in every phase
    set quiet {vss vdd vcm x1 x2 right14 right56}
    foreach {node skip} {x1 {} x2 {} right14 x1 right56 x2} {
        set sum 0.0
        foreach other $quiet {
            if {$other eq $node || $other eq $skip} continue
            set sum [expr {$sum + [lookup $wire [lsort [list $node $other]]]}]
        }
        dict set result quiet_$node $sum
    }

    # everything else on each OTA output is taken as a load to ground
    foreach {node own} {v1 x1 vout x2} {
        set sum 0.0
        dict for {pair value} $wire {
            if {$node in $pair && $own ni $pair && [lindex $pair 0] ne [lindex $pair 1]} {
                set sum [expr {$sum + $value}]
            }
        }
        dict set result load_$node $sum
    }
    return $result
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

# capacitance each OTA drives in each phase: its output net, the arrays hanging on it, and its
# feedback array in series with what else sits on its virtual ground
proc model::phase_loads {params cv1 cvout cadc} {
    dict with params {}
    dict create \
        1_int [expr {$cv1 + [series $ca_f [expr {$cx1_f + $c1_f + $c4_f + $cr14_f}]]}] \
        1_hold [expr {$cv1 + $c5_f + [series $ca_f $cx1_f]}] \
        2_int [expr {$cvout + $c4_f + [series [expr {$cb_f + $c6_f}] [expr {$c2_f + $c5_f + $cx2_f + $cr56_f}]]}] \
        2_hold [expr {$cvout + $cadc + [series $cb_f [expr {$c2_f + $cx2_f}]]}]
}
