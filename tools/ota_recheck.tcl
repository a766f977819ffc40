#!/usr/bin/env tclsh
# usage: tclsh tools/ota_recheck.tcl

namespace eval recheck {
    variable corners {tt ss_cold ff_hot}
    variable temperatures {-40 27 125}
    variable gain_limit 65.0
    variable margin_limit 60.0
    variable designs {
        nominal     "Cc 18 units, output stage L = 1 um, tail 50 uA"
        cc_minus    "Cc scaled by 0.889 (16 units)"
        cc_plus     "Cc scaled by 1.111 (20 units)"
        l_out_minus "output stage L = 0.75 um, same W/L"
        l_out_plus  "output stage L = 1.5 um, same W/L"
        tail_minus  "tail current scaled by 0.8"
        tail_plus   "tail current scaled by 1.2"
    }
}

# dict design -> {gain_db g ugf_mhz u pm_deg p} from one run log
proc recheck::read_log {path} {
    variable designs
    if {![file readable $path]} {
        error "ota_recheck: run log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach {match name design value} [regexp -all -inline -line \
            {^(gain_db|ugf_mhz|pm_deg)_([a-z_]+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "ota_recheck: $path gives ${name}_$design as '$value', not a number"
        }
        dict set figures $design $name $value
    }
    foreach {design description} $designs {
        foreach name {gain_db ugf_mhz pm_deg} {
            if {![dict exists $figures $design $name]} {
                error "ota_recheck: $path has no ${name}_$design"
            }
        }
    }
    return $figures
}

# lowest value of a figure over points {corner temp figures}, with where it fell
proc recheck::worst {points design name} {
    set lowest {}
    foreach point $points {
        lassign $point corner temp figures
        set value [dict get $figures $design $name]
        if {$lowest eq "" || $value < [lindex $lowest 0]} {
            set lowest [list $value $corner $temp]
        }
    }
    if {$lowest eq ""} {
        error "ota_recheck: no points for $design"
    }
    return $lowest
}

proc recheck::find {points corner temp} {
    foreach point $points {
        if {[lindex $point 0] eq $corner && [lindex $point 1] == $temp} {
            return [lindex $point 2]
        }
    }
    error "ota_recheck: no point at $corner, $temp C"
}

proc recheck::write_csv {path points} {
    variable designs
    set channel [open $path w]
    puts $channel "design,corner,temp_c,gain_db,ugf_mhz,pm_deg"
    foreach {design description} $designs {
        foreach point $points {
            lassign $point corner temp figures
            puts $channel [format "%s,%s,%g,%.1f,%.1f,%.1f" $design $corner $temp \
                [dict get $figures $design gain_db] [dict get $figures $design ugf_mhz] \
                [dict get $figures $design pm_deg]]
        }
    }
    close $channel
}

proc recheck::write_rst {path points} {
    variable designs
    variable gain_limit
    variable margin_limit

    set rows {}
    foreach {design description} $designs {
        lassign [worst $points $design gain_db] gain gainCorner gainTemp
        lassign [worst $points $design pm_deg] margin marginCorner marginTemp
        set slow [dict get [find $points ss_cold 125] $design ugf_mhz]
        set result [expr {$gain >= $gain_limit && $margin >= $margin_limit ? "pass" : "fail"}]
        lappend rows [list $description [format %.1f $gain] "$gainCorner, $gainTemp C" \
            [format %.1f $margin] "$marginCorner, $marginTemp C" [format %.1f $slow] $result]
    }
    set header {design {lowest gain (dB)} where {lowest margin (deg)} where {UGF, ss at 125 C (MHz)} result}

    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set format [join [lmap width $widths {string cat %- $width s}] " "]

    set channel [open $path w]
    puts $channel "OTA re-check against Cc, output-stage length and first-stage current"
    puts $channel [string repeat = 69]
    puts $channel ""
    puts $channel "Made by ``make ota-recheck`` from the ota_recheck bench on the schematic, at tt, ss_cold"
    puts $channel "and ff_hot, each at -40, 27 and 125 C, with the open-loop margin in the 3.0 pF load."
    puts $channel "A design passes with at least $gain_limit dB of gain and $margin_limit degrees of margin at every point."
    puts $channel "Every point is in ota_recheck.csv."
    puts $channel ""
    puts $channel $rule
    puts $channel [string trimright [format $format {*}$header]]
    puts $channel $rule
    foreach row $rows {
        puts $channel [string trimright [format $format {*}$row]]
    }
    puts $channel $rule
    close $channel
}

proc recheck::main {} {
    variable corners
    variable temperatures

    set points {}
    foreach corner $corners {
        set at temp=[join $temperatures ,]
        if {[catch {exec signoff sim -j 2 signoff/corbi.toml ota_recheck --corner $corner --at $at 2>@1} output]} {
            error "ota_recheck: simulation failed at $corner\n$output"
        }
        foreach temp $temperatures {
            set log build/signoff/corbi.sim.ota_recheck/spec/ota_recheck/${corner}_temp_$temp.0/run.log
            lappend points [list $corner $temp [read_log $log]]
        }
    }

    file mkdir doc/tables
    write_csv doc/tables/ota_recheck.csv $points
    write_rst doc/tables/ota_recheck.rst $points
    puts "wrote doc/tables/ota_recheck.rst and doc/tables/ota_recheck.csv"
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch recheck::main message]} {
        puts stderr $message
        exit 1
    }
}
