#------------------------------------------------------------------------
# nand.tcl  NAND2, two fingers on each series NMOS
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | B | n2 | A | Y   (n1, n2 uncontacted)
# PMOS  VDD | A | Y | B | VDD                     over the first two gates
# Lane 1 carries A, lane 2 the B pad, lane 3 the output.
proc recipe::nand {cell options} {
    recipe::single nand $options
    lassign [recipe::grid 4] width columns gates
    lassign $columns c0 c1 c2 c3 c4
    lassign $gates g0 g1 g2 g3

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 4 $options {1 3}
    recipe::band pmos $columns 0 2 $options

    # gates
    set gap_bottom $template::nmos_top
    set gap_top $template::pmos_bottom
    route::gate_poly $g0 $gap_bottom $gap_top
    route::gate_poly $g1 $gap_bottom $gap_top
    route::gate_bar bottom $g1 $g2
    route::gate_poly $g3 $gap_bottom [expr {[route::lane_y 1] + 0.15}]
    route::gate_contact $g0 1
    route::gate_contact $g3 1
    route::gate_contact $g1 2
    route::lane 1 $g0 $g3 A
    route::pad 2 $g1 B

    # rails and output
    recipe::to_vss $c2
    recipe::to_vdd $c0
    recipe::to_vdd $c2
    recipe::nmos_up $c0 3 Y
    recipe::nmos_up $c4 3 Y
    recipe::pmos_down $c1 3 Y
    route::lane 3 $c0 $c4 Y

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
