#------------------------------------------------------------------------
# fill.tcl  FILL, one site of rails, wells, tub and dummy poly
#------------------------------------------------------------------------

proc recipe::fill {cell options} {
    set width $template::site_width
    row::frame $width
    set middle [expr {$width / 2.0}]
    route::rect poly [expr {$middle - 0.10}] [expr {$template::nmos_bottom + 0.07}] \
        [expr {$middle + 0.10}] [expr {$template::pmos_top - 0.07}]
    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
