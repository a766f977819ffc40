# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

set output build/layout
file mkdir $output
cd $output
file delete -force ota.mag ota.gds
drc off
load ota -force
snap internal

# geometry helpers, all in um
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via_at {layer x y {size 0.32}} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cell per device size, placed by its origin
proc device_cell {generator parameters} {
    set name scratch_[incr ::scratch_count]
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

proc place {cell name x y} {
    select clear
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
}

# a row of one-finger units with m2 tracks; units are {name drain source gate}
# a dummy is a bare gate stripe over field, tied to the nearer side of the ring, so it keeps the end
# unit's poly neighbour and extracts as neither a device nor a floating net
# returns net -> list of {y left right}, one for each m2 track
proc mos_row {cell kind width length x0 bottom pitch units tracks gate_tracks ring_sides} {
    # offsets copied from the kit's mos_device with botc 0: the gate contact sits poly_gap
    # above the diffusion, the stripes are length + 0.29 apart, and the cell is centred on its box
    if {$kind eq "p"} {set poly_gap 0.32} else {set poly_gap 0.275}
    set finger [expr {$length + 0.29}]
    set stripe [expr {$finger / 2.0}]
    set diff_bottom $bottom
    set diff_top [expr {$bottom + $width}]
    set y0 [expr {($diff_bottom + $diff_top) / 2.0 + ($poly_gap + 0.035) / 2.0}]
    set pad_y [expr {$diff_top + $poly_gap}]

    set track_y {}
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$diff_bottom + 0.45 + 0.75 * $index}]
        incr index
    }
    if {[expr {0.45 + 0.75 * ($index - 1) + 0.45}] > $width} {
        error "mos_row: $index tracks do not fit on a $width um finger"
    }
    set gate_y {}
    set index 0
    foreach net $gate_tracks {
        dict set gate_y $net [expr {$pad_y + 0.75 + 0.75 * $index}]
        incr index
    }

    set left [expr {$x0 - $stripe - 0.4}]
    set right [expr {$x0 + $pitch * ([llength $units] - 1) + $stripe + 0.4}]
    set x $x0
    foreach unit $units {
        lassign $unit name drain source gate
        if {$name eq "dummy"} {
            paint_rect poly [expr {$x - $length / 2.0}] [expr {$diff_bottom - 0.13}] \
                [expr {$x + $length / 2.0}] [expr {$pad_y + 0.165}]
            via_at pc $x $pad_y 0.17
            paint_rect li [expr {$x - 0.165}] [expr {$pad_y - 0.1}] [expr {$x + 0.165}] [expr {$pad_y + 0.1}]
            via_at viali $x $pad_y 0.17
            set ring_x [lindex $ring_sides [expr {$x == $x0 ? 0 : 1}]]
            paint_rect metal1 [expr {min($x - 0.2, $ring_x)}] [expr {$pad_y - 0.145}] \
                [expr {max($x + 0.2, $ring_x)}] [expr {$pad_y + 0.145}]
            set x [expr {$x + $pitch}]
            continue
        }
        place $cell $name $x $y0

        # stripes to their tracks, drain on the left as the generator draws it
        via_at via1 [expr {$x - $stripe}] [dict get $track_y $drain]
        via_at via1 [expr {$x + $stripe}] [dict get $track_y $source]

        # gate pad and jog
        paint_rect metal1 [expr {$x - $length / 2.0 + 0.02}] [expr {$pad_y - 0.115}] \
            [expr {$x + $length / 2.0 - 0.02}] [expr {$pad_y + 0.115}]
        set jog_top [dict get $gate_y $gate]
        paint_rect metal1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $jog_top
        via_at via1 $x $jog_top
        set x [expr {$x + $pitch}]
    }

    set result {}
    foreach net [dict keys $track_y] {
        set y [dict get $track_y $net]
        paint_rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        dict lappend result $net [list $y $left $right]
    }
    foreach net [dict keys $gate_y] {
        set y [dict get $gate_y $net]
        paint_rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        dict lappend result $net [list $y $left $right]
    }
    return $result
}

# top edge of a row, from its highest track
proc row_top {tracks} {
    set top -1e9
    foreach net [dict keys $tracks] {
        foreach track [dict get $tracks $net] {
            set top [expr {max($top, [lindex $track 0] + 0.2)}]
        }
    }
    return $top
}

