#------------------------------------------------------------------------
# aoi21.tcl  AOI21 with mixed series stacks
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | A | n2 | B | Y | C | VSS | C | Y   (n1, n2 uncontacted)
# PMOS  p | A | VDD | B | p | A | VDD | B | p | C | Y | C | p | C | Y
# Lane 1 carries A, lane 2 B and the C pad, lane 3 the output. The PMOS
# node p joins on a Metal2 bar across its band, as no lane is left.

# A is the upper device of one NMOS stack and B of the other. With A on
# top of both, input A missed NMH at ss_rbb and input B missed NML at the
# fbb corners and fs, and no pull-up size held both. The second C
# pull-down and third C pull-up fingers keep input C inside both margins.

proc recipe::aoi21 {cell options} {
    recipe::single aoi21 $options
    lassign [recipe::grid 7 $options] width columns gates
    lassign $columns c0 c1 c2 c3 c4 c5 c6 c7
    lassign $gates g0 g1 g2 g3 g4 g5 g6

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 6 $options {1 3}
    recipe::band pmos $columns 0 7 $options

    # gates
    set gap_bottom $template::nmos_top
    set gap_top $template::pmos_bottom
    set length [dict get $options pmos_l]
    foreach gate [list $g0 $g1 $g2 $g3 $g4 $g5] {
        route::gate_poly $gate $gap_bottom $gap_top $length
    }
    route::gate_bar top $g4 $g6 $length
    route::gate_contact $g0 1
    route::gate_contact $g2 1
    route::gate_contact $g1 2
    route::gate_contact $g3 2
    route::gate_contact $g4 2
    route::lane 1 $g0 $g2 A
    route::lane 2 $g1 $g3 B
    route::pad 2 [expr {$g4 + $template::pad_shift}] C

    # rails and output
    recipe::to_vss $c2
    recipe::to_vss $c5
    recipe::to_vdd $c1
    recipe::to_vdd $c3
    recipe::nmos_up $c0 3 Y
    recipe::nmos_up $c4 3 Y
    recipe::nmos_up $c6 3 Y
    recipe::pmos_down $c5 3 Y
    recipe::pmos_down $c7 3 Y
    route::lane 3 $c0 $c7 Y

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
