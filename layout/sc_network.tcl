# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sc_network.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools filter_coefficients.tcl]
source [file join $root tools sc_network_parts.tcl]
source [file join $root layout placement.tcl]
source [file join $root layout draw.tcl]
set output [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : [file join $root build layout]}]
file mkdir $output

# unit counts and nets of each group
set units [filter::quantise [filter::scale [filter::ideal]]]
set counts {}
foreach {name key top bottom} $network::arrays {
    dict set counts $name [dict get $units $key]
    dict set topNet $name $top
    dict set bottomNet $name $bottom
}
dict set topNet dummy vss
dict set bottomNet dummy vss

# array nets in channel, bus and track order
# Whatever couples from the vout side onto a net that joins x2 in p1 alone adds to k6. The tracks of
# those nets and of x2 are the top ones, so no jog of the vout side crosses them. k2's top plate has
# trunks at the top of each channel above vss and a bus of its own right of the array.
set farNets {right2}
set topNets {right56 x2}
set arrayNets {}
foreach {name key top bottom} $network::arrays {
    if {$top ni $arrayNets && $top ni $farNets} {
        lappend arrayNets $top
    }
}
foreach {name key top bottom} $network::arrays {
    if {$bottom ni $arrayNets} {
        lappend arrayNets $bottom
    }
}
lappend arrayNets vss
set nearNets $arrayNets
set arrayNets [concat $arrayNets $farNets]
set trackNets $nearNets
foreach entry [network::devices] {
    lassign $entry name drain gate source
    foreach net [list $drain $source] {
        if {$net ni $trackNets && $net ni $farNets} {
            lappend trackNets $net
        }
    }
}
set trackNets [concat [lsearch -all -inline -not -regexp $trackNets ^([join $topNets |])$] $topNets $farNets]
set portNets {vin vcm x1 v1 x2 vout vss}
set phaseNets {p1 p1b p1e p2 p2b p2e}

# unit geometry of cap_mim_m3_1 5 x 5 as the generator draws it, about its centre
set unitWidth 6.86
set unitHeight 5.4
set topStubX -0.9
set bottomStubX 3.17
set stubReach 2.0

# array pitches; bottom plates and trunks keep 1.2 um from every other metal3 (capm.2b)
set columnPitch [expr {$unitWidth + 1.2}]
set trunkWidth 0.3
set trunkPitch 0.75
set channel [expr {2.4 + $trunkWidth + ([llength $arrayNets] - 1)*$trunkPitch}]
set pairPitch [expr {2*$unitHeight + $channel + 1.2}]

# placement
set aspect [expr {$pairPitch/2.0/$columnPitch}]
lassign [place::gridSize [::tcl::mathop::+ {*}[dict values $counts]] $aspect] rows cols
set sites [place::commonCentroid $counts $rows $cols]
place::check $sites $counts $rows $cols

# floor plan, bottom up: phase tracks, switch row, signal tracks, array
set trackPitch 0.8
set busPitch 0.8
set phaseBase 0.7
set deviceBase [expr {$phaseBase + ([llength $phaseNets] - 1)*$trackPitch + 1.9}]
set gateVia [expr {$deviceBase - 0.6}]
set jogVia [expr {$deviceBase + 6.6}]
set trackBase [expr {$jogVia + 1.2}]
set arrayX [expr {[llength $nearNets]*$busPitch + 2.4}]
set arrayY [expr {$trackBase + ([llength $trackNets] - 1)*$trackPitch + 1.6}]
set trackLeft 0.0

proc trackY {net} {
    set index [lsearch $::trackNets $net]
    if {$index < 0} {
        error "no signal track for $net"
    }
    return [expr {$::trackBase + $index*$::trackPitch}]
}
proc phaseY {net} {
    return [expr {$::phaseBase + [lsearch $::phaseNets $net]*$::trackPitch}]
}
proc busX {net} {
    if {$net in $::farNets} {
        return [expr {$::arrayX + $::cols*$::columnPitch - 0.75 + [lsearch $::farNets $net]*$::busPitch}]
    }
    return [expr {$::arrayX - 1.6 - [lsearch $::nearNets $net]*$::busPitch}]
}

