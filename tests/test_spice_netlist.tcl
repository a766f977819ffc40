package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root logic spice_netlist.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [spice_netlist::read_text [file join $::cases $name]]
}

proc netlist {json} {
    return [spice_netlist::write [case_text $json] [case_text netlist_kit.spice] testctl]
}

test kit-order-1 {pins follow the kit's order, continuation lines joined} -body {
    spice_netlist::kit_pin_orders [case_text netlist_kit.spice]
} -result {sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y} sky130_fd_sc_hd__dfrtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q}}

test write-1 {instances in kit pin order, supplies tied, nets named} -body {
    netlist netlist_good.json
} -result ".subckt testctl clk tm0 tm1 sel_v1 vdd vss
x1 tm0 tm1 vss vss vdd vdd n7 sky130_fd_sc_hd__nand2_1
x2 clk n7 reset_sync_0_ vss vss vdd vdd sel_v1 sky130_fd_sc_hd__dfrtp_1
.ends
"

test write-2 {inputs of a cell swapped in the kit follow the kit} -body {
    set kit [string map {"nand2_1 A B" "nand2_1 B A"} [case_text netlist_kit.spice]]
    set text [spice_netlist::write [case_text netlist_good.json] $kit testctl]
    lindex [split $text \n] 1
} -result "x1 tm1 tm0 vss vss vdd vdd n7 sky130_fd_sc_hd__nand2_1"

test write-3 {a constant on a pin is refused} -body {
    netlist netlist_constant.json
} -returnCodes error -match glob -result "*tie cells are missing*"

test write-4 {a cell that the kit lacks is refused} -body {
    netlist netlist_unknown_cell.json
} -returnCodes error -result "cell sky130_fd_sc_hd__nand2_8 has no subcircuit in the kit netlist"

test write-5 {an unconnected signal pin is refused} -body {
    netlist netlist_open_pin.json
} -returnCodes error -result "pin A of sky130_fd_sc_hd__nand2_1 is not connected in the netlist"

test write-6 {garbled json is refused} -body {
    netlist netlist_garbled.json
} -returnCodes error -match glob -result "netlist is not valid json*"

test write-7 {a missing file is refused} -body {
    spice_netlist::read_text [file join $cases no_such_netlist.json]
} -returnCodes error -match glob -result "cannot read *no_such_netlist.json"

test write-8 {another top module is refused} -body {
    spice_netlist::write [case_text netlist_good.json] [case_text netlist_kit.spice] corbi
} -returnCodes error -result "netlist has no module corbi"

test main-1 {the command line fails with a message and no output file} -body {
    set out [file join [temporaryDirectory] testctl_[pid].spice]
    set status [catch {exec tclsh [file join $root logic spice_netlist.tcl] \
        [file join $cases netlist_garbled.json] [file join $cases netlist_kit.spice] $out} message]
    list $status [string match "*spice_netlist: netlist is not valid json*" $message] [file exists $out]
} -result {1 1 0}

cleanupTests
