#------------------------------------------------------------------------
# nor.tcl  NOR2, four fingers on each series PMOS
#------------------------------------------------------------------------

# PMOS  Y | A | p1 | B | VDD | A | p2 | B | Y | B | p3 | A | VDD | B | p4 | A | Y
# NMOS  VSS | A | Y | B | VSS | A | Y | B | VSS | B | Y | A | VSS
# p1 to p4 are uncontacted. Lane 1 carries the output, lane 2 A and lane
# 3 B. The PMOS output columns join on a Metal2 bar across their band,
# so the middle one stays out of the input lanes.

# Each input has three NMOS fingers and four on its series PMOS, and
# half of the PMOS stacks have A next to the output, half B. In vtc runs
# on the schematic, one NMOS and two PMOS fingers left NMH at 0.84 V at
# ss_rbb, two and two left NML at 0.87 V at ff_fbb, and two and three
# left NMH of the input next to VDD in two of the three stacks at
# 0.8997 V at ss_rbb.

# The finger factor f (drive times multiplier) draws the pattern f times,
# each copy sharing its end output column with the next. Only the two
# outer PMOS output columns come down to lane 1, the others joining them
# on the Metal2 bar. Between two tub ties this reaches f 1 up to a longer
# gate of 0.74 um. Two copies are 15.00 um wide at the shortest gates, so
# the build refuses f 2 to 4.

proc recipe::nor {cell options} {
    set copies [recipe::copies $options]
    set count [expr {8 * $copies}]
    lassign [recipe::grid $count $options] width columns gates
    set inputs [lrepeat $copies A B A B B A B A]
    set nmos_gates 6

    row::frame $width
    row::pmos_implant $width
    set series {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set first [expr {8 * $copy}]
        recipe::band nmos $columns $first [expr {$first + $nmos_gates}] $options
        foreach column {1 3 5 7} {
            lappend series [expr {$first + $column}]
        }
    }
    recipe::band pmos $columns 0 $count $options $series

    # gates, the last two of each copy on the PMOS alone
    set bridge [recipe::bridge $options]
    set index 0
    foreach gate $gates input $inputs {
        set lane [expr {$input eq "A" ? 2 : 3}]
        set bottom $template::nmos_top
        if {$index % 8 >= $nmos_gates} {
            set bottom [expr {[route::lane_y $lane] - $template::poly_pad / 2.0}]
        }
        route::gate_poly $gate $bottom $template::pmos_bottom $bridge
        route::gate_contact $gate $lane
        incr index
    }
    route::lane 2 [lindex $gates 0] [lindex $gates end] A
    route::lane 3 [lindex $gates 1] [lindex $gates end-1] B

    # rails
    for {set copy 0} {$copy < $copies} {incr copy} {
        set first [expr {8 * $copy}]
        foreach column {0 2 4 6} {
            recipe::to_vss [lindex $columns [expr {$first + $column}]]
        }
        foreach column {2 6} {
            recipe::to_vdd [lindex $columns [expr {$first + $column}]]
        }
    }

    # output
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach column {1 3 5} {
            recipe::nmos_up [lindex $columns [expr {8 * $copy + $column}]] 1 Y
        }
    }
    recipe::pmos_down [lindex $columns 0] 1 Y
    recipe::pmos_down [lindex $columns end] 1 Y
    route::lane 1 [lindex $columns 0] [lindex $columns end] Y

    # PMOS output columns on Metal2
    set outputs {}
    for {set column 0} {$column <= $count} {incr column 4} {
        lappend outputs [lindex $columns $column]
    }
    recipe::metal2_bar $outputs [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