load sc_network -silent

# unit array: odd rows face their channel below, even rows are turned by 180 degrees
set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim w 5
dict set mim l 5
set stubs {}
dict for {site group} $sites {
    lassign $site row column
    set pair [expr {$row/2}]
    set x [expr {$arrayX + $column*$columnPitch}]
    set centreX [expr {$x + $unitWidth/2}]
    if {$row % 2} {
        set y [expr {$arrayY + $pair*$pairPitch + $unitHeight + $channel}]
        set turn 1
    } else {
        set y [expr {$arrayY + $pair*$pairPitch}]
        set turn -1
    }
    set centreY [expr {$y + $unitHeight/2}]
    draw::box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${row}_$column {*}$mim
    if {$turn < 0} {
        select cell c_${row}_$column
        clockwise 180
        select clear
    }
    lappend stubs [list $pair [dict get $topNet $group] [expr {$centreX + $turn*$topStubX}] [expr {$centreY - $turn*$stubReach}] $turn]
    lappend stubs [list $pair [dict get $bottomNet $group] [expr {$centreX + $turn*$bottomStubX}] [expr {$centreY - $turn*$stubReach}] $turn]
}

# channel trunks on metal3, stubs on metal4 down or up to them
set busTop {}
for {set pair 0} {$pair < $rows/2} {incr pair} {
    set channelBottom [expr {$arrayY + $pair*$pairPitch + $unitHeight}]
    set reach {}
    foreach stub $stubs {
        lassign $stub stubPair net x y turn
        if {$stubPair != $pair} {
            continue
        }
        set trunkY [expr {$channelBottom + 1.2 + $trunkWidth/2 + [lsearch $arrayNets $net]*$trunkPitch}]
        set width 0.3
        draw::rect m4 [expr {$x - $width/2}] [expr {min($y, $trunkY - 0.25)}] [expr {$x + $width/2}] [expr {max($y, $trunkY + 0.25)}]
        draw::via via3 $x $trunkY
        if {$net in $farNets} {
            dict set reach $net [expr {min([expr {[dict exists $reach $net] ? [dict get $reach $net] : $x}], $x)}]
        } else {
            dict set reach $net [expr {max([expr {[dict exists $reach $net] ? [dict get $reach $net] : $x}], $x)}]
        }
    }
    dict for {net end} $reach {
        set trunkY [expr {$channelBottom + 1.2 + $trunkWidth/2 + [lsearch $arrayNets $net]*$trunkPitch}]
        set from [expr {min([busX $net], $end) - 0.2}]
        set to [expr {max([busX $net], $end) + 0.2}]
        draw::rect m3 $from [expr {$trunkY - $trunkWidth/2}] $to [expr {$trunkY + $trunkWidth/2}]
        draw::via via3 [busX $net] $trunkY
        dict set busTop $net $trunkY
    }
}

# buses on metal4 from each net's highest trunk down to its signal track
dict for {net top} $busTop {
    set bottom [trackY $net]
    draw::rect m4 [expr {[busX $net] - 0.15}] [expr {$bottom - 0.25}] [expr {[busX $net] + 0.15}] [expr {$top + 0.25}]
    draw::via via3 [busX $net] $bottom
}

# switches, one finger each, nmos from the left and pmos after them in one well
set fingers {}
foreach entry [network::devices] {
    lassign $entry name drain gate source body model w l
    set count [expr {int(ceil($w/4.0))}]
    for {set k 0} {$k < $count} {incr k} {
        lappend fingers [list $name $drain $gate $source $body $model [expr {$w/double($count)}] $l]
    }
}
set fingers [lsort -index 4 -decreasing [lsort -index 6 -real -decreasing [lsort -index 5 -decreasing $fingers]]]

