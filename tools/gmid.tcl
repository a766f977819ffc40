#!/usr/bin/env tclsh
# usage: tclsh tools/gmid.tcl ?corner?

namespace eval gmid {
    variable width_um 10.0
    variable targets {6 8 10 12 14 16 18 20 22}
    variable devices {
        nfet_01v8     {015 0.15 050 0.5 100 1 200 2 400 4}
        pfet_01v8_lvt {035 0.35 050 0.5 100 1 200 2 400 4}
    }
}

# rows of {vgs id gm gds cgg cgso cgdo}, sorted by vgs
proc gmid::read_sweep {path} {
    if {![file readable $path]} {
        error "gmid: sweep file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string match v-sweep* $line]} {
            continue
        }
        if {[llength $line] != 7} {
            error "gmid: $path line $lineNumber has [llength $line] columns, expected 7"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "gmid: $path line $lineNumber holds '$value', not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 3} {
        error "gmid: $path holds [llength $rows] points, too few to tabulate"
    }
    return [lsort -real -index 0 $rows]
}

# per point: vgs, gm/Id, gm/gds, fT in GHz, Id/W in uA/um
proc gmid::figures {rows widthUm} {
    set points {}
    foreach row $rows {
        lassign $row vgs id gm gds cgg
        set id [expr {abs($id)}]
        if {$id <= 0 || $gds <= 0 || $cgg <= 0} {
            continue
        }
        lappend points [list $vgs [expr {$gm / $id}] [expr {$gm / $gds}] \
            [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}] [expr {$id / $widthUm * 1e6}]]
    }
    return $points
}

# interpolate on the branch above the gm/Id peak, where gm/Id falls with vgs
proc gmid::tabulate {points targets} {
    set peak 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $peak 1]} {
            set peak $i
        }
    }
    set branch [lrange $points $peak end]

    set table {}
    foreach target $targets {
        for {set i 1} {$i < [llength $branch]} {incr i} {
            set upper [lindex $branch [expr {$i - 1}]]
            set lower [lindex $branch $i]
            set high [lindex $upper 1]
            set low [lindex $lower 1]
            if {$target <= $high && $target >= $low && $high > $low} {
                set fraction [expr {($high - $target) / ($high - $low)}]
                set row [list $target]
                foreach column {0 2 3 4} {
                    set a [lindex $upper $column]
                    set b [lindex $lower $column]
                    lappend row [expr {$a + $fraction * ($b - $a)}]
                }
                lappend table $row
                break
            }
        }
    }
    return $table
}

proc gmid::write_table {path device tables} {
    set channel [open $path w]
    puts $channel "device,l_um,gm_id,vgs_v,gm_gds,ft_ghz,id_w_ua_um"
    foreach {lengthUm table} $tables {
        foreach row $table {
            lassign $row target vgs gain ft density
            puts $channel [format "%s,%g,%g,%.3f,%.1f,%.3g,%.3g" \
                $device $lengthUm $target $vgs $gain $ft $density]
        }
    }
    close $channel
}

proc gmid::main {corner} {
    variable devices
    variable targets
    variable width_um

    if {[catch {exec signoff sim -j 2 signoff/corbi.toml gmid --corner $corner 2>@1} output]} {
        error "gmid: simulation failed at $corner\n$output"
    }
    set runDir build/signoff/corbi.sim.gmid/spec/gmid/$corner

    file mkdir doc/tables
    foreach {device lengths} $devices {
        set tables {}
        foreach {tag lengthUm} $lengths {
            set rows [read_sweep $runDir/gmid_${device}_l$tag.txt]
            lappend tables $lengthUm [tabulate [figures $rows $width_um] $targets]
        }
        set path doc/tables/gmid_${device}_$corner.csv
        write_table $path $device $tables
        puts "wrote $path"
    }
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    set corner [expr {[llength $::argv] ? [lindex $::argv 0] : "tt"}]
    if {[catch {gmid::main $corner} message]} {
        puts stderr $message
        exit 1
    }
}
