#------------------------------------------------------------------------
# vote_route.tcl  Placed and routed vote for the timing tests
#------------------------------------------------------------------------

# Run from a script that sets out, the folder that receives placed.odb
# and routed.odb.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root tech template.tcl]

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef [file join $root lef tubsmith_site.lef]
read_lef [file join $root lef tubsmith.lef]
read_verilog [file join $root tests cases block vote_mapped.v]
link_design vote

# three rows
initialize_floorplan -die_area {0 0 30 30} -core_area {4 4.62 26 25.62} -site $template::site_name
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer \
        -x_offset $template::vtrack_offset -x_pitch $template::vtrack_pitch \
        -y_offset $template::htrack_offset -y_pitch $template::htrack_pitch
}

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.5
detailed_placement
write_db [file join $out placed.odb]

set_routing_layers -signal Metal2-Metal4
global_route
detailed_route
write_db [file join $out routed.odb]