# neighbours of one size share their ring, so the pitch is the ring's centre spacing
set x [expr {$arrayX + 1.0}]
set previous vss
set bodyLeft {}
set ringEdges {}
set offsets {}
set rowRight $x
set index 0
foreach finger $fingers {
    lassign $finger name drain gate source body model w l
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p topc 0
    if {$body ne $previous} {
        set x [expr {$rowRight + 2.0}]
        set previous $body
    }
    # the generator's cell sits off the box corner, so it is measured once on a trial copy
    set kind [list $model $w $l]
    if {![dict exists $offsets $kind]} {
        draw::box 0 0 0 0
        magic::gencell sky130::$model trial {*}$p
        select cell trial
        dict set offsets $kind [draw::boxMicrons]
        delete
        select clear
    }
    lassign [dict get $offsets $kind] left bottom right top
    if {$body eq "vss"} {
        set ring 0.79
        set strip 0.22
        set jog 0.45
    } else {
        set ring 0.89
        set strip 0.32
        set jog 0.5
    }
    if {$index > 0 && $body eq [lindex $fingers $index-1 4] && $kind eq $lastKind} {
        set centre [expr {$lastRing + $ring}]
    } else {
        if {$index > 0 && $body eq [lindex $fingers $index-1 4]} {
            set centre [expr {$lastRing + 0.8 + $ring}]
        } else {
            set centre [expr {$x + ($right - $left)/2}]
        }
    }
    dict lappend ringEdges $body [expr {$centre - $ring}] [expr {$centre + $ring}]
    set lastKind $kind
    set placeX [expr {$centre - ($left + $right)/2}]
    draw::box $placeX $deviceBase $placeX $deviceBase
    magic::gencell sky130::$model s_$index {*}$p
    set left [expr {$left + $placeX}]
    set right [expr {$right + $placeX}]
    set bottom [expr {$bottom + $deviceBase}]
    set top [expr {$top + $deviceBase}]
    set lastRing [expr {$centre + $ring}]
    if {$body eq "vss"} {
        set stripTop [expr {$top - 0.685}]
        set gateY [expr {$bottom + 0.72}]
    } else {
        set stripTop [expr {$top - 0.74}]
        set gateY [expr {$bottom + 0.78}]
    }

    # source and drain strips up to the jog vias, gate pad down to its via
    foreach side {-1 1} net [list $drain $source] {
        set stripX [expr {$centre + $side*$strip}]
        set jogX [expr {$centre + $side*$jog}]
        draw::rect m1 [expr {$stripX - 0.115}] [expr {$stripTop - 0.3}] [expr {$stripX + 0.115}] [expr {$jogVia + 0.22}]
        draw::rect m1 [expr {min($stripX, $jogX) - 0.115}] [expr {$jogVia - 0.22}] [expr {max($stripX, $jogX) + 0.115}] [expr {$jogVia + 0.22}]
        draw::via m2contact $jogX $jogVia
        draw::rect m2 [expr {$jogX - 0.15}] $jogVia [expr {$jogX + 0.15}] [trackY $net]
        draw::via m3contact $jogX [trackY $net]
    }
    draw::rect m1 [expr {$centre - 0.145}] [expr {$gateVia - 0.1}] [expr {$centre + 0.145}] $gateY
    draw::via m2contact $centre $gateVia
    draw::rect m2 [expr {$centre - 0.15}] [phaseY $gate] [expr {$centre + 0.15}] $gateVia
    draw::via m3contact $centre [phaseY $gate]

    if {![dict exists $bodyLeft $body]} {
        dict set bodyLeft $body [expr {$centre - $ring}]
        dict set ringBottom $body [expr {$bottom + 0.265}]
        dict set tieLow $body [expr {$bottom + 0.8}]
        dict set tieHigh $body [expr {$top - 0.8}]
    }
    dict set bodyRight $body [expr {$centre + $ring}]
    dict set tieLow $body [expr {max([dict get $tieLow $body], $bottom + 0.8)}]
    dict set tieHigh $body [expr {min([dict get $tieHigh $body], $top - 0.8)}]
    set rowRight [expr {max($rowRight, $right)}]
    incr index
}

# body ties: a metal2 bar along each row of rings, joined through li and metal1 at every ring edge
dict for {body edges} $ringEdges {
    set y [expr {([dict get $tieLow $body] + [dict get $tieHigh $body])/2}]
    dict set tieY $body $y
    foreach x [lsort -real -unique [lmap edge $edges {format %.3f $edge}]] {
        draw::via viali $x $y
        draw::via m2contact $x $y
    }
}

