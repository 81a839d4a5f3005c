#------------------------------------------------------------------------
# template.tcl  Row template of the tub-smith cells
#------------------------------------------------------------------------

namespace eval template {

    #--------------------------------------------------------------------
    # Kit
    #--------------------------------------------------------------------

    variable kit                ihp-sg13g2
    variable nmos_device        sg13_hv_nmos
    variable pmos_device        sg13_hv_pmos

    # rule sizes, um
    variable grid               0.005
    variable contact_size       0.16
    variable contact_enclosure  0.07
    variable contact_to_gate    0.11
    variable metal_enclosure    0.05
    variable metal_space        0.18
    variable nmos_lmin          0.45
    variable pmos_lmin          0.40
    variable psd_enclosure      0.40

    #--------------------------------------------------------------------
    # Row
    #--------------------------------------------------------------------

    # site and row, um
    variable site_name          TubSite
    variable site_width         0.50
    variable row_height         5.46
    variable rail_width         0.44

    # routing tracks, um
    variable htrack_pitch       0.42
    variable htrack_offset      0.21
    variable vtrack_pitch       0.50
    variable vtrack_offset      0.25

    # wells and buried layer, um from the cell's bottom edge
    variable ring_bottom       -0.31
    variable ring_top           0.31
    variable nbl_bottom        -0.31
    variable nbl_top            6.23
    variable nwell_top          6.23
    variable well_gap           0.62

    # device bands, um
    variable nmos_bottom        0.93
    variable pmos_top_max       4.88
    variable active_edge        0.11

    # NWell tie under the VDD rail, um
    variable tie_height         0.30

    #--------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------

    # X1 devices, um
    variable nmos_width         0.81
    variable pmos_width         1.89
    variable nmos_length        0.60
    variable pmos_length        0.50
    variable column_max         2.71

    # Longest gates and most fingers (drive times multiplier) that a
    # variant may ask for. The build also refuses a cell wider than the
    # room between two TAPBB at the tie pitch, 9.50 um, which four fingers
    # reach above 1.86 um.
    variable nmos_lmax          2.00
    variable pmos_lmax          2.00
    variable length_step        0.01
    variable finger_max         4

    # Metal1 column over contacts, and its end short of a band edge, um
    variable column_width       0.26
    variable column_end         0.02

    # poly pad of a gate contact, um
    variable poly_pad           0.30

    #--------------------------------------------------------------------
    # Gap between the bands
    #--------------------------------------------------------------------

    # Three Metal1 lanes and the poly bars beside the bands. Contacted
    # columns of the stacked recipes end flush with their contacts there.
    variable lanes              {1.965 2.355 2.745}
    variable lane_height        0.21
    variable bottom_bar         {1.81 1.96}
    variable top_bar            {2.78 2.91}
    variable contact_inset      0.07
    variable pad_length         0.44

    # inverter input pin and drain bar, um
    variable input_pin          {1.90 2.82}
    variable drain_bar          {2.56 2.80}

    # AOI21 input C pad, offset to the right of its gate, um
    variable pad_shift          0.09

    # Via1 with its Metal1 and Metal2 pads, width and height in um
    variable via_size           0.20
    variable via_metal1         {0.30 0.20}
    variable via_metal2         {0.50 0.30}

    # Metal2 bars of a stacked recipe drawn more than once, centre heights
    # in um. Outputs join in the NMOS band, and an input whose lane is cut
    # joins on the lower bar (over lane 1) or the upper one (foot of the
    # PMOS band). The lower bar stands 0.25 um from the output bar and
    # from a Via1 pad on lane 2, clear of Mn.b.
    variable output_bar         1.25
    variable lower_bar          1.80
    variable upper_bar          3.15

    #--------------------------------------------------------------------
    # Ties and end caps
    #--------------------------------------------------------------------

    # Distance between tie centres along a row, um. The INVX4 segment of
    # the tub bench sets it: at ff_fbb one site more, 11.0 um, bounced
    # 0.301 V against the 0.3 V row.
    variable tie_pitch          10.5

    # endcap: NWell wall and the tub tie behind it, um
    variable wall_width         0.62
    variable nbl_enclosure      1.24
    variable endcap_sites       4
    variable tap_sites          2
    variable tie_inset          0.19

    # tub tie contact, a bar where the tie has room for it, um
    variable tie_bar            0.50

    # VNB on Metal3, centred on a horizontal track
    variable vnb_track          3
    variable vnb_height         0.30

    #--------------------------------------------------------------------
    # Derived
    #--------------------------------------------------------------------

    variable nmos_top       [expr {$nmos_bottom + $nmos_width}]
    variable nwell_bottom   [expr {$nmos_top + $well_gap}]
    variable pmos_bottom    [expr {$nwell_bottom + $well_gap}]
    variable pmos_top       [expr {$pmos_bottom + $pmos_width}]
    variable tub_bottom     $ring_top
    variable tub_top        $nwell_bottom

    # contacted gap between two gates, and a contact centre from the end
    # of its diffusion
    variable contact_gap    [expr {2 * $contact_to_gate + $contact_size}]
    variable column_inset   [expr {$contact_enclosure + $contact_size / 2.0}]
}

# One finger pitch for both devices: the longer gate plus a contacted gap.
# It is never less than two Metal1 columns and their spaces, because an
# input pin stands on the gate between two contacted columns (0.88 um).
proc template::finger_pitch {nmos_length pmos_length} {
    variable contact_gap
    variable column_width
    variable metal_space
    set contacted [expr {max($nmos_length, $pmos_length) + $contact_gap}]
    return [expr {max($contacted, 2 * ($column_width + $metal_space))}]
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
