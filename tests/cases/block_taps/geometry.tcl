#------------------------------------------------------------------------
# geometry.tcl  Tie case positions from the template pitch
#------------------------------------------------------------------------

namespace eval geometry {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
}

source $geometry::root/tech/template.tcl

proc geometry::lef_width {cell} {
    variable root
    set channel [open $root/lef/tubsmith.lef]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\n.*?SIZE (\\S+) BY " $text -> width]} {
        error "geometry: no SIZE of $cell in the committed LEF"
    }
    return $width
}

#------------------------------------------------------------------------
# Template figures, um
#------------------------------------------------------------------------

namespace eval geometry {
    variable pitch      $template::tie_pitch
    variable site       $template::site_width
    variable grid       $template::grid
    variable endcap     [expr {$template::endcap_sites * $template::site_width}]
    variable half       [expr {$template::tap_sites * $template::site_width / 2.0}]
    variable inverter   [geometry::lef_width INVX1]

    # ENDCAP tie centre from its outer edge
    variable cap        [expr {($template::nbl_enclosure + $endcap - $template::tie_inset) / 2.0}]
}

#------------------------------------------------------------------------
# Case positions, um unless sites
#------------------------------------------------------------------------

namespace eval geometry {
    # hand-built rows: two pitches and twelve sites
    variable row_sites  [expr {int(round(2 * $pitch / $site)) + 12}]

    # INVX1 left edge on a site, well short of the middle of a first gap
    variable inner      [expr {$site * floor($pitch / (2 * $site)) - 2 * $site}]

    # INVX1 just right of a TAPBB at the row start
    variable near       [expr {2 * $half}]

    # Rows for taps::insert: five pitches and one site more, five
    # pitches, the shortest row whose tie span passes two pitches, two
    # end caps alone and two end caps with one site between them.
    variable inserted [list \
        [expr {int(round(5 * $pitch / $site)) + 1}] \
        [expr {int(round(5 * $pitch / $site))}] \
        [expr {int(floor((2 * $pitch + 2 * $cap) / $site)) + 1}] \
        [expr {2 * $template::endcap_sites}] \
        [expr {2 * $template::endcap_sites + 1}]]

    # At and past the pitch. ROW_0 (R0) has a TAPBB one pitch from the
    # left end cap tie and a right end cap three sites closer than that.
    # ROW_1 (MX) has its right end cap one pitch from the left one.
    variable tap_at     [expr {$cap + $pitch - $half}]
    variable cap_at     [expr {$cap + $pitch - ($endcap - $cap)}]
    variable end_at     [expr {$tap_at + $half + $pitch - 3 * $site - ($endcap - $cap)}]
    variable pitch_cases [list \
        at_pitch     $tap_at                       $cap_at \
        past_tap     [expr {$tap_at + $grid}]      $cap_at \
        past_endcap  $tap_at                       [expr {$cap_at + $grid}]]

    # Unequal rows. wide has gaps one and two sites short of the pitch,
    # narrow three and four, and each has its FAR cell across its larger
    # gap.
    variable wide_gap    [expr {$pitch - $site}]
    variable wide_next   [expr {$pitch - 2 * $site}]
    variable narrow_gap  [expr {$pitch - 3 * $site}]
    variable narrow_next [expr {$pitch - 4 * $site}]

    # Reach. ROW_0 has an INVX1 whose right edge is half a pitch right of
    # its last tie, ROW_1 one whose left edge is half a pitch left of its
    # first tie.
    variable beyond     [expr {$half + 1.5 * $pitch - $inverter}]
    variable before     [expr {2 * $site}]
    variable first_tie  [expr {$before + $pitch / 2.0}]
    variable reach_cases [list \
        far_at       $beyond                       $before \
        far_past     [expr {$beyond + $grid}]      [expr {$before - $grid}]]
}

# tie centres from a first centre and the gaps that follow it
proc geometry::chain {start args} {
    set centres [list $start]
    foreach gap $args {
        lappend centres [expr {[lindex $centres end] + $gap}]
    }
    return $centres
}

# left edge on the site at or before the midpoint of two ties, so that a
# cell of two sites or more spans the midpoint
proc geometry::across {low high} {
    variable site
    return [expr {$site * floor(($low + $high) / 2.0 / $site)}]
}
