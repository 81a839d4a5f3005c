#------------------------------------------------------------------------
# route.tcl  Paint, contacts, vias and pins
#------------------------------------------------------------------------

namespace eval route {
    variable pins {}
}

proc route::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc route::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# poly contact with its poly and Metal1 pads
proc route::poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1, and Via2 above it when top is metal3
proc route::via_stack {x y top} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    if {$top eq "metal3"} {
        rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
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
        switch -- $name {
            VDD     { port use power;  port class inout }
            VSS     { port use ground; port class inout }
            VNB     { port use ground; port class inout }
            Y - Q   { port use signal; port class output }
            default { port use signal; port class input }
        }
    }
}
