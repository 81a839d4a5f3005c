#------------------------------------------------------------------------
# inverter.tcl  Inverter family, one finger per drive step
#------------------------------------------------------------------------

proc recipe::inverter {cell options} {
    set fingers [expr {[dict get $options drive] * [dict get $options multiplier]}]
    set pitch [template::finger_pitch]
    set diffusion [device::diffusion $fingers]
    set width [expr {[template::sites_for [expr {$diffusion + 2 * $template::active_edge}]] * $template::site_width}]
    set left [expr {($width - $diffusion) / 2.0}]
    set nmos_y [expr {($template::nmos_bottom + $template::nmos_top) / 2.0}]
    set pmos_y [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]
    set middle [expr {$width / 2.0}]

    row::frame $width
    row::pmos_implant $width
    device::place nmos $middle $nmos_y $template::nmos_width [dict get $options nmos_l] $fingers
    device::place pmos $middle $pmos_y $template::pmos_width [dict get $options pmos_l] $fingers

    # gates joined in poly across the gap
    set gap_y [expr {($template::nmos_top + $template::pmos_bottom) / 2.0}]
    set half_gate [expr {[dict get $options pmos_l] / 2.0}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$left + 0.15 + $pitch / 2.0 + $finger * $pitch}]
        route::rect poly [expr {$x - $half_gate}] $template::nmos_top [expr {$x + $half_gate}] $template::pmos_bottom
        lappend gates $x
    }
    if {$fingers > 1} {
        route::rect poly [lindex $gates 0] [expr {$gap_y - 0.15}] [lindex $gates end] [expr {$gap_y + 0.15}]
    }

    # input pin on the first gate
    set gate [lindex $gates 0]
    route::poly_contact $gate $gap_y
    route::rect metal1 [expr {$gate - 0.13}] 1.90 [expr {$gate + 0.13}] 2.82
    route::pin A metal1 [expr {$gate - 0.13}] 1.90 [expr {$gate + 0.13}] 2.82

    # sources to the rails, drains to the output
    set drains {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$left + 0.15 + $column * $pitch}]
        if {$column % 2 == 0} {
            route::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$template::nmos_top - 0.02}]
            route::rect metal1 [expr {$x - 0.13}] [expr {$template::pmos_bottom + 0.02}] [expr {$x + 0.13}] $template::row_height
        } else {
            set shape [list [expr {$x - 0.13}] [expr {$template::nmos_bottom + 0.02}] [expr {$x + 0.13}] [expr {$template::pmos_top - 0.02}]]
            route::rect metal1 {*}$shape
            route::pin Y metal1 {*}$shape
            lappend drains $x
        }
    }
    if {[llength $drains] > 1} {
        set shape [list [expr {[lindex $drains 0] - 0.13}] 2.56 [expr {[lindex $drains end] + 0.13}] 2.80]
        route::rect metal1 {*}$shape
        route::pin Y metal1 {*}$shape
    }
    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