# tap ring of li and m1 round a group, centred on the contact line
proc tap_ring {kind x1 y1 x2 y2} {
    set parameters $sky130::ruleset
    if {$kind eq "n"} {
        dict set parameters plus_diff_type nsd
        dict set parameters plus_contact_type nsc
        dict set parameters sub_type nwell
    } else {
        dict set parameters plus_diff_type psd
        dict set parameters plus_contact_type psc
        dict set parameters sub_type psub
    }
    dict set parameters full_metal 1
    foreach side {viagl viagr} {dict set parameters $side 100}
    box values [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]] \
        [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# m2 tracks out to their spine columns, and onto the ring where the net is the ring's
proc join_tracks {tracks columns ring_net ring_x} {
    foreach net [dict keys $tracks] {
        foreach track [dict get $tracks $net] {
            lassign $track y left right
            if {$net eq $ring_net} {
                via_at via1 $ring_x $y
                if {$ring_x < $left} {
                    paint_rect metal2 [expr {$ring_x - 0.2}] [expr {$y - 0.2}] $left [expr {$y + 0.2}]
                } elseif {$ring_x > $right} {
                    paint_rect metal2 $right [expr {$y - 0.2}] [expr {$ring_x + 0.2}] [expr {$y + 0.2}]
                }
            }
            if {[dict exists $columns $net]} {
                set column [dict get $columns $net]
                if {$column > $right} {
                    paint_rect metal2 $right [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
                } else {
                    paint_rect metal2 [expr {$column - 0.2}] [expr {$y - 0.2}] $left [expr {$y + 0.2}]
                }
                via_at via2 $column $y 0.4
            }
        }
    }
}

proc mos_parameters {generator width length} {
    set parameters [sky130::${generator}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters botc 0
    return $parameters
}

set scratch_count 0

# device cells
set pair_cell [device_cell sky130_fd_pr__pfet_01v8_lvt [mos_parameters sky130_fd_pr__pfet_01v8_lvt 15 1.25]]
set bias_cell [device_cell sky130_fd_pr__pfet_01v8 [mos_parameters sky130_fd_pr__pfet_01v8 10 1]]
set load_cell [device_cell sky130_fd_pr__nfet_01v8 [mos_parameters sky130_fd_pr__nfet_01v8 10 1]]
set driver_cell [device_cell sky130_fd_pr__nfet_01v8 [mos_parameters sky130_fd_pr__nfet_01v8 15.5 1]]

set resistor_device sky130_fd_pr__res_high_po_1p41
set resistor [sky130::${resistor_device}_defaults]
set resistor_length 10.14
dict set resistor l $resistor_length
dict set resistor guard 0
set resistor_cell [device_cell $resistor_device $resistor]

set capacitor [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set capacitor w 5
dict set capacitor l 5
dict set capacitor nx 6
dict set capacitor ny 3
# bconnect 0, because the bottom-plate stubs would end level with the top-plate stubs that the bus joins
dict set capacitor bconnect 0
set capacitor_cell [device_cell sky130_fd_pr__cap_mim_m3_1 $capacitor]

# gaps between a ring's contact line and the diffusion, and between rows
set ring_gap 1.3
set row_gap 1.65

# left groups: six slots a row, the end slots for dummies
set nmos_pitch 2.2
set nmos_x0 2.7
set nmos_right [expr {$nmos_x0 + 5 * $nmos_pitch + 1.5}]
set pair_pitch 2.4
set pair_x0 3.0
set pair_right [expr {$pair_x0 + 5 * $pair_pitch + 1.5}]

# spine of m3 columns between the left and right groups
set spine_x [expr {max($nmos_right, $pair_right + 0.6) + 2.1}]
set columns {}
set index 0
foreach net {inp inn mirror first tail ibias out} {
    dict set columns $net [expr {$spine_x + 0.8 * $index}]
    incr index
}
set spine_right [expr {$spine_x + 0.8 * ($index - 1)}]

# nmos group: mirror row and driver row, p tap ring on vss
set mirror_units {
    {dummy} {xload_diode1 mirror vss mirror} {xload1 first vss mirror}
    {xload2 first vss mirror} {xload_diode2 mirror vss mirror} {dummy}
}
set driver_units {
    {dummy} {xdriver1 out vss first} {xdriver2 out vss first}
    {xdriver3 out vss first} {xdriver4 out vss first} {dummy}
}
set nmos_bottom 1.2
set driver_tracks [mos_row $driver_cell n 15.5 1 $nmos_x0 [expr {$nmos_bottom + $ring_gap}] $nmos_pitch $driver_units {vss out} {first} [list 1.2 $nmos_right]]
set mirror_tracks [mos_row $load_cell n 10 1 $nmos_x0 [expr {[row_top $driver_tracks] + $row_gap}] $nmos_pitch $mirror_units {vss mirror first} {mirror} [list 1.2 $nmos_right]]
set nmos_ring [list 1.2 $nmos_bottom $nmos_right [expr {[row_top $mirror_tracks] + 1.2}]]
tap_ring p {*}$nmos_ring
join_tracks $driver_tracks $columns vss [lindex $nmos_ring 2]
join_tracks $mirror_tracks $columns vss [lindex $nmos_ring 2]

# input pair: two common-centroid rows in a well on the tail
set pair_row_top {
    {dummy} {xpair_plus1 first tail inp} {xpair_minus1 mirror tail inn}
    {xpair_minus2 mirror tail inn} {xpair_plus2 first tail inp} {dummy}
}
set pair_row_bottom {
    {dummy} {xpair_minus3 mirror tail inn} {xpair_plus3 first tail inp}
    {xpair_plus4 first tail inp} {xpair_minus4 mirror tail inn} {dummy}
}
set pair_bottom [expr {[lindex $nmos_ring 3] + 2.5}]
set pair_bottom_tracks [mos_row $pair_cell p 15 1.25 $pair_x0 [expr {$pair_bottom + $ring_gap}] $pair_pitch $pair_row_bottom {tail first mirror} {inp inn} [list 1.5 $pair_right]]
set pair_top_tracks [mos_row $pair_cell p 15 1.25 $pair_x0 [expr {[row_top $pair_bottom_tracks] + $row_gap}] $pair_pitch $pair_row_top {tail first mirror} {inp inn} [list 1.5 $pair_right]]
set pair_ring [list 1.5 $pair_bottom $pair_right [expr {[row_top $pair_top_tracks] + 1.2}]]
paint_rect nwell [expr {[lindex $pair_ring 0] - 0.6}] [expr {[lindex $pair_ring 1] - 0.6}] \
    [expr {[lindex $pair_ring 2] + 0.6}] [expr {[lindex $pair_ring 3] + 0.6}]
tap_ring n {*}$pair_ring
join_tracks $pair_bottom_tracks $columns tail [lindex $pair_ring 2]
join_tracks $pair_top_tracks $columns tail [lindex $pair_ring 2]

# bias pmos: one 10/1 unit for the diode, five for the tail and fifteen for the output source
set bias_pitch 2.2
set bias_x0 [expr {$spine_right + 4.5}]
set bias_sides [list [expr {$bias_x0 - 1.5}] [expr {$bias_x0 + 12 * $bias_pitch + 1.5}]]
set bias_row_top {
    {dummy} {xsource1 out vdd ibias} {xsource2 out vdd ibias} {xsource3 out vdd ibias}
    {xtail1 tail vdd ibias} {xtail2 tail vdd ibias} {xbias ibias vdd ibias} {xtail3 tail vdd ibias}
    {xtail4 tail vdd ibias} {xsource4 out vdd ibias} {xsource5 out vdd ibias} {xsource6 out vdd ibias}
    {dummy}
}
set bias_row_bottom {
    {dummy} {xsource7 out vdd ibias} {xsource8 out vdd ibias} {xsource9 out vdd ibias}
    {xsource10 out vdd ibias} {xsource11 out vdd ibias} {xtail5 tail vdd ibias} {xsource12 out vdd ibias}
    {xsource13 out vdd ibias} {xsource14 out vdd ibias} {xsource15 out vdd ibias} {dummy}
}
set bias_bottom_tracks [mos_row $bias_cell p 10 1 $bias_x0 [expr {$pair_bottom + $ring_gap}] $bias_pitch $bias_row_bottom {vdd out tail ibias} {ibias} $bias_sides]
set bias_top_tracks [mos_row $bias_cell p 10 1 $bias_x0 [expr {[row_top $bias_bottom_tracks] + $row_gap}] $bias_pitch $bias_row_top {vdd out tail ibias} {ibias} $bias_sides]
set bias_ring [list [lindex $bias_sides 0] $pair_bottom [lindex $bias_sides 1] [expr {[row_top $bias_top_tracks] + 1.2}]]
paint_rect nwell [expr {[lindex $bias_ring 0] - 0.6}] [expr {[lindex $bias_ring 1] - 0.6}] \
    [expr {[lindex $bias_ring 2] + 0.6}] [expr {[lindex $bias_ring 3] + 0.6}]
tap_ring n {*}$bias_ring
join_tracks $bias_bottom_tracks $columns vdd [lindex $bias_ring 0]
join_tracks $bias_top_tracks $columns vdd [lindex $bias_ring 0]

# spine columns from the lowest to the highest track
foreach net [dict keys $columns] {
    set x [dict get $columns $net]
    set low 1e9
    set high -1e9
    foreach group [list $driver_tracks $mirror_tracks $pair_bottom_tracks $pair_top_tracks $bias_bottom_tracks $bias_top_tracks] {
        if {[dict exists $group $net]} {
            foreach track [dict get $group $net] {
                set y [lindex $track 0]
                if {$y < $low} {set low $y}
                if {$y > $high} {set high $y}
            }
        }
    }
    dict set column_span $net [list $low $high]
}

# nulling resistor right of the spine: first at the bottom end, zero at the top
set resistor_x [expr {$spine_right + 3.0}]
set resistor_y 11.0
place $resistor_cell xzero $resistor_x $resistor_y

# contact heads as the generator draws them, 2.1 um long past the body
set pad_low [expr {($resistor_length - 0.16) / 2.0 + 0.025}]
set pad_high [expr {$pad_low + 2.105}]
set first_y [expr {$resistor_y - ($pad_low + $pad_high) / 2.0}]
set zero_y [expr {$resistor_y + ($pad_low + $pad_high) / 2.0}]
via_at via1 $resistor_x $first_y
set first_x [dict get $columns first]
paint_rect metal2 [expr {$first_x - 0.2}] [expr {$first_y - 0.2}] $resistor_x [expr {$first_y + 0.2}]
via_at via2 $first_x $first_y 0.4
lassign [dict get $column_span first] low high
if {$first_y < $low} {dict set column_span first [list $first_y $high]}

# compensation capacitor: 6 x 3 units, one m3 sheet under the bottom plates
# the array spans 47.16 um by 18.6 um about its origin, and its top-plate stubs reach 0.6 um above it
set capacitor_x [expr {$resistor_x + 29.0}]
set capacitor_y 11.0
place $capacitor_cell xcc $capacitor_x $capacitor_y
set sheet [list [expr {$capacitor_x - 23.58}] [expr {$capacitor_y - 9.3}] [expr {$capacitor_x + 23.58}] [expr {$capacitor_y + 9.3}]]
paint_rect metal3 {*}$sheet
set zero_bus_y [expr {$capacitor_y + 9.3 + 0.7}]
paint_rect metal4 [expr {$capacitor_x - 21.5}] [expr {$zero_bus_y - 0.4}] [expr {$capacitor_x + 21.5}] [expr {$zero_bus_y + 0.4}]

# zero: resistor top pad up to m4 and across to the top-plate bus
via_at via1 $resistor_x $zero_y
via_at via2 $resistor_x $zero_y 0.4
via_at via3 $resistor_x $zero_y 0.4
paint_rect metal3 [expr {$resistor_x - 0.35}] [expr {$zero_y - 0.35}] [expr {$resistor_x + 0.35}] [expr {$zero_y + 0.35}]
paint_rect metal4 [expr {$resistor_x - 0.4}] [expr {$zero_y - 0.4}] [expr {$resistor_x + 0.4}] [expr {$zero_bus_y + 0.4}]
paint_rect metal4 [expr {$resistor_x - 0.4}] [expr {$zero_bus_y - 0.4}] [expr {$capacitor_x - 21.0}] [expr {$zero_bus_y + 0.4}]

# out: m3 from its column to the sheet, below the resistor's first pad
set out_x [dict get $columns out]
set out_y [expr {$first_y - 1.5}]
paint_rect metal3 [expr {$out_x - 0.2}] [expr {$out_y - 0.3}] [lindex $sheet 0] [expr {$out_y + 0.3}]
lassign [dict get $column_span out] low high
if {$out_y < $low} {dict set column_span out [list [expr {$out_y - 0.3}] $high]}

foreach net [dict keys $column_span] {
    set x [dict get $columns $net]
    lassign [dict get $column_span $net] low high
    paint_rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# ports on metal in the top cell
proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

port_label inp metal3 [dict get $columns inp] [lindex [dict get $column_span inp] 1] 1
port_label inn metal3 [dict get $columns inn] [lindex [dict get $column_span inn] 1] 2
port_label out metal3 [dict get $columns out] [lindex [dict get $column_span out] 0] 3
port_label ibias metal3 [dict get $columns ibias] [lindex [dict get $column_span ibias] 1] 4
port_label vdd metal1 [lindex $bias_ring 0] [expr {([lindex $bias_ring 1] + [lindex $bias_ring 3]) / 2.0}] 5
port_label vss metal1 [lindex $nmos_ring 0] [expr {([lindex $nmos_ring 1] + [lindex $nmos_ring 3]) / 2.0}] 6

# tail named on its column, so the ring trace can hold the pair's well ring to it
set tail_x [dict get $columns tail]
set tail_y [expr {[tcl::mathop::+ {*}[dict get $column_span tail]] / 2.0}]
box values [grid [expr {$tail_x - 0.1}]] [grid [expr {$tail_y - 0.1}]] [grid [expr {$tail_x + 0.1}]] [grid [expr {$tail_y + 0.1}]]
label tail c metal3

select top cell
puts "ota bounding box (um): [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"

gds write ota
quit -noprompt
