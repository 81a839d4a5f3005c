#------------------------------------------------------------------------
# flow.tcl  Floorplan, power grid, placement and routing of the block
#------------------------------------------------------------------------

# Run as: TUB_BLOCK=FOLDER openroad -exit -no_init block/flow.tcl
# FOLDER (default build/block) holds synth.v and takes every output.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source $flow::root/tech/template.tcl
source $flow::root/cells.tcl

#------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------

namespace eval flow {
    variable top        sensor_if
    variable logic      [lmap cell [cells::names yes] {
        expr {[cells::field $cell function] ne "" ? $cell : [continue]}
    }]
    variable ties       {TAPBB ENDCAP}

    # Logic utilisation is tried from the start down to the floor until
    # detailed placement succeeds. With the three cells of release 0.1 and
    # a tie every 12 um it legalised at 0.75 to 0.77; with the twelve cells
    # and a tie every 10.5 um it legalised at the start. The step reached
    # can move by one between runs that differ only in their paths, because
    # OpenROAD's detailed placement follows the memory layout.
    variable util_start 0.80
    variable util_floor 0.70
    variable util_step  0.01

    # core margins
    variable margin_sites       10
    variable margin_rows        1

    # Metal4 straps, um from the core's left edge
    variable strap_pitch        30.0
    variable strap_width        1.0
    variable strap_offset       10.0
    variable vnb_strap_width    0.5
    variable vnb_strap_offset   25.0

    variable pin_keepout        1.0
    variable drt_iterations     64
}

#------------------------------------------------------------------------
# Arithmetic and log reading
#------------------------------------------------------------------------

# utilisation targets, highest first
proc flow::targets {start floor step} {
    set found {}
    for {set index 0} {$start - $index * $step >= $floor - 1e-9} {incr index} {
        lappend found [format %.2f [expr {$start - $index * $step}]]
    }
    if {![llength $found]} {
        error "no utilisation between $start and $floor"
    }
    return $found
}

# {rows sites} of a near-square core for the logic area at the target.
# Sites are rounded down, so the utilisation is never below the target.
proc flow::core {area target} {
    set core  [expr {$area / $target}]
    set rows  [expr {max(1, round(sqrt($core) / $template::row_height))}]
    set sites [expr {int(floor($core / ($rows * $template::row_height) / $template::site_width))}]
    return [list $rows $sites]
}

# {iteration violations ...} from detailed_route's log
proc flow::violations {log} {
    set iteration ""
    set found {}
    foreach line [split $log \n] {
        if {[regexp {Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration} $line -> number]} {
            set iteration $number
        } elseif {[regexp {Number of violations = (.*)\.} $line -> count]} {
            if {$iteration eq "" || ![string is digit -strict $count]} {
                error "unreadable router line: [string trim $line]"
            }
            lappend found $iteration $count
            set iteration ""
        }
    }
    if {![llength $found]} {
        error "no violation count in the router's log"
    }
    return $found
}

# the counts, when the last one is zero
proc flow::check_route {log} {
    set found [violations $log]
    if {[lindex $found end] != 0} {
        error "[lindex $found end] detailed-route violations left after iteration [lindex $found end-1]"
    }
    return $found
}

proc flow::last_figure {log pattern} {
    set matches [regexp -all -inline -- $pattern $log]
    if {![llength $matches]} {
        error "no match of '$pattern' in the router's log"
    }
    return [lindex $matches end]
}

# a master's box {x1 y1 x2 y2} placed at x y in an orientation
proc flow::placed_box {box orient x y width height} {
    lassign $box x1 y1 x2 y2
    if {$orient in {MY R180}} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    } elseif {$orient ni {R0 MX}} {
        error "orientation $orient is not one of a row cell"
    }
    if {$orient in {MX R180}} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# A pin lies on a stripe of exactly its height that runs past both its ends.
proc flow::on_stripe {pin stripes} {
    lassign $pin x1 y1 x2 y2
    foreach stripe $stripes {
        lassign $stripe left bottom right top
        if {$left <= $x1 && $right >= $x2 && $bottom == $y1 && $top == $y2} {
            return 1
        }
    }
    return 0
}

# only the procedures above when sourced outside OpenROAD
if {[info commands ::ord::get_db] eq ""} {
    return
}

#------------------------------------------------------------------------
# Steps
#------------------------------------------------------------------------

set flow::out [expr {[info exists ::env(TUB_BLOCK)] ? $::env(TUB_BLOCK) : "build/block"}]
set flow::report {}

