#------------------------------------------------------------------------
# endcap.tcl  ENDCAP, closes the tub ring at a row end
#------------------------------------------------------------------------

# The outer edge is at x = 0. The NWell wall over the buried layer closes
# the ring, and the tub tie sits a full buried-layer enclosure inside it.
proc recipe::endcap {cell options} {
    set width [expr {$template::endcap_sites * $template::site_width}]
    row::frame $width $template::wall_width
    route::rect nwell 0 $template::nbl_bottom $template::wall_width $template::nbl_top
    row::tub_tie $template::nbl_enclosure [expr {$width - $template::tie_inset}] $width
    return $width
}
