#------------------------------------------------------------------------
# tie.tcl  Tie-high and tie-low cells
#------------------------------------------------------------------------

# TIEHI  NMOS  VSS | g | g     PMOS  VDD | g | Y
# TIELO  NMOS  VSS | g | Y     PMOS  VDD | g | g
# One gate runs across both bands. The holding device is diode-connected
# on the gate net g, and the other device drives Y, so neither gate is
# tied to a rail. The diode sits on the lane next to its own band, and
# the output column stops one lane short of it.

proc recipe::tie {cell options} {
    recipe::single tie $options
    set function [cells::field $cell function]
    switch -- $function {
        1       { set level high }
        0       { set level low }
        default { error "function: the tie recipe draws a constant; '$function' is none, allowed: 1, 0" }
    }
    lassign [recipe::grid 1 $options] width columns gates
    lassign $columns source drain
    set gate [lindex $gates 0]

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 1 $options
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
    } else {
        route::gate_contact $gate 3
        route::lane 3 $gate $drain
        recipe::pmos_down $drain 3 ""
        recipe::nmos_up $drain 2 Y
    }

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
