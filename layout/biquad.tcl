# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set output [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : [file join $root build layout]}]

gds read [file join $output ota.gds]
gds read [file join $output sc_network.gds]

proc bounds {cell} {
    load $cell
    select top cell
    return [draw::boxMicrons]
}

# centre of a port label in the cell's own coordinates
# After a second load findlabel searches the previous cell unless the new top cell is selected first.
proc pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [draw::boxMicrons] left bottom right top
    return [list [expr {($left + $right)/2}] [expr {($bottom + $top)/2}]]
}

proc place {cell name x y} {
    draw::box 0 0 0 0
    getcell $cell child 0 0 parent [draw::snap $x] [draw::snap $y]
    identify $name
    select clear
}

# pin of a placed cell in the top cell, from the pins read before the top cell is opened
proc at {instance name} {
    lassign [dict get $::origin $instance] x y
    lassign [dict get $::pins [dict get $::master $instance] $name] px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc hline {layer y left right width} {
    draw::rect $layer [expr {min($left, $right)}] [expr {$y - $width/2}] [expr {max($left, $right)}] [expr {$y + $width/2}]
}

proc vline {layer x bottom top width} {
    draw::rect $layer [expr {$x - $width/2}] [expr {min($bottom, $top)}] [expr {$x + $width/2}] [expr {max($bottom, $top)}]
}

# via stacks between metal2 and metal4, with metal3 grown to its minimum area
proc stack {x y} {
    draw::via m3contact $x $y
    draw::via via3 $x $y
    draw::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc power_stack {x y} {
    draw::via m2contact $x $y
    stack $x $y
}

# sizes of the drawn blocks, read back from their gds so either can change
lassign [bounds sc_network] networkLeft networkBottom networkRight networkTop
lassign [bounds ota] otaLeft otaBottom otaRight otaTop
foreach name {vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd vss} {
    dict set pins sc_network $name [pin sc_network $name]
}
foreach name {inp inn out ibias vdd vss} {
    dict set pins ota $name [pin ota $name]
}
set pitch 0.8
set level 1.0

# floor plan: network at the origin, a channel of metal2 columns on its right, then the two ota
# stacked with channels below, between and above them
dict set origin xnetwork [list [expr {-$networkLeft}] [expr {-$networkBottom}]]
dict set master xnetwork sc_network
set networkRight [expr {$networkRight - $networkLeft}]

# the virtual grounds x1 and x2 stand apart from v1 and vout, with vss and vcm between them
set columnNets {v1 vout vss x1 vcm x2}
set index 0
foreach net $columnNets {
    dict set column $net [expr {$networkRight + 1.7 + $index*$pitch}]
    incr index
}
set otaX [expr {[dict get $column [lindex $columnNets end]] + 1.5 - $otaLeft}]

# bottom channel: vdd rail level with the network's vdd pin, then v1
lassign [at xnetwork vdd] vddX railY
set v1Level [expr {$railY + 2.2}]
set ota1Y [expr {$v1Level + 1.4 - $otaBottom}]

# middle channel
set middle [expr {$ota1Y + $otaTop + $level}]
foreach net {ib1 x1 vcm1 vout} {
    dict set track $net $middle
    set middle [expr {$middle + $level}]
}
set ota2Y [expr {$middle + 0.4 - $otaBottom}]

# top channel
set upper [expr {$ota2Y + $otaTop + $level}]
foreach net {ib2 vcm2 x2} {
    dict set track $net $upper
    set upper [expr {$upper + $level}]
}
dict set track v1 $v1Level

dict set origin xota1 [list $otaX $ota1Y]
dict set origin xota2 [list $otaX $ota2Y]
dict set master xota1 ota
dict set master xota2 ota
set strapX [expr {$otaX + $otaRight + 1.0}]
set edgeX [expr {$strapX + 1.0}]

load biquad_core -silent
foreach instance {xnetwork xota1 xota2} {
    place [dict get $master $instance] $instance {*}[dict get $origin $instance]
}
load biquad_core

# network tracks out to their columns, on metal3 over the tracks themselves
foreach net $columnNets {
    lassign [at xnetwork $net] x y
    set columnX [dict get $column $net]
    hline m3 $y $x [expr {$columnX + 0.2}] 0.4
    draw::via m3contact $columnX $y
    dict set low $net $y
    dict set high $net $y
}

# ota pins out of the cells into the channels: inputs and bias up, outputs down
foreach {instance pinName net} {
    xota1 inp vcm1  xota1 inn x1  xota1 ibias ib1  xota1 out v1
    xota2 inp vcm2  xota2 inn x2  xota2 ibias ib2  xota2 out vout
} {
    lassign [at $instance $pinName] x y
    set y2 [dict get $track $net]
    vline m3 $x $y [expr {$y2 + ($y2 > $y ? 0.2 : -0.2)}] 0.4
    draw::via via3 $x $y2
    dict set stub $net $x
}

# channel tracks on metal4 from the columns to the stubs
foreach {net columnNet} {vcm1 vcm vcm2 vcm x1 x1 x2 x2 v1 v1 vout vout} {
    set y [dict get $track $net]
    set columnX [dict get $column $columnNet]
    hline m4 $y $columnX [dict get $stub $net] 0.4
    stack $columnX $y
    dict set low $columnNet [expr {min([dict get $low $columnNet], $y)}]
    dict set high $columnNet [expr {max([dict get $high $columnNet], $y)}]
}

# bias pins run right to the edge of the core
foreach net {ib1 ib2} {
    hline m4 [dict get $track $net] [dict get $stub $net] $edgeX 0.4
}

# vss from the network's track to each ota's substrate ring on metal1
foreach instance {xota1 xota2} {
    lassign [at $instance vss] x y
    set columnX [dict get $column vss]
    hline m1 $y [expr {$columnX - 0.22}] $x 0.6
    draw::via m2contact $columnX $y
    dict set low vss [expr {min([dict get $low vss], $y)}]
    dict set high vss [expr {max([dict get $high vss], $y)}]
}

# metal2 columns
foreach net $columnNets {
    vline m2 [dict get $column $net] [expr {[dict get $low $net] - 0.22}] [expr {[dict get $high $net] + 0.22}] 0.4
}

# vdd: rail under the ota, strap on their right, and a metal4 tap down onto each bias well ring
hline m1 $railY $vddX [expr {$vddX + 1.5}] 0.6
hline m1 $railY [expr {$vddX + 1.0}] [expr {$strapX + 0.5}] 1.5
draw::via m2contact $strapX $railY
set strapTop $railY
foreach instance {xota1 xota2} {
    lassign [at $instance vdd] x y
    power_stack $x $y
    hline m4 $y $x $strapX 0.6
    stack $strapX $y
    set strapTop [expr {max($strapTop, $y)}]
}
vline m2 $strapX [expr {$railY - 0.75}] [expr {$strapTop + 0.3}] 1.0

# ports in the schematic's order
proc label_port {name layer x y} {
    draw::port $name $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach net {vin vcm v1 vout} {
    label_port $net m3 {*}[at xnetwork $net]
}
foreach net {ib1 ib2} {
    label_port $net m4 [expr {$edgeX - 0.2}] [dict get $track $net]
}
foreach net {p1 p1b p1e p2 p2b p2e} {
    label_port $net m3 {*}[at xnetwork $net]
}
label_port vdd m1 $vddX $railY
label_port vss m3 {*}[at xnetwork vss]

select top cell
lassign [draw::boxMicrons] left bottom right top
puts [format "biquad_core: %.2f um x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
gds write [file join $output biquad.gds]
quit -noprompt
