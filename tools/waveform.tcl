# sampled-waveform measurements shared by the bench post scripts

namespace eval waveform {}

# read an ngspice wrdata file into a dict of column lists
# wrdata writes a time column before every vector, so only the first one is kept
proc waveform::read_columns {path names} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set width [expr {2 * [llength $names]}]
    set channel [open $path r]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel

    set result [dict create time {}]
    foreach name $names {
        dict set result $name {}
    }
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number has a field that is not a number: $field"
            }
        }
        dict lappend result time [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend result $name [lindex $fields $index]
            incr index 2
        }
    }
    if {[llength [dict get $result time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $result
}

# times at which values cross level in one direction (rise or fall)
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous < $level && $value >= $level}]
        } else {
            set hit [expr {$previous > $level && $value <= $level}]
        }
        if {$hit} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# linear interpolation of a waveform at the given instants
proc waveform::sample {times values instants} {
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    set index 0
    foreach instant $instants {
        if {$instant < $first || $instant > $last} {
            error "instant $instant lies outside the waveform ($first to $last)"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# value at the last time point at or before each instant, for instants in rising order
proc waveform::sample_before {times values instants} {
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    set index 0
    foreach instant $instants {
        if {$instant < $first || $instant > $last} {
            error "instant $instant lies outside the waveform ($first to $last)"
        }
        while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] <= $instant} {
            incr index
        }
        lappend result [lindex $values $index]
    }
    return $result
}

# highest value of one column; a column that never rises above 0.5 V is no logic signal
proc waveform::top {wave name} {
    set high 0.0
    foreach value [dict get $wave $name] {
        set high [expr {max($high, $value)}]
    }
    if {$high < 0.5} {
        error "$name never rises above 0.5 V"
    }
    return $high
}

# read edges inside [start, stop), exactly count of them
proc waveform::window_edges {edges start stop count} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge < $stop} {
            lappend inside $edge
        }
    }
    if {[llength $inside] != $count} {
        error "found [llength $inside] read edges between $start and $stop s, expected $count"
    }
    return $inside
}

# amplitude of dft bin k of a coherent record
proc waveform::amplitude {samples bin} {
    set count [llength $samples]
    if {$bin < 1 || 2 * $bin >= $count} {
        error "bin $bin does not fit a record of $count samples"
    }
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {2.0 * $pi * $bin * $index / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

proc waveform::mean {samples} {
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $samples]}]
}

# harmonic distortion in dBc, harmonics folded about nyquist
proc waveform::thd_dbc {samples bin harmonics} {
    set count [llength $samples]
    set fundamental [waveform::amplitude $samples $bin]
    if {$fundamental <= 0} {
        error "the fundamental at bin $bin is zero"
    }
    set power 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set folded [expr {($order * $bin) % $count}]
        if {$folded > $count / 2} {
            set folded [expr {$count - $folded}]
        }
        if {$folded == 0 || 2 * $folded == $count} {
            continue
        }
        set power [expr {$power + [waveform::amplitude $samples $folded] ** 2}]
    }
    if {$power == 0} {
        error "no harmonic power found"
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# time from an event until the samples stay within tolerance of their final value
# final is the mean of the last tail samples before the next event
proc waveform::settle_time {instants samples event stop tolerance tail} {
    set kept_instants {}
    set kept {}
    foreach instant $instants value $samples {
        if {$instant >= $event && $instant < $stop} {
            lappend kept_instants $instant
            lappend kept $value
        }
    }
    if {[llength $kept] <= $tail} {
        error "too few samples between $event and $stop s to judge settling"
    }
    set final [waveform::mean [lrange $kept end-[expr {$tail - 1}] end]]
    foreach value [lrange $kept end-[expr {$tail - 1}] end] {
        if {abs($value - $final) > $tolerance} {
            error "the output is still moving at $stop s"
        }
    }
    set settled [lindex $kept_instants 0]
    set index 0
    foreach instant $kept_instants value $kept {
        if {abs($value - $final) > $tolerance} {
            set settled [lindex $kept_instants [expr {$index + 1}]]
        }
        incr index
    }
    return [expr {$settled - $event}]
}

proc waveform::db {ratio} {
    if {$ratio <= 0} {
        error "cannot take the logarithm of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc waveform::env_dir {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $env(SIGNOFF_DIR)
}
