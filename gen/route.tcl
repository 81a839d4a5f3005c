#------------------------------------------------------------------------
# route.tcl  Paint, contacts, vias and pins
#------------------------------------------------------------------------

namespace eval route {
    variable pins {}
}

proc route::um {value} {
    set steps [expr {round($value / $template::grid)}]
    return [format %.3f [expr {$steps * $template::grid}]]
}

proc route::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc route::rect_erase {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

#------------------------------------------------------------------------
# Gap between the bands
#------------------------------------------------------------------------

proc route::lane_y {lane} {
    return [lindex $template::lanes [expr {$lane - 1}]]
}

# Metal1 segment along a lane, from x1 to x2 at the contact centres
proc route::lane {lane x1 x2 {net ""}} {
    set y [lane_y $lane]
    set half [expr {$template::lane_height / 2.0}]
    set end [expr {$template::column_width / 2.0}]
    set shape [list [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]]
    rect metal1 {*}$shape
    if {$net ne ""} {
        pin $net metal1 {*}$shape
    }
}

# input pad on a lane, long enough for M1.d and for a Via1 with its end cap
proc route::pad {lane x net} {
    set y [lane_y $lane]
    set half [expr {$template::lane_height / 2.0}]
    set end [expr {$template::pad_length / 2.0}]
    set shape [list [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]]
    rect metal1 {*}$shape
    pin $net metal1 {*}$shape
}

# gate poly across the gap, or a stub from one band to a height
proc route::gate_poly {x y1 y2 length} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# poly bar joining neighbouring gates beside a band
proc route::gate_bar {side x1 x2 length} {
    set half [expr {$length / 2.0}]
    lassign [expr {$side eq "bottom" ? $template::bottom_bar : $template::top_bar}] y1 y2
    rect poly [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
}

# gate contact on a lane
proc route::gate_contact {x lane} {
    poly_contact $x [lane_y $lane]
}

# Metal1 column over a contacted diffusion column, from y1 to y2
proc route::column {x y1 y2 {net ""}} {
    set half [expr {$template::column_width / 2.0}]
    set shape [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
    rect metal1 {*}$shape
    if {$net ne ""} {
        pin $net metal1 {*}$shape
    }
}

# poly contact with its poly and Metal1 pads
proc route::poly_contact {x y} {
    centred poly $x $y $template::poly_pad $template::poly_pad
    centred pc $x $y $template::contact_size $template::contact_size
}

# Via1, and Via2 above it when top is metal3
proc route::via_stack {x y top} {
    set via $template::via_size
    centred metal1 $x $y {*}$template::via_metal1
    centred via1 $x $y $via $via
    centred metal2 $x $y {*}$template::via_metal2
    if {$top eq "metal3"} {
        centred via2 $x $y $via $via
    }
}

# a rectangle of the given width and height centred on (x, y)
proc route::centred {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a pin is labelled after flattening, so only its rectangle is kept here
proc route::pin {name layer x1 y1 x2 y2} {
    variable pins
    lappend pins [list $name $layer [um $x1] [um $y1] [um $x2] [um $y2]]
}

proc route::label_pins {ports} {
    variable pins
    foreach entry $pins {
        lassign $entry name layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        label $name c $layer
        set index [expr {[lsearch -exact $ports $name] + 1}]
        if {$index < 1} {
            error "pin: '$name' is not a port of this cell; ports are $ports"
        }
        port make $index
        port use [string tolower [cells::port $name lef]]
        switch -- [cells::role $name] {
            input   { port class input }
            output  { port class output }
            default { port class inout }
        }
    }
}
