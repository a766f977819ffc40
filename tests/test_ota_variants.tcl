package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ota_variants.tcl]
set cases [file join $root tests cases]

proc line_of {text prefix} {
    foreach line [split $text \n] {
        if {[string match "$prefix *" $line]} {
            return $line
        }
    }
    return ""
}

test variants-loads {the re-check copy keeps the devices and adds every wire load} -body {
    set text [variants::sweep [variants::read_body $cases/ota_variants_small.spice]]
    list [line_of $text xzero] [line_of $text cw_out] [line_of $text cw_tail] \
        [llength [regexp -all -inline -line {^cw_} $text]]
} -result {{xzero first zero vss sky130_fd_pr__res_high_po_1p41 l=10.14} {cw_out out vss 15f} {cw_tail tail vss 10f} 8}

test variants-sweep-tail {tail width, areas and perimeter follow tail_scale, length stays} -body {
    line_of [variants::sweep [variants::read_body $cases/ota_variants_small.spice]] xtail1
} -result {xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w={10*tail_scale} l=1 ad={2.9*tail_scale} as={2.9*tail_scale} pd={2*(10*tail_scale+0.29)} ps={2*(10*tail_scale+0.29)}}

test variants-sweep-driver {the driver keeps its W/L as l_out scales both} -body {
    line_of [variants::sweep [variants::read_body $cases/ota_variants_small.spice]] xdriver1
} -result {xdriver1 out first vss vss sky130_fd_pr__nfet_01v8 w={15.5*l_out} l={2*l_out} ad={4.495*l_out} as={4.495*l_out} pd={2*(15.5*l_out+0.29)} ps={2*(15.5*l_out+0.29)}}

test variants-sweep-two-fingers {a perimeter that is not one finger's fails} -body {
    variants::scale_line "xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=1.45 pd=11.16 ps=0.58" tail_scale 0
} -returnCodes error -match glob -result "*pd=11.16 is not the perimeter of one finger*"

test variants-sweep-no-area {a perimeter without its area fails} -body {
    variants::scale_line "xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 pd=20.58" tail_scale 0
} -returnCodes error -match glob -result "*pd without ad*"

test variants-sweep-untouched {the pair and Rz are not scaled, Cc follows cc_scale} -body {
    set text [variants::sweep [variants::read_body $cases/ota_variants_small.spice]]
    list [line_of $text xpair_plus1] [line_of $text xzero] [line_of $text xcc1]
} -result {{xpair_plus1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58} {xzero first zero vss sky130_fd_pr__res_high_po_1p41 l=10.14} {xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5}}

test variants-absent-net {no wire load is put on a net that no instance reaches} -body {
    join [variants::load_lines [variants::read_body $cases/ota_variants_no_driver.spice]] |
} -result {cw_tail tail vss 10f|cw_zero zero vss 6f|cw_out out vss 15f|cw_ibias ibias vss 8f}

test variants-no-driver {a netlist without an output driver fails} -body {
    variants::sweep [variants::read_body $cases/ota_variants_no_driver.spice]
} -returnCodes error -match glob -result "*no instance xdriver*"

test variants-unclosed {a subcircuit without .ends fails} -body {
    variants::read_body $cases/ota_variants_unclosed.spice
} -returnCodes error -match glob -result "*does not close*"

test variants-loaded {a product netlist that already holds a capacitor fails} -body {
    variants::read_body $cases/ota_variants_loaded.spice
} -returnCodes error -match glob -result "*capacitor element*"

test variants-missing {a missing netlist fails} -body {
    variants::read_body $cases/no_such_ota.spice
} -returnCodes error -match glob -result "*is missing"

test variants-committed {the committed re-check copy is what the script writes now} -body {
    set body [variants::read_body $root/circuit/ota.spice]
    set channel [open $root/benches/ota_sweep.spice]
    set sweep [read $channel]
    close $channel
    expr {$sweep eq [variants::sweep $body]}
} -result 1

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
