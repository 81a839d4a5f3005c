#------------------------------------------------------------------------
# aoi21.tcl  AOI21, two fingers on each series device
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | B | n2 | A | Y | C | VSS   (n1, n2 uncontacted)
# PMOS  p | A | VDD | A | p | B | VDD | B | p | C | Y | C | p
# Lane 1 carries A, lane 2 the B and C pads, lane 3 the output. The PMOS
# node p joins on a Metal2 bar across its band, as no lane is left.

proc recipe::aoi21 {cell options} {
    recipe::single aoi21 $options
    lassign [recipe::grid 6 $options] width columns gates
    lassign $columns c0 c1 c2 c3 c4 c5 c6
    lassign $gates g0 g1 g2 g3 g4 g5

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 5 $options {1 3}
    recipe::band pmos $columns 0 6 $options

    # gates
    set gap_bottom $template::nmos_top
    set gap_top $template::pmos_bottom
    set length [dict get $options pmos_l]
    route::gate_poly $g0 $gap_bottom $gap_top $length
    route::gate_poly $g2 $gap_bottom $gap_top $length
    route::gate_poly $g4 $gap_bottom $gap_top $length
    route::gate_bar top $g0 $g1 $length
    route::gate_bar bottom $g1 $g2 $length
    route::gate_bar top $g2 $g3 $length
    route::gate_bar top $g4 $g5 $length
    route::gate_poly $g3 $gap_bottom [expr {[route::lane_y 1] + $template::poly_pad / 2.0}] $length
    route::gate_contact $g0 1
    route::gate_contact $g3 1
    route::gate_contact $g2 2
    route::gate_contact $g4 2
    route::lane 1 $g0 $g3 A
    route::pad 2 $g2 B
    route::pad 2 [expr {$g4 + $template::pad_shift}] C

    # rails and output
    recipe::to_vss $c2
    recipe::to_vss $c5
    recipe::to_vdd $c1
    recipe::to_vdd $c3
    recipe::nmos_up $c0 3 Y
    recipe::nmos_up $c4 3 Y
    recipe::pmos_down $c5 3 Y
    route::lane 3 $c0 $c5 Y

    # PMOS node p on Metal2
    set y [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]
    set via $template::via_size
    foreach x [list $c0 $c2 $c4 $c6] {
        route::centred via1 $x $y $via $via
    }
    set half [expr {[lindex $template::via_metal2 1] / 2.0}]
    route::rect metal2 [expr {$c0 - $half}] [expr {$y - $half}] [expr {$c6 + $half}] [expr {$y + $half}]

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