proc flow::note {key args} {
    variable report
    lappend report [list $key {*}$args]
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::timed {name body} {
    set start [clock milliseconds]
    uplevel 1 $body
    note time_${name}_s [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc flow::um {dbu} {
    return [ord::dbu_to_microns $dbu]
}

proc flow::area {inst} {
    set master [$inst getMaster]
    return [expr {[um [$master getWidth]] * [um [$master getHeight]]}]
}

proc flow::floorplan {target} {
    variable block
    variable logic_area
    variable margin_sites
    variable margin_rows
    lassign [core $logic_area $target] rows sites
    set width  [expr {$sites * $template::site_width}]
    set height [expr {$rows * $template::row_height}]
    set x0     [expr {$margin_sites * $template::site_width}]
    set y0     [expr {$margin_rows * $template::row_height}]

    initialize_floorplan -site $template::site_name \
        -die_area  [list 0 0 [expr {$width + 2 * $x0}] [expr {$height + 2 * $y0}]] \
        -core_area [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]]

    foreach grid [$block getTrackGrids] {
        odb::dbTrackGrid_destroy $grid
    }
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer \
            -x_offset [expr {$x0 + $template::vtrack_offset}] -x_pitch $template::vtrack_pitch \
            -y_offset [expr {$y0 + $template::htrack_offset}] -y_pitch $template::htrack_pitch
    }
}

# VNB runs on Metal3 stripes through the tie pins, never on the rails.
# Rows alternate R0 and MX, so the stripes form two sets a row pair apart.
# pdngen trims a stripe back to its last via, which would leave the end
# caps off it, so trimming is skipped.
proc flow::power_grid {} {
    variable strap_pitch
    variable strap_width
    variable strap_offset
    variable vnb_strap_width
    variable vnb_strap_offset
    set track [template::htrack $template::vnb_track]
    set pair  [expr {2 * $template::row_height}]

    set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VNB
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4

    add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins -nets {VDD VSS}
    foreach offset [list $track [expr {$pair - $track}]] {
        add_pdn_stripe -grid core -layer Metal3 -width $template::vnb_height \
            -pitch $pair -offset $offset -nets VNB
    }
    add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_width \
        -pitch $strap_pitch -offset $strap_offset -nets {VDD VSS} -snap_to_grid -extend_to_boundary
    add_pdn_stripe -grid core -layer Metal4 -width $vnb_strap_width \
        -pitch $strap_pitch -offset $vnb_strap_offset -nets VNB -snap_to_grid -extend_to_boundary

    add_pdn_connect -grid core -layers {Metal1 Metal4}
    add_pdn_connect -grid core -layers {Metal3 Metal4}
    pdngen -skip_trim
}

# Signal pins keep clear of the strap ends and the VNB stripe ends, where
# a straight wire from the pin would run into a via stack.
proc flow::pin_exclusions {} {
    variable block
    variable pin_keepout
    set found {}
    foreach name {VDD VSS VNB} {
        foreach wire [[$block findNet $name] getSWires] {
            foreach box [$wire getWires] {
                if {[$box isVia]} {
                    continue
                }
                switch -- [[$box getTechLayer] getName] {
                    Metal4 {
                        set range [expr {[um [$box xMin]] - $pin_keepout}]-[expr {[um [$box xMax]] + $pin_keepout}]
                        lappend found -exclude bottom:$range -exclude top:$range
                    }
                    Metal3 {
                        set range [expr {[um [$box yMin]] - $pin_keepout}]-[expr {[um [$box yMax]] + $pin_keepout}]
                        lappend found -exclude left:$range -exclude right:$range
                    }
                }
            }
        }
    }
    return $found
}

proc flow::place {} {
    variable block
    variable logic_area
    set fixed 0.0
    foreach inst [$block getInsts] {
        if {[$inst isFixed]} {
            set fixed [expr {$fixed + [area $inst]}]
        }
    }
    # density of the logic on the area the ties leave
    set core [$block getCoreArea]
    set density [expr {min(1.0, $logic_area / ([um [$core dx]] * [um [$core dy]] - $fixed))}]

    global_placement -skip_io -density $density
    place_pins -hor_layers Metal3 -ver_layers Metal2 {*}[pin_exclusions]
    global_placement -density $density
    return [expr {![catch {detailed_placement}]}]
}

proc flow::clear {} {
    variable block
    pdngen -ripup
    pdngen -reset
    foreach inst [$block getInsts] {
        if {[$inst isFixed]} {
            odb::dbInst_destroy $inst
        } else {
            $inst setPlacementStatus NONE
        }
    }
}

# VNB pin of a tie as placed, on Metal3
proc flow::tie_pin {inst} {
    set master [$inst getMaster]
    lassign [$inst getLocation] x y
    foreach mpin [[$master findMTerm VNB] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq "Metal3"} {
                return [placed_box [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] \
                    [$inst getOrient] $x $y [$master getWidth] [$master getHeight]]
            }
        }
    }
    fail "[$inst getName] has no VNB pin on Metal3"
}

