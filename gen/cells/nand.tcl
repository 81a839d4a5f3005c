#------------------------------------------------------------------------
# nand.tcl  NAND2, two fingers on each series NMOS
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | B | n2 | A | Y   (n1, n2 uncontacted)
# PMOS  VDD | A | Y | B | VDD | B | Y | A | VDD
# Lane 1 carries A, lane 2 the B pad, lane 3 the output. The PMOS have two
# fingers each as well: with one, the series NMOS pulled input B's
# switching threshold down to 1.40 V and its low noise margin under 0.9 V.

proc recipe::nand {cell options} {
    recipe::single nand $options
    lassign [recipe::grid 4 $options] width columns gates
    lassign $columns c0 c1 c2 c3 c4
    lassign $gates g0 g1 g2 g3

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 4 $options {1 3}
    recipe::band pmos $columns 0 4 $options

    # gates
    set gap_bottom $template::nmos_top
    set gap_top $template::pmos_bottom
    set length [dict get $options pmos_l]
    foreach gate $gates {
        route::gate_poly $gate $gap_bottom $gap_top $length
    }
    route::gate_bar bottom $g1 $g2 $length
    route::gate_contact $g0 1
    route::gate_contact $g3 1
    route::gate_contact $g1 2
    route::lane 1 $g0 $g3 A
    route::pad 2 $g1 B

    # rails and output
    recipe::to_vss $c2
    recipe::to_vdd $c0
    recipe::to_vdd $c2
    recipe::to_vdd $c4
    recipe::nmos_up $c0 3 Y
    recipe::nmos_up $c4 3 Y
    recipe::pmos_down $c1 3 Y
    recipe::pmos_down $c3 3 Y
    route::lane 3 $c0 $c4 Y

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
