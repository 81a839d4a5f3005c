#------------------------------------------------------------------------
# template.tcl  Row template of the tub-smith cells
#------------------------------------------------------------------------

namespace eval template {

    # kit
    variable kit            ihp-sg13g2
    variable nmos_device    sg13_hv_nmos
    variable pmos_device    sg13_hv_pmos

    # site and row, um
    variable site_name      TubSite
    variable site_width     0.50
    variable row_height     5.46
    variable rail_width     0.44

    # routing tracks, um
    variable htrack_pitch   0.42
    variable htrack_offset  0.21
    variable vtrack_pitch   0.50
    variable vtrack_offset  0.25

    # wells and buried layer, um from the cell's bottom edge
    variable ring_bottom   -0.31
    variable ring_top       0.31
    variable nbl_bottom    -0.31
    variable nbl_top        6.23
    variable nwell_top      6.23
    variable well_gap       0.62

    # device bands, um
    variable nmos_bottom    0.93
    variable pmos_top_max   4.88
    variable active_edge    0.11

    # X1 devices, um
    variable nmos_width     0.81
    variable pmos_width     1.89
    variable nmos_length    0.60
    variable pmos_length    0.50
    variable nmos_lmin      0.45
    variable pmos_lmin      0.40
    variable column_max     2.71

    # one finger pitch for both devices: the longer gate plus a contacted gap
    variable contact_gap    0.38

    # NWell tie under the VDD rail, um
    variable tie_height     0.30

    # gap between the bands: three Metal1 lanes and the poly bars beside
    # the bands; contacted columns end flush with their contacts there
    variable lanes          {1.965 2.355 2.745}
    variable lane_height    0.21
    variable bottom_bar     {1.81 1.96}
    variable top_bar        {2.78 2.91}
    variable contact_inset  0.07

    # tub ties
    variable tie_pitch      12.0

    # endcap: NWell wall and the tub tie behind it, um
    variable wall_width     0.62
    variable nbl_enclosure  1.24
    variable endcap_sites   4
    variable tap_sites      2
    variable tie_inset      0.19

    # VNB on Metal3, centred on a horizontal track
    variable vnb_track      3
    variable vnb_height     0.30

    # derived
    variable nmos_top     [expr {$nmos_bottom + $nmos_width}]
    variable nwell_bottom [expr {$nmos_top + $well_gap}]
    variable pmos_bottom  [expr {$nwell_bottom + $well_gap}]
    variable pmos_top     [expr {$pmos_bottom + $pmos_width}]
    variable tub_bottom   $ring_top
    variable tub_top      $nwell_bottom
}

proc template::finger_pitch {} {
    variable nmos_length
    variable pmos_length
    variable contact_gap
    return [expr {max($nmos_length, $pmos_length) + $contact_gap}]
}

proc template::htrack {index} {
    variable htrack_pitch
    variable htrack_offset
    return [expr {$htrack_offset + $index * $htrack_pitch}]
}

proc template::vtrack {index} {
    variable vtrack_pitch
    variable vtrack_offset
    return [expr {$vtrack_offset + $index * $vtrack_pitch}]
}

proc template::sites_for {width} {
    variable site_width
    return [expr {int(ceil($width / $site_width - 1e-9))}]
}
