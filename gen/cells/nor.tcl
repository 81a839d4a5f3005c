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

proc recipe::nor {cell options} {
    recipe::single nor $options
    lassign [recipe::grid 8 $options] width columns gates
    lassign $columns c0 c1 c2 c3 c4 c5 c6 c7 c8
    set inputs {A B A B B A B A}
    set nmos_gates 6

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 $nmos_gates $options
    recipe::band pmos $columns 0 8 $options {1 3 5 7}

    # gates, the last two on the PMOS alone
    set length [dict get $options pmos_l]
    set index 0
    foreach gate $gates input $inputs {
        set lane [expr {$input eq "A" ? 2 : 3}]
        set bottom $template::nmos_top
        if {$index >= $nmos_gates} {
            set bottom [expr {[route::lane_y $lane] - $template::poly_pad / 2.0}]
        }
        route::gate_poly $gate $bottom $template::pmos_bottom $length
        route::gate_contact $gate $lane
        incr index
    }
    route::lane 2 [lindex $gates 0] [lindex $gates 7] A
    route::lane 3 [lindex $gates 1] [lindex $gates 6] B

    # rails
    foreach x [list $c0 $c2 $c4 $c6] {
        recipe::to_vss $x
    }
    recipe::to_vdd $c2
    recipe::to_vdd $c6

    # output
    foreach x [list $c1 $c3 $c5] {
        recipe::nmos_up $x 1 Y
    }
    recipe::pmos_down $c0 1 Y
    recipe::pmos_down $c8 1 Y
    route::lane 1 $c0 $c8 Y

    # PMOS output columns on Metal2
    set y [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]
    set via $template::via_size
    foreach x [list $c0 $c4 $c8] {
        route::centred via1 $x $y $via $via
    }
    set half [expr {[lindex $template::via_metal2 1] / 2.0}]
    route::rect metal2 [expr {$c0 - $half}] [expr {$y - $half}] [expr {$c8 + $half}] [expr {$y + $half}]

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
