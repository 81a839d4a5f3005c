#------------------------------------------------------------------------
# inverter.tcl  Inverter family, one finger per drive step
#------------------------------------------------------------------------

proc recipe::inverter {cell options} {
    set fingers [expr {[dict get $options drive] * [dict get $options multiplier]}]
    set nmos_length [dict get $options nmos_l]
    set pmos_length [dict get $options pmos_l]
    set pitch [recipe::pitch $options]
    set diffusion [device::diffusion $fingers $pitch]
    set width [expr {[template::sites_for [expr {$diffusion + 2 * $template::active_edge}]] * $template::site_width}]
    set first [expr {($width - $diffusion) / 2.0 + $template::column_inset}]
    set nmos_y [expr {($template::nmos_bottom + $template::nmos_top) / 2.0}]
    set pmos_y [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]
    set middle [expr {$width / 2.0}]

    row::frame $width
    row::pmos_implant $width
    device::place nmos $middle $nmos_y $template::nmos_width $nmos_length $fingers $pitch
    device::place pmos $middle $pmos_y $template::pmos_width $pmos_length $fingers $pitch

    # gates joined in poly across the gap
    set gap_y [expr {($template::nmos_top + $template::pmos_bottom) / 2.0}]
    set bridge [recipe::bridge $options]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$first + $pitch / 2.0 + $finger * $pitch}]
        route::gate_poly $x $template::nmos_top $template::pmos_bottom $bridge
        lappend gates $x
    }
    if {$fingers > 1} {
        set half [expr {$template::poly_pad / 2.0}]
        route::rect poly [lindex $gates 0] [expr {$gap_y - $half}] [lindex $gates end] [expr {$gap_y + $half}]
    }

    # input pin on the first gate
    set gate [lindex $gates 0]
    route::poly_contact $gate $gap_y
    route::column $gate {*}$template::input_pin A

    # sources to the rails, drains to the output
    set end $template::column_end
    set drains {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$first + $column * $pitch}]
        if {$column % 2 == 0} {
            route::column $x 0 [expr {$template::nmos_top - $end}]
            route::column $x [expr {$template::pmos_bottom + $end}] $template::row_height
        } else {
            route::column $x [expr {$template::nmos_bottom + $end}] [expr {$template::pmos_top - $end}] Y
            lappend drains $x
        }
    }
    if {[llength $drains] > 1} {
        set half [expr {$template::column_width / 2.0}]
        lassign $template::drain_bar y1 y2
        set shape [list [expr {[lindex $drains 0] - $half}] $y1 [expr {[lindex $drains end] + $half}] $y2]
        route::rect metal1 {*}$shape
        route::pin Y metal1 {*}$shape
    }
    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