proc flow::shapes {net layer} {
    variable block
    set found {}
    foreach wire [[$block findNet $net] getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia] && [[$box getTechLayer] getName] eq $layer} {
                lappend found [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------

source $flow::root/block/taps.tcl
file mkdir $flow::out
set flow::start [clock milliseconds]

flow::timed read {
    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef $flow::root/lef/tubsmith_site.lef
    read_lef $flow::root/lef/tubsmith.lef
    read_liberty $flow::root/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib
    read_verilog $flow::out/synth.v
    link_design $flow::top
}

set flow::block [ord::get_db_block]
set flow::logic_area 0.0
foreach inst [$flow::block getInsts] {
    if {[[$inst getMaster] getName] ni $flow::logic} {
        flow::fail "[$inst getName] is a [[$inst getMaster] getName], not a logic cell"
    }
    set flow::logic_area [expr {$flow::logic_area + [flow::area $inst]}]
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VNB -pin_pattern {^VNB$} -ground

#------------------------------------------------------------------------
# Floorplan, power grid and placement
#------------------------------------------------------------------------

set tried {}
set placed ""
flow::timed floorplan_and_place {
    foreach target [flow::targets $flow::util_start $flow::util_floor $flow::util_step] {
        if {[llength $tried]} {
            flow::clear
        }
        lappend tried $target
        flow::floorplan $target
        taps::insert
        global_connect
        flow::power_grid
        if {[flow::place]} {
            set placed $target
            break
        }
        puts "flow: detailed placement failed at utilisation $target"
    }
    if {$placed eq ""} {
        flow::fail "detailed placement failed at every utilisation down to $flow::util_floor"
    }
    improve_placement
    check_placement -verbose
}

write_db $flow::out/placed.odb

#------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------

flow::timed global_route {
    set_routing_layers -signal Metal2-Metal5
    global_route -congestion_iterations 50
}

flow::timed detailed_route {
    tee -variable drt_log [list detailed_route -output_drc $flow::out/drc.rpt \
        -droute_end_iter $flow::drt_iterations]
}

flow::timed fill {
    filler_placement FILL
    check_placement -verbose
}

#------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------

if {[catch {
    set violations [flow::check_route $drt_log]
    regexp {= (\d+)} [flow::last_figure $drt_log {Total wire length = \d+ um}] -> wire_length
    regexp {= (\d+)} [flow::last_figure $drt_log {Total number of vias = \d+}] -> vias
} problem]} {
    flow::fail $problem
}

# The tub joins the ties as well, so LVS would not see a tie that misses its stripe.
set stripes [flow::shapes VNB Metal3]
set tie_pins 0
foreach inst [$flow::block getInsts] {
    if {[[$inst getMaster] getName] ni $flow::ties} {
        continue
    }
    if {![flow::on_stripe [flow::tie_pin $inst] $stripes]} {
        flow::fail "VNB pin of [$inst getName] lies on no Metal3 stripe"
    }
    incr tie_pins
}

write_db $flow::out/routed.odb
write_def $flow::out/routed.def

#------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------

set core [$flow::block getCoreArea]
set die [$flow::block getDieArea]
set core_area [expr {[flow::um [$core dx]] * [flow::um [$core dy]]}]
set orients {}
foreach row [$flow::block getRows] {
    dict incr orients [$row getOrient]
}
set counts {}
foreach inst [$flow::block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}

set lines [list \
    [list design            $flow::top] \
    [list utilisation_tried {*}$tried] \
    [list utilisation       [format %.3f [expr {$flow::logic_area / $core_area}]]] \
    [list logic_area_um2    [format %.2f $flow::logic_area]] \
    [list core_area_um2     [format %.2f $core_area]] \
    [list core_um           [format "%.2f x %.2f" [flow::um [$core dx]] [flow::um [$core dy]]]] \
    [list die_um            [format "%.2f x %.2f" [flow::um [$die dx]] [flow::um [$die dy]]]] \
    [list rows              [llength [$flow::block getRows]]] \
    [list rows_by_orient    {*}$orients]]
foreach name [lsort [dict keys $counts]] {
    lappend lines [list instances_$name [dict get $counts $name]]
}
lappend lines [list instances              [llength [$flow::block getInsts]]]
lappend lines [list vdd_straps_metal4      [llength [flow::shapes VDD Metal4]]]
lappend lines [list vss_straps_metal4      [llength [flow::shapes VSS Metal4]]]
lappend lines [list vnb_stripes_metal3     [llength $stripes]]
lappend lines [list vnb_straps_metal4      [llength [flow::shapes VNB Metal4]]]
lappend lines [list vnb_tie_pins_on_stripe $tie_pins]
lappend lines [list wire_length_um         $wire_length]
lappend lines [list vias                   $vias]
foreach {iteration count} $violations {
    lappend lines [list drt_violations_$iteration $count]
}

flow::note time_total_s [format %.1f [expr {([clock milliseconds] - $flow::start) / 1000.0}]]

set file [open $flow::out/flow_report.txt w]
foreach line [concat $lines $flow::report] {
    puts $file [format "%-26s %s" [lindex $line 0] [join [lrange $line 1 end]]]
}
close $file
puts "flow: report in $flow::out/flow_report.txt"