# vss bar out to the left and up to the vss track
set nLeft [dict get $bodyLeft vss]
set nRight [dict get $bodyRight vss]
set tieVss [dict get $tieY vss]
draw::rect m2 [expr {$nLeft - 1.25}] [expr {$tieVss - 0.15}] [expr {$nRight + 0.22}] [expr {$tieVss + 0.15}]
draw::rect m2 [expr {$nLeft - 1.25}] [expr {$tieVss - 0.15}] [expr {$nLeft - 0.95}] [trackY vss]
draw::via m3contact [expr {$nLeft - 1.1}] [trackY vss]

# vdd bar out to the right and down onto the vdd pad
set wellY [dict get $ringBottom vdd]
set pLeft [dict get $bodyLeft vdd]
set pRight [dict get $bodyRight vdd]
set tieVdd [dict get $tieY vdd]
draw::rect m1 [expr {$pRight + 0.8}] [expr {$wellY - 0.3}] [expr {$pRight + 2.2}] [expr {$wellY + 0.3}]
draw::rect m2 [expr {$pLeft - 0.22}] [expr {$tieVdd - 0.15}] [expr {$pRight + 1.95}] [expr {$tieVdd + 0.15}]
draw::rect m2 [expr {$pRight + 1.65}] $wellY [expr {$pRight + 1.95}] [expr {$tieVdd + 0.15}]
draw::via m2contact [expr {$pRight + 1.8}] $wellY

# signal and phase tracks on metal3
set right [expr {max(max($rowRight, [busX [lindex $arrayNets 0]]) + 1.0, [busX [lindex $arrayNets end]] + 0.5)}]
# tracks of inner nets start at their own bus, so buses further out do not cross them
foreach net $trackNets {
    if {$net in $farNets} {
        set start $arrayX
    } elseif {$net in $portNets} {
        set start $trackLeft
    } else {
        set start [expr {[busX $net] - 0.2}]
    }
    draw::rect m3 $start [expr {[trackY $net] - 0.2}] $right [expr {[trackY $net] + 0.2}]
}
foreach net $phaseNets {
    draw::rect m3 $trackLeft [expr {[phaseY $net] - 0.2}] $right [expr {[phaseY $net] + 0.2}]
}

# ports in the schematic's order
foreach net {vin vcm x1 v1 x2 vout} {
    draw::port $net m3 $trackLeft [expr {[trackY $net] - 0.2}] [expr {$trackLeft + 0.8}] [expr {[trackY $net] + 0.2}]
}
foreach net $phaseNets {
    draw::port $net m3 $trackLeft [expr {[phaseY $net] - 0.2}] [expr {$trackLeft + 0.8}] [expr {[phaseY $net] + 0.2}]
}
draw::port vdd m1 [expr {$pRight + 1.4}] [expr {$wellY - 0.3}] [expr {$pRight + 2.2}] [expr {$wellY + 0.3}]
draw::port vss m3 $trackLeft [expr {[trackY vss] - 0.2}] [expr {$trackLeft + 0.8}] [expr {[trackY vss] + 0.2}]

# map and centroid offsets for the notes
set map [open [file join $output sc_network_map.txt] w]
puts $map "array $rows x $cols, pitch $columnPitch um x [format %.2f [expr {$pairPitch/2}]] um (mean row)"
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line ""
    for {set column 0} {$column < $cols} {incr column} {
        append line [format %-3s [string map {dummy .} [dict get $sites [list $row $column]]]]
    }
    puts $map [string trimright $line]
}
dict for {group offset} [place::centroidOffsets $sites $rows $cols] {
    puts $map [format "%-3s %3d units, centroid off by %+.3f rows, %+.3f columns" $group [dict get $counts $group] {*}$offset]
}
close $map

select top cell
lassign [draw::boxMicrons] left bottom right top
puts [format "sc_network: %.2f um x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
gds write [file join $output sc_network.gds]
quit -noprompt
