package require Tcl 8.6
package require json

namespace eval spice_netlist {
    variable supply_pins {VGND vss VNB vss VPWR vdd VPB vdd}
}

proc spice_netlist::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# pin order of every subcircuit in a spice library, continuation lines joined
proc spice_netlist::kit_pin_orders {text} {
    set orders [dict create]
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set names {}
            foreach pin $pins {
                if {[string first = $pin] >= 0} break
                lappend names $pin
            }
            dict set orders $name $names
        }
    }
    return $orders
}

# yosys numbers nets from 2 and writes constants as the strings 0, 1, x and z
proc spice_netlist::net_name {bit names} {
    if {![string is integer -strict $bit] || $bit < 2} {
        error "constant '$bit' reaches a cell pin, so tie cells are missing from the netlist"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return "n$bit"
}

# readable names for nets that yosys kept, ports first
proc spice_netlist::net_names {module} {
    set names [dict create]
    foreach {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            if {[llength $bits] == 1} {
                dict set names $bit $port
            } else {
                dict set names $bit "${port}_$index"
            }
            incr index
        }
    }
    foreach {net info} [dict get $module netnames] {
        if {[dict exists $info hide_name] && [dict get $info hide_name]} continue
        set clean [regsub -all {[^A-Za-z0-9_]} $net _]
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            if {[string is integer -strict $bit] && ![dict exists $names $bit]} {
                if {[llength $bits] == 1} {
                    dict set names $bit $clean
                } else {
                    dict set names $bit "${clean}_$index"
                }
            }
            incr index
        }
    }
    return $names
}

proc spice_netlist::write {json_text kit_text top} {
    variable supply_pins
    if {[catch {::json::json2dict $json_text} design]} {
        error "netlist is not valid json: $design"
    }
    if {![dict exists $design modules $top]} {
        error "netlist has no module $top"
    }
    set module [dict get $design modules $top]
    set orders [kit_pin_orders $kit_text]
    set names [net_names $module]

    set ports [dict keys [dict get $module ports]]
    set lines [list ".subckt $top [join $ports] vdd vss"]
    set count 0
    foreach {cell info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $orders $type]} {
            error "cell $type has no subcircuit in the kit netlist"
        }
        set connections [dict get $info connections]
        set nets {}
        foreach pin [dict get $orders $type] {
            if {[dict exists $supply_pins $pin]} {
                lappend nets [dict get $supply_pins $pin]
            } elseif {[dict exists $connections $pin]} {
                set bits [dict get $connections $pin]
                if {[llength $bits] != 1} {
                    error "pin $pin of $type carries [llength $bits] bits"
                }
                lappend nets [net_name [lindex $bits 0] $names]
            } else {
                error "pin $pin of $type is not connected in the netlist"
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $orders $type]} {
                error "pin $pin of $type is not a pin of the kit subcircuit"
            }
        }
        incr count
        lappend lines "x$count [join $nets] $type"
    }
    if {$count == 0} {
        error "module $top has no cells"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

proc spice_netlist::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: spice_netlist.tcl NETLIST.json KIT.spice OUT.spice"
    }
    lassign $arguments json_path kit_path out_path
    set text [write [read_text $json_path] [read_text $kit_path] testctl]
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spice_netlist::main $::argv} message]} {
        puts stderr "spice_netlist: $message"
        exit 1
    }
}
