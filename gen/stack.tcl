#------------------------------------------------------------------------
# stack.tcl  Shared geometry of the multi-gate recipes
#------------------------------------------------------------------------

proc recipe::pitch {options} {
    return [template::finger_pitch [dict get $options nmos_l] [dict get $options pmos_l]]
}

# finger factor: how many times a stacked recipe repeats its pattern
proc recipe::copies {options} {
    return [expr {[dict get $options drive] * [dict get $options multiplier]}]
}

# Gates are joined across the gap at the shorter length. A bridge wider
# than either gate would stand beside its diffusion under Gat.d.
proc recipe::bridge {options} {
    return [expr {min([dict get $options nmos_l], [dict get $options pmos_l])}]
}

# {first last} of each run of neighbouring indices in a sorted list
proc recipe::runs {indices} {
    set found {}
    foreach index $indices {
        if {[llength $found] && $index == [lindex $found end end] + 1} {
            lset found end end $index
        } else {
            lappend found [list $index $index]
        }
    }
    return $found
}

# Gate and column positions for a cell whose widest band has `gates`
# fingers. Returns {width columns gates}.
proc recipe::grid {gates options} {
    set pitch [recipe::pitch $options]
    set diffusion [device::diffusion $gates $pitch]
    set width [expr {[template::sites_for [expr {$diffusion + 2 * $template::active_edge}]] * $template::site_width}]
    set first [expr {($width - $diffusion) / 2.0 + $template::column_inset}]
    set columns {}
    set positions {}
    for {set index 0} {$index <= $gates} {incr index} {
        lappend columns [route::um [expr {$first + $index * $pitch}]]
        if {$index < $gates} {
            lappend positions [route::um [expr {$first + $pitch / 2.0 + $index * $pitch}]]
        }
    }
    return [list $width $columns $positions]
}

# Place a band's device over columns first..last of the grid, and take
# the contacts out of the listed series nodes.
proc recipe::band {kind columns first last options {series {}}} {
    set x1 [lindex $columns $first]
    set x2 [lindex $columns $last]
    if {$kind eq "nmos"} {
        set y [expr {($template::nmos_bottom + $template::nmos_top) / 2.0}]
        set width $template::nmos_width
        set length [dict get $options nmos_l]
    } else {
        set y [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]
        set width $template::pmos_width
        set length [dict get $options pmos_l]
    }
    device::place $kind [expr {($x1 + $x2) / 2.0}] $y $width $length [expr {$last - $first}] \
        [recipe::pitch $options]
    foreach index $series {
        device::uncontact $kind [lindex $columns $index]
    }
}

# contact extents of each band
proc recipe::nmos_contacts {} {
    return [list [expr {$template::nmos_bottom + $template::contact_inset}] \
                 [expr {$template::nmos_top - $template::contact_inset}]]
}

proc recipe::pmos_contacts {} {
    return [list [expr {$template::pmos_bottom + $template::contact_inset}] \
                 [expr {$template::pmos_top - $template::contact_inset}]]
}

# columns to the rails
proc recipe::to_vss {x} {
    route::column $x 0 [lindex [recipe::nmos_contacts] 1]
}

proc recipe::to_vdd {x} {
    route::column $x [lindex [recipe::pmos_contacts] 0] $template::row_height
}

# output columns from a band to a lane
proc recipe::nmos_up {x lane net} {
    set top [expr {[route::lane_y $lane] + $template::lane_height / 2.0}]
    route::column $x [lindex [recipe::nmos_contacts] 0] $top $net
}

proc recipe::pmos_down {x lane net} {
    set bottom [expr {[route::lane_y $lane] - $template::lane_height / 2.0}]
    route::column $x $bottom [lindex [recipe::pmos_contacts] 1] $net
}

# column over the contacts of an NMOS band, for a Via1 to land on
proc recipe::nmos_column {x} {
    route::column $x {*}[recipe::nmos_contacts]
}

# Via1 on each listed column and a Metal2 bar through them at height y
proc recipe::metal2_bar {xs y} {
    set via $template::via_size
    foreach x $xs {
        route::centred via1 $x $y $via $via
    }
    set half [expr {[lindex $template::via_metal2 1] / 2.0}]
    route::rect metal2 [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
        [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
}

# Pieces of one net on a lane, cut apart by other nets, joined through a
# Via1 on each piece and a Metal2 bar at height y
proc recipe::lane_join {lane xs y} {
    set half [expr {[lindex $template::via_metal2 1] / 2.0}]
    set lane_y [route::lane_y $lane]
    foreach x $xs {
        route::via_stack $x $lane_y metal2
        route::rect metal2 [expr {$x - $half}] [expr {min($y, $lane_y) - $half}] \
            [expr {$x + $half}] [expr {max($y, $lane_y) + $half}]
    }
    route::rect metal2 [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
        [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
}

# recipes drawn at one drive, one width and the release lengths only
proc recipe::single {recipe options} {
    foreach key {drive multiplier} {
        if {[dict get $options $key] != 1} {
            error "$key: the $recipe recipe draws $key 1 only; allowed: 1"
        }
    }
    foreach {key release} [list nmos_l $template::nmos_length pmos_l $template::pmos_length] {
        if {abs([dict get $options $key] - $release) > 1e-9} {
            error "$key: the $recipe recipe draws the release length only; allowed: [format %.2f $release] um"
        }
    }
}
