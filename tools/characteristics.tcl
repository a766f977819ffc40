# electrical characteristics of the datasheet from a signoff run's values, as an rst table
# usage: tclsh tools/characteristics.tcl VALUES_CSV RUN_LABEL LIMITS_TOML... > doc/tables/characteristics.rst

namespace eval characteristics {
    # what each bench simulates; signoff calls a run schematic whenever any block in it is
    variable sources {
        ota_ac      "transistors, extracted ota"
        ota_stb     "transistors, extracted ota and sc_network"
        offset      "transistors, extracted ota"
        filter      "transistors, extracted core"
        thd         "transistors, extracted core"
        startup     "transistors, extracted core"
        supply      "transistors, extracted core"
        chip        "transistors, extracted core"
        noise       "estimate, extracted ota and sc_network"
        testpath    "transistors, schematic"
        buffer_stb  "transistors, schematic"
        testctl_alone "transistors, schematic"
        powerup     "transistors, schematic"
        powerdown   "transistors, extracted core"
        wakeup      "transistors, extracted core"
        rnm         "model, parameters from the extracted ota and core"
        model       "model against transistors, extracted core"
        clkgen      "transistors, schematic clkgen, extracted sc_network"
        clkgen_pulse "transistors, schematic clkgen, extracted sc_network"
        logic       "RTL and model"
        reset       "RTL"
        flow        "routed layout"
    }
}

proc characteristics::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name, figure, about, min, max and unit of every [[spec]] block
proc characteristics::rows {text} {
    set rows {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} {
                dict set rows [dict get $current name] $current
            }
            set current {}
            set inSpec [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inSpec] || !$inSpec} {
            continue
        }
        if {[regexp {^(name|figure|about|unit)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "garbled limit: $line"
            }
            dict set current $key $value
        }
    }
    if {[dict exists $current name]} {
        dict set rows [dict get $current name] $current
    }
    return $rows
}

# row -> list of {where value unit netlist}, in the csv's order
proc characteristics::values {text} {
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "not a values file: [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        # the where field may hold commas (tt, sigma of 30 samples)
        set fields [split [string trim $line] ,]
        if {[llength $fields] < 5} {
            error "garbled line: $line"
        }
        set row [lindex $fields 0]
        set where [string trim [join [lrange $fields 1 end-3] ,]]
        lassign [lrange $fields end-2 end] value unit netlist
        if {![string is double -strict $value]} {
            error "no number in line: $line"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        error "no values"
    }
    return $values
}

# least, typical and greatest of one row; typical is the plain tt run or tt at 27 C, and where a
# row prints several figures there, the worst of them by the row's limits
proc characteristics::spread {entries {row {}}} {
    set least {}
    set greatest {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$least eq {} || $value < $least} {
            set least $value
        }
        if {$greatest eq {} || $value > $greatest} {
            set greatest $value
        }
        if {$where eq "tt" || $where eq "tt temp=27"} {
            if {$typical eq {} || [worse $value $typical $row]} {
                set typical $value
            }
        }
    }
    list $least $typical $greatest
}

proc characteristics::worse {value than row} {
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
        return [expr {abs($value - $middle) > abs($than - $middle)}]
    }
    if {$low} {
        return [expr {$value < $than}]
    }
    if {$high} {
        return [expr {$value > $than}]
    }
    return 0
}

proc characteristics::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    join $parts ", "
}

proc characteristics::source {row} {
    variable sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} {
        error "no source is known for bench $bench"
    }
    dict get $sources $bench
}

proc characteristics::number {value} {
    if {$value eq {}} {
        return "-"
    }
    format %.5g $value
}

proc characteristics::table {values rows label} {
    set out {}
    lappend out ".. list-table::" "   :header-rows: 1" ""
    foreach heading {parameter min typ max unit limit simulated} {
        lappend out [expr {$heading eq "parameter" ? "   * - $heading" : "     - $heading"}]
    }
    dict for {name entries} $values {
        if {![dict exists $rows $name]} {
            error "row $name is in no limits file"
        }
        set row [dict get $rows $name]
        lassign [spread $entries $row] least typical greatest
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend out "   * - $about" "     - [number $least]" "     - [number $typical]" \
            "     - [number $greatest]" "     - $unit" "     - [limit $row]" "     - [source $row]"
    }
    lappend out "" "Values from $label."
    join $out \n
}

proc characteristics::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh tools/characteristics.tcl VALUES_CSV RUN_LABEL LIMITS_TOML..."
    }
    set values [values [read_text [lindex $arguments 0]]]
    set rows {}
    foreach path [lrange $arguments 2 end] {
        set rows [dict merge $rows [rows [read_text $path]]]
    }
    puts [table $values $rows [lindex $arguments 1]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {characteristics::main $argv} message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
}
