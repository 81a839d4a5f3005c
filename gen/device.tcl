#------------------------------------------------------------------------
# device.tcl  Kit transistors through magic::gencell
#------------------------------------------------------------------------

namespace eval device {
    variable count 0
}

# Place a device with its diffusion centred on (x, y). Gate contacts are
# left off: the recipes join N and P gates in poly across the gap. The
# shorter device of a pair takes the spare pitch in its contact gaps,
# measured by the generator from the gate to the contact centre.
proc device::place {kind x y width length fingers pitch} {
    variable count
    set spare [expr {($pitch - $template::contact_gap - $length) / 2.0}]
    set gap [expr {$template::contact_to_gate + $template::contact_size / 2.0 + $spare}]
    switch -- $kind {
        nmos { set generator sg13g2::$template::nmos_device }
        pmos { set generator sg13g2::$template::pmos_device }
        default { error "device: unknown kind '$kind'; allowed: nmos, pmos" }
    }
    set name [string index $kind 0][incr count]
    box 0 0 0 0
    magic::gencell $generator $name w $width l $length nf $fingers m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 \
        gate_to_diffcont [format %.3f $gap]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [route::um [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [route::um [expr {$y - ($y1 + $y2) / 2.0}]]
    move to [route::um [expr {$x1 + $dx}]] [route::um [expr {$y1 + $dy}]]

    # flattened at once so that recipes can take contacts out of a stack
    flatten -doinplace $name
    box [route::um [expr {$x1 + $dx}]] [route::um [expr {$y1 + $dy}]] \
        [route::um [expr {$x2 + $dx}]] [route::um [expr {$y2 + $dy}]]
    erase labels
    select clear
    return $name
}

# Take the contact out of one diffusion column, so that the devices on
# either side share it as an uncontacted series node.
proc device::uncontact {kind x} {
    if {$kind eq "nmos"} {
        set y1 $template::nmos_bottom
        set y2 $template::nmos_top
        set diffusion hvndiff
        set contact hvndc
    } else {
        set y1 $template::pmos_bottom
        set y2 $template::pmos_top
        set diffusion hvpdiff
        set contact hvpdc
    }
    set half [expr {$template::contact_size / 2.0}]
    set metal [expr {$template::column_width / 2.0}]
    route::rect_erase $contact [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    route::rect_erase metal1 [expr {$x - $metal}] $y1 [expr {$x + $metal}] $y2
    route::rect $diffusion [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# diffusion length of a finger row
proc device::diffusion {fingers pitch} {
    return [expr {$fingers * $pitch + 2 * $template::column_inset}]
}
