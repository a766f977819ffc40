# check that every switch ring reaches its supply on metal

namespace eval ties {}

# groups: {body left right}, the x span of one ring group between its outer ring edges
# ties: {net x}, a via stack from a ring edge at x onto the metal bar of net
# links: the nets whose bar is joined to the supply of the same name
# Fails with every fault found. LVS merges all taps through the substrate and cannot see them.
proc ties::check {groups ties links} {
    if {[llength $groups] == 0} {
        error "no ring group to check"
    }
    foreach entry [concat $groups $ties] {
        foreach value [lrange $entry 1 end] {
            if {![string is double -strict $value]} {
                error "ring entry is not a net and positions: $entry"
            }
        }
    }

    set faults {}
    foreach group $groups {
        lassign $group body left right
        set span [format "ring of %s from %.2f um to %.2f um" $body $left $right]
        set tied 0
        foreach tie $ties {
            lassign $tie net x
            if {$x < $left - 0.01 || $x > $right + 0.01} {
                continue
            }
            if {$net eq $body} {
                set tied 1
            } else {
                lappend faults "$span carries a tie to $net"
            }
        }
        if {!$tied} {
            lappend faults "$span has no tie"
        }
        if {$body ni $links} {
            lappend faults "$span sits on a bar that never reaches $body"
        }
    }
    if {[llength $faults] > 0} {
        error [join $faults "\n"]
    }
}
