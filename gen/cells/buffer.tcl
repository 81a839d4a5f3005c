#------------------------------------------------------------------------
# buffer.tcl  Buffer, one-finger inverter driving the output stage
#------------------------------------------------------------------------

# NMOS  n | A | VSS | n | Y | n | VSS
# PMOS  n | A | VDD | n | Y | n | VDD
# Both stages share one diffusion. Lane 1 carries the A pad, lane 2 takes
# n from its column over the A gate to the output gates.

# First stage of s fingers into an output stage of 2, loaded by four
# BUFX2 inputs (4s): the stage efforts 2/s and 2s have a fixed product,
# and their sum is least at s = 1.

# drawn at the cell list's drive and the release lengths only
proc recipe::buffer_options {cell options} {
    set drive [cells::field $cell drive]
    if {[dict get $options drive] != $drive} {
        error "drive: the buffer recipe draws the drive of the cell list only; allowed: $drive"
    }
    if {[dict get $options multiplier] != 1} {
        error "multiplier: the buffer recipe draws multiplier 1 only; allowed: 1"
    }
    foreach {key release} [list nmos_l $template::nmos_length pmos_l $template::pmos_length] {
        if {abs([dict get $options $key] - $release) > 1e-9} {
            error "$key: the buffer recipe draws the release length only; allowed: [format %.2f $release] um"
        }
    }
}

proc recipe::buffer {cell options} {
    recipe::buffer_options $cell $options
    set drive [dict get $options drive]
    lassign [recipe::grid [expr {$drive + 1}] $options] width columns gates
    set input [lindex $gates 0]
    set node [lindex $columns 0]

    row::frame $width
    row::pmos_implant $width
    recipe::band nmos $columns 0 [expr {$drive + 1}] $options
    recipe::band pmos $columns 0 [expr {$drive + 1}] $options

    # gates
    set length [dict get $options pmos_l]
    foreach gate $gates {
        route::gate_poly $gate $template::nmos_top $template::pmos_bottom $length
    }
    route::gate_bar top [lindex $gates 1] [lindex $gates end] $length

    # input pad as close to the n column as the Metal1 space allows
    route::gate_contact $input 1
    set pad [expr {$node + $template::column_width / 2.0 + $template::metal_space + $template::pad_length / 2.0}]
    route::pad 1 $pad A

    # n to the output stage
    lassign [recipe::nmos_contacts] bottom
    lassign [recipe::pmos_contacts] - top
    route::column $node $bottom $top
    route::gate_contact [lindex $gates 1] 2
    route::lane 2 $node [lindex $gates 1]

    # rails and output
    for {set index 1} {$index <= $drive + 1} {incr index} {
        set x [lindex $columns $index]
        if {$index % 2} {
            recipe::to_vss $x
            recipe::to_vdd $x
        } else {
            route::column $x $bottom $top Y
        }
    }

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
