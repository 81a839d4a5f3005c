#------------------------------------------------------------------------
# tie.tcl  Tie-high and tie-low cells
#------------------------------------------------------------------------

# TIEHI  NMOS  VSS | g | g | Y | VSS     PMOS  VDD | g | Y
# TIELO  NMOS  VSS | h | Y               PMOS  VDD | h | h
# One gate runs across both bands. The holding device is diode-connected
# on the gate net, and the other device drives Y, so no gate is tied to a
# rail. The diode sits on the lane next to its own band, and the output
# column stops one lane short of it.

# TIEHI carries a keeper NMOS, gated by Y, that holds g at VSS. Without
# it the tub junction of the diode drain pulls g below VSS under reverse
# tub bias (-0.52 V at ss_rbb on the tie bench), and the output PMOS sees
# more than its 3.3 V gate rating.

proc recipe::tie {cell options} {
    recipe::single tie $options
    set function [cells::field $cell function]
    switch -- $function {
        1       { set level high }
        0       { set level low }
        default { error "function: the tie recipe draws a constant; '$function' is none, allowed: 1, 0" }
    }
    set fingers [expr {$level eq "high" ? 2 : 1}]
    lassign [recipe::grid $fingers $options] width columns gates
    lassign $columns source drain outer
    lassign $gates gate keeper

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 $fingers $options
    recipe::band pmos $columns 0 1 $options

    # gate across the gap
    set length [expr {min([dict get $options nmos_l], [dict get $options pmos_l])}]
    route::gate_poly $gate $template::nmos_top $template::pmos_bottom $length

    # rails
    recipe::to_vss $source
    recipe::to_vdd $source

    # diode and output
    if {$level eq "high"} {
        route::gate_contact $gate 1
        route::lane 1 $gate $drain
        recipe::nmos_up $drain 1 ""
        recipe::pmos_down $drain 2 Y

        # keeper
        recipe::to_vss $outer
        route::gate_poly $keeper $template::nmos_top [route::lane_y 2] [dict get $options nmos_l]
        route::gate_contact $keeper 2
        route::lane 2 $drain $keeper Y
    } else {
        # No keeper: h leaks only into the NWell at VDD, and no corner puts it over 2 uV above VDD.
        route::gate_contact $gate 3
        route::lane 3 $gate $drain
        recipe::pmos_down $drain 3 ""
        recipe::nmos_up $drain 2 Y
    }

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
