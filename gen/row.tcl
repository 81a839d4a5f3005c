#------------------------------------------------------------------------
# row.tcl  Rails, wells, buried layer, tub and NWell tie
#------------------------------------------------------------------------

namespace eval row {
    variable hints {}
}

# tie_from lets the end cap keep its NWell tie clear of the outer wall
proc row::frame {width {tie_from 0}} {
    set height $template::row_height
    set rail [expr {$template::rail_width / 2.0}]

    # buried layer, wells and tub
    route::rect dnwell 0 $template::nbl_bottom $width $template::nbl_top
    route::rect nwell 0 $template::ring_bottom $width $template::ring_top
    route::rect nwell 0 $template::nwell_bottom $width $template::nwell_top
    route::rect pwell 0 $template::tub_bottom $width $template::tub_top

    # rails
    route::rect metal1 0 -$rail $width $rail
    route::rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    route::pin VSS metal1 0 -$rail $width $rail
    route::pin VDD metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]

    # NWell tie, one contact per site
    set half [expr {$template::tie_height / 2.0}]
    set contact $template::contact_size
    route::rect hvntap $tie_from [expr {$height - $half}] $width [expr {$height + $half}]
    set sites [expr {int(round($width / $template::site_width))}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [template::vtrack $site]
        if {$x - $contact / 2.0 < $tie_from + $template::contact_enclosure - 1e-9} {
            continue
        }
        route::centred hvntapc $x $height $contact $contact
    }
}

# tub tie with VNB brought up to a Metal3 pin on the template's track,
# the pin running edge to edge so that neighbouring taps merge
proc row::tub_tie {x1 x2 width} {
    set y1 $template::nmos_bottom
    set y2 $template::nmos_top
    set inset $template::contact_enclosure
    route::rect hvptap $x1 $y1 $x2 $y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set contact [expr {($x2 - $x1 - 2 * $inset >= $template::tie_bar) ? $template::tie_bar : $template::contact_size}]
    set half [expr {$contact / 2.0}]
    route::rect hvptapc [expr {$middle - $half}] [expr {$y1 + $inset}] [expr {$middle + $half}] [expr {$y2 - $inset}]
    set pad [expr {max($half + $template::metal_enclosure, [lindex $template::via_metal1 0] / 2.0)}]
    set end $template::column_end
    route::rect metal1 [expr {$middle - $pad}] [expr {$y1 + $end}] [expr {$middle + $pad}] [expr {$y2 - $end}]
    set y [template::htrack $template::vnb_track]
    route::via_stack $middle $y metal3
    set half [expr {$template::vnb_height / 2.0}]
    route::rect metal3 0 [expr {$y - $half}] $width [expr {$y + $half}]
    route::pin VNB metal3 0 [expr {$y - $half}] $width [expr {$y + $half}]
}

# Mask hints go on the flattened cell, so they are only collected here.
proc row::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [route::um $x1] [route::um $y1] [route::um $x2] [route::um $y2]
}

# ThickGateOx over the whole cell and its wells
proc row::thick_oxide {width} {
    hint THKOX 0 $template::nbl_bottom $width $template::nbl_top
}

# pSD of the PMOS band edge to edge. Magic grows it from each gate and
# diffusion apart, which leaves notches under pSD.b between abutted cells.
proc row::pmos_implant {width} {
    set margin $template::psd_enclosure
    hint PSD 0 [expr {$template::pmos_bottom - $margin}] $width [expr {$template::pmos_top + $margin}]
}

proc row::apply_hints {} {
    variable hints
    dict for {layer rects} $hints {
        property MASKHINTS_$layer $rects
    }
}
