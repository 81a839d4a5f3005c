#------------------------------------------------------------------------
# tap.tcl  TAPBB, the tub tie of a row segment
#------------------------------------------------------------------------

proc recipe::tap {cell options} {
    set width [expr {$template::tap_sites * $template::site_width}]
    row::frame $width
    row::tub_tie $template::tie_inset [expr {$width - $template::tie_inset}] $width
    return $width
}
