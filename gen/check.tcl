#------------------------------------------------------------------------
# check.tcl  Bounds of a drawn cell before it is written
#------------------------------------------------------------------------

namespace eval check {

    # Magic layers of each group, and whether the group must also stay
    # between the rails, which ties and rails straddle. Wells are left out
    # because the NWell of the kit's PMOS reaches past the cell's sides.
    variable groups {
        devices {hvnmos hvpmos hvndiff hvpdiff hvndiffc hvpdiffc poly polycont} yes
        ties    {hvntapdiff hvntapdiffcont hvptapdiff hvptapdiffcont}           no
        metal   {metal1 metal2 metal3 via1 via2}                                 no
    }
}

# Errors for every group whose box {x1 y1 x2 y2} leaves the cell. An
# empty box stands for a group with no shapes.
proc check::inside {boxes width height} {
    variable groups
    set problems {}
    foreach {group layers vertical} $groups {
        if {![dict exists $boxes $group]} {
            lappend problems "bounds: no box for $group"
            continue
        }
        set box [dict get $boxes $group]
        if {$box eq ""} {
            continue
        }
        set numbers [expr {[llength $box] == 4}]
        foreach value $box {
            set numbers [expr {$numbers && [string is double -strict $value]}]
        }
        if {!$numbers} {
            lappend problems "bounds: '$box' is no box for $group"
            continue
        }
        lassign $box x1 y1 x2 y2
        set outside [expr {$x1 < -1e-6 || $x2 > $width + 1e-6}]
        if {$vertical} {
            set outside [expr {$outside || $y1 < -1e-6 || $y2 > $height + 1e-6}]
        }
        if {$outside} {
            lappend problems [format "bounds: %s reaches %s, outside the cell 0 0 %.3f %.3f" \
                $group $box $width $height]
        }
    }
    return $problems
}
