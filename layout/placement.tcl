# common-centroid placement of capacitor groups in a unit array with a dummy ring

namespace eval place {}

# interior rows are even, so every site has a mirror site and the array has no centre unit
proc place::gridSize {total {aspect 1.0}} {
    if {![string is integer -strict $total] || $total < 1} {
        error "unit total must be a positive integer, got '$total'"
    }
    set best {}
    set bestCost 1e9
    for {set rows 2} {$rows <= 40} {incr rows 2} {
        set cols [expr {($total + $rows - 1)/$rows}]
        set spare [expr {$rows*$cols - $total}]
        set cost [expr {abs(log(double($cols)/$rows/$aspect)) + 0.02*$spare}]
        if {$cost < $bestCost} {
            set bestCost $cost
            set best [list [expr {$rows + 2}] [expr {$cols + 2}]]
        }
    }
    return $best
}

# counts: dict of group name to unit count; returns a dict of "row col" to group or dummy
proc place::commonCentroid {counts rows cols} {
    set total 0
    dict for {group count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "unit count of $group must be a positive integer, got '$count'"
        }
        if {$group eq "dummy"} {
            error "dummy is not a group name"
        }
        incr total $count
    }
    if {$rows % 2 != 0} {
        error "rows must be even, got $rows"
    }
    set interior [expr {($rows - 2)*($cols - 2)}]
    if {$total > $interior} {
        error "$total units do not fit $interior interior sites"
    }

    # mirror pairs of interior sites, nearest the centre first
    set centreRow [expr {($rows - 1)/2.0}]
    set centreCol [expr {($cols - 1)/2.0}]
    set pairs {}
    for {set r 1} {$r < $rows - 1} {incr r} {
        for {set c 1} {$c < $cols - 1} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r > $mr || ($r == $mr && $c >= $mc)} {
                continue
            }
            set distance [expr {hypot($r - $centreRow, $c - $centreCol)}]
            lappend pairs [list $distance $r $c $mr $mc]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    # odd groups share the innermost pairs, one unit on each side
    set odd {}
    dict for {group count} $counts {
        if {$count % 2} {
            lappend odd $group
        }
    }
    if {[llength $odd] % 2} {
        lappend odd dummy
        if {$total + 1 > $interior} {
            error "an odd number of odd groups needs one spare interior site"
        }
    }
    set sites {}
    set next 0
    foreach {first second} $odd {
        lassign [lindex $pairs $next] -> r c mr mc
        dict set sites [list $r $c] $first
        dict set sites [list $mr $mc] $second
        incr next
    }

    # remaining pairs in proportion, so every group spreads from the centre to the edge
    set slots {}
    dict for {group count} $counts {
        set half [expr {$count/2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend slots [list [expr {($k + 0.5)/$half}] $group]
        }
    }
    set order [lsort -real -index 0 [lsort -index 1 $slots]]
    foreach slot $order {
        lassign [lindex $pairs $next] -> r c mr mc
        dict set sites [list $r $c] [lindex $slot 1]
        dict set sites [list $mr $mc] [lindex $slot 1]
        incr next
    }

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {![dict exists $sites [list $r $c]]} {
                dict set sites [list $r $c] dummy
            }
        }
    }
    return $sites
}

# centroid of each group minus the array centre, in site pitches: dict of group to {row col}
proc place::centroidOffsets {sites rows cols} {
    set sums {}
    set groups {}
    dict for {site group} $sites {
        if {$group eq "dummy"} {
            continue
        }
        lassign $site r c
        dict incr sums $group:n
        dict incr sums $group:r $r
        dict incr sums $group:c $c
        dict set groups $group 1
    }
    set result {}
    foreach group [lsort [dict keys $groups]] {
        set n [dict get $sums $group:n]
        dict set result $group [list \
            [expr {double([dict get $sums $group:r])/$n - ($rows - 1)/2.0}] \
            [expr {double([dict get $sums $group:c])/$n - ($cols - 1)/2.0}]]
    }
    return $result
}

# every group placed with its own count, centroid within half a pitch, ring all dummy
proc place::check {sites counts rows cols} {
    if {[dict size $sites] != $rows*$cols} {
        error "[dict size $sites] sites placed in a $rows x $cols array"
    }
    set placed {}
    dict for {site group} $sites {
        lassign $site r c
        if {$r < 0 || $r >= $rows || $c < 0 || $c >= $cols} {
            error "site $site lies outside the array"
        }
        if {$group ne "dummy" && ($r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1)} {
            error "unit of $group on the dummy ring at $site"
        }
        dict incr placed $group
    }
    dict for {group count} $counts {
        set got [expr {[dict exists $placed $group] ? [dict get $placed $group] : 0}]
        if {$got != $count} {
            error "$group has $got units placed, $count wanted"
        }
    }
    dict for {group got} $placed {
        if {$group ne "dummy" && ![dict exists $counts $group]} {
            error "unknown group $group placed"
        }
    }
    dict for {group offset} [centroidOffsets $sites $rows $cols] {
        lassign $offset dr dc
        if {abs($dr) > 0.5 || abs($dc) > 0.5} {
            error "centroid of $group is off by [format {%.3f %.3f} $dr $dc] pitches"
        }
    }
    return {}
}
