#------------------------------------------------------------------------
# device.tcl  Kit transistors through magic::gencell
#------------------------------------------------------------------------

namespace eval device {
    variable count 0
}

# Place a device with its diffusion centred on (x, y). Gate contacts are
# left off: the recipes join N and P gates in poly across the gap.
proc device::place {kind x y width length fingers} {
    variable count
    set pitch [template::finger_pitch]
    set gap [expr {0.19 + ($pitch - $template::contact_gap - $length) / 2.0}]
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
    select clear
    return $name
}

# diffusion length of a finger row
proc device::diffusion {fingers} {
    return [expr {$fingers * [template::finger_pitch] + 0.30}]
}
