# drawing helpers for magic, every coordinate in microns on the 5 nm grid

namespace eval draw {
    # contact size and metal pad size of each via type
    variable vias {
        viali     {0.17 {li 0.25 m1 0.33}}
        m2contact {0.26 {m1 0.44 m2 0.44}}
        m3contact {0.28 {m2 0.44 m3 0.44}}
        via3      {0.32 {m3 0.40 m4 0.40}}
        via4      {1.18 {m4 1.5 m5 1.6}}
    }
}

proc draw::snap {value} {
    return [format %.3fum [expr {round($value*200)/200.0}]]
}

# magic's own commands fail when called from inside a namespace, so they run at level 0
proc draw::magic {args} {
    uplevel #0 $args
}

proc draw::box {left bottom right top} {
    magic box [snap $left] [snap $bottom] [snap $right] [snap $top]
}

proc draw::rect {layer left bottom right top} {
    box $left $bottom $right $top
    magic paint $layer
}

proc draw::via {type x y} {
    variable vias
    lassign [dict get $vias $type] size pads
    dict for {layer pad} $pads {
        rect $layer [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
    }
    rect $type [expr {$x - $size/2}] [expr {$y - $size/2}] [expr {$x + $size/2}] [expr {$y + $size/2}]
}

# a label on metal made a port, numbered in the order of the calls
proc draw::port {name layer left bottom right top} {
    rect $layer $left $bottom $right $top
    magic label $name c $layer
    magic port make
}

proc draw::boxMicrons {} {
    set scale [magic cif scale out]
    return [lmap value [magic box values] {expr {round($value*$scale*200)/200.0}}]
}
