# doc/tables/crossings.rst from the logs of make crossings
# usage: tclsh tools/crossings_table.tcl OUTPUT LABEL LOG BENCHES ?LABEL LOG BENCHES ...?
# BENCHES lists, with commas, the benches without a row whose figure lines are reported

namespace eval crossings {}

# rows as signoff sim prints them, and the figure lines of the named benches that have no row
proc crossings::read_log {path benches} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set figures {}
    foreach line [split $text \n] {
        if {[string match "row *" $line]} {
            set pattern {^row ([a-z0-9_]+), (met|missed) on the ([a-z ]+): ([-+0-9.eE]+) ?([^ (]*) \(([^)]*)\) at ([^;]+)}
            if {![regexp $pattern $line -> name status netlist value unit limit where]} {
                error "$path: cannot read the row line '$line'"
            }
            lappend rows [list $name $status $value $unit $limit [string trim $where]]
        } elseif {[regexp {^([a-z0-9_]+) ([^:]+): (.+)$} $line -> bench where values]
                && $bench in $benches} {
            if {![regexp {^[a-z0-9_]+=[-+0-9.eE]+(, [a-z0-9_]+=[-+0-9.eE]+)*$} $values]} {
                error "$path: $bench did not print its figures: $values"
            }
            lappend figures [list $bench [string trim $where] [string map {", " " "} $values]]
        }
    }
    if {[llength $rows] == 0 && [llength $figures] == 0} {
        error "$path: no row and no bench figures"
    }
    list $rows $figures
}

proc crossings::write_table {output runs} {
    set lines {}
    lappend lines "Crossings" "=========" ""
    lappend lines "Made by ``make crossings``: each block's shortest bench once at each crossing, with" \
        "no mismatch sample, on the extracted ota and sc_network, and the whole filter on the extracted" \
        "core, as signoff/corbi.toml simulates them, and the switch sweep on the schematic, since it" \
        "probes the switches' devices by name." \
        "A row's figure is its worst over the temperatures the row names." ""
    foreach {label path benches} $runs {
        lassign [read_log $path [split $benches ,]] rows figures
        lappend lines $label [string repeat - [string length $label]] ""
        if {[llength $rows] > 0} {
            lappend lines ".. list-table::" "   :header-rows: 1" "" \
                "   * - row" "     - worst" "     - limit" "     - where" "     - status"
            foreach row $rows {
                lassign $row name status value unit limit where
                lappend lines "   * - $name" "     - [string trim "$value $unit"]" "     - $limit" "     - $where" "     - $status"
            }
            lappend lines ""
        }
        foreach figure $figures {
            lassign $figure bench where values
            lappend lines "$bench at $where: ``$values``" ""
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc crossings::main {arguments} {
    if {[llength $arguments] < 4 || [llength $arguments] % 3 != 1} {
        error "usage: crossings_table.tcl OUTPUT LABEL LOG BENCHES ?LABEL LOG BENCHES ...?"
    }
    write_table [lindex $arguments 0] [lrange $arguments 1 end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings_table: $message"
        exit 1
    }
}
