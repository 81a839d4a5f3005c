#------------------------------------------------------------------------
# nand.tcl  NAND2, two fingers on each series NMOS
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | B | n2 | A | Y   (n1, n2 uncontacted)
# PMOS  VDD | A | Y | B | VDD | B | Y | A | VDD
# Lane 1 carries A, lane 2 the B pad, lane 3 the output. The PMOS have two
# fingers each as well: with one, the series NMOS pulled input B's
# switching threshold down to 1.40 V and its low noise margin under 0.9 V.

# The finger factor f (drive times multiplier) draws the pattern f times,
# each copy sharing its end column with the next. An NMOS output column
# inside the cell would cut lanes 1 and 2, so it stops at its contacts and
# joins the two outer ones on a Metal2 bar, and B runs along lane 2.
# Between two tub ties this reaches f 1 up to a longer gate of 1.86 um and
# f 2 (NAND2X2) up to 0.74 um. Three copies are 11.50 um wide at the
# shortest gates, so the build refuses f 3 and 4.

proc recipe::nand {cell options} {
    set copies [recipe::copies $options]
    set count [expr {4 * $copies}]
    lassign [recipe::grid $count $options] width columns gates
    set series {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend series [expr {4 * $copy + 1}] [expr {4 * $copy + 3}]
    }

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 $count $options $series
    recipe::band pmos $columns 0 $count $options

    # gates
    set bridge [recipe::bridge $options]
    foreach gate $gates {
        route::gate_poly $gate $template::nmos_top $template::pmos_bottom $bridge
    }
    set pads {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        lassign [lrange $gates [expr {4 * $copy}] end] g0 g1 g2 g3
        route::gate_bar bottom $g1 $g2 $bridge
        route::gate_contact $g0 1
        route::gate_contact $g3 1
        route::gate_contact $g1 2
        lappend pads $g1
    }
    route::lane 1 [lindex $gates 0] [lindex $gates end] A
    if {$copies == 1} {
        route::pad 2 [lindex $pads 0] B
    } else {
        route::lane 2 [lindex $pads 0] [lindex $pads end] B
    }

    # rails and output
    for {set column 2} {$column < $count} {incr column 4} {
        recipe::to_vss [lindex $columns $column]
    }
    for {set column 0} {$column <= $count} {incr column 2} {
        recipe::to_vdd [lindex $columns $column]
    }
    recipe::nmos_up [lindex $columns 0] 3 Y
    recipe::nmos_up [lindex $columns end] 3 Y
    for {set column 1} {$column < $count} {incr column 2} {
        recipe::pmos_down [lindex $columns $column] 3 Y
    }
    route::lane 3 [lindex $columns 0] [lindex $columns end] Y

    # inner NMOS outputs on Metal2
    if {$copies > 1} {
        set outputs {}
        for {set column 0} {$column <= $count} {incr column 4} {
            set x [lindex $columns $column]
            if {$column > 0 && $column < $count} {
                recipe::nmos_column $x
            }
            lappend outputs $x
        }
        recipe::metal2_bar $outputs $template::output_bar
    }

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
