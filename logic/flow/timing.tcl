# worst slack of the routed testctl at each corner, antenna nets and the size of its logic
set results $::env(RESULTS_DIR)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the release's scene commands, since report_worst_slack no longer takes a corner
foreach corner {slow fast} {
    foreach path {max min} {
        puts "slack $corner $path [sta::worst_slack_scene [sta::find_scene $corner] $path]"
    }
}

puts "antenna_nets [check_antennas]"

set cells 0
set area 0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cells $cells"
puts "cell_area_um2 $area"
