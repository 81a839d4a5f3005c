#------------------------------------------------------------------------
# floorplans.tcl  Small rows of TubSite for the tie checks
#------------------------------------------------------------------------

# Run as: TUB_CASES_OUT=FOLDER openroad -exit -no_init floorplans.tcl

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $root/block/taps.tcl
source $root/tests/cases/block_taps/geometry.tcl

namespace eval floorplan {
    variable out  $::env(TUB_CASES_OUT)
    variable chip NULL
}

proc floorplan::um {value} {
    return [taps::dbu $value [[ord::get_db_tech] getDbUnitsPerMicron]]
}

proc floorplan::start {name} {
    variable chip
    set db [ord::get_db]
    set chip [odb::dbChip_create $db [$db getTech]]
    odb::dbBlock_create $chip $name
}

proc floorplan::finish {} {
    variable chip
    variable out
    set block [$chip getBlock]
    write_db [file join $out [$block getName].odb]
    odb::dbChip_destroy $chip
    set chip NULL
}

# Rows alternate R0 and MX from the bottom, as initialize_floorplan makes them.
proc floorplan::row {name index sites} {
    set site NULL
    foreach lib [[ord::get_db] getLibs] {
        if {[$lib findSite $template::site_name] ne "NULL"} {
            set site [$lib findSite $template::site_name]
        }
    }
    set orient [expr {$index % 2 ? "MX" : "R0"}]
    set y [floorplan::um [expr {$index * $template::row_height}]]
    odb::dbRow_create [ord::get_db_block] $name $site 0 $y $orient HORIZONTAL $sites \
        [floorplan::um $template::site_width]
}

proc floorplan::put {name master index x {orient ""} {status PLACED}} {
    set block [ord::get_db_block]
    set row [lindex [$block getRows] $index]
    if {$orient eq ""} {
        set orient [$row getOrient]
    }
    set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
    $inst setOrient $orient
    $inst setLocation [floorplan::um $x] [[$row getBBox] yMin]
    $inst setPlacementStatus $status
    return $inst
}

# TAPBB centred on each tie position, in um
proc floorplan::ties {index centres} {
    set half [expr {$template::tap_sites * $template::site_width / 2.0}]
    set number 0
    foreach centre $centres {
        floorplan::put TAPBB_${index}_[incr number] TAPBB $index [expr {$centre - $half}] "" FIRM
    }
}

# Both ends of a row with their end caps, the right one given by its left edge
proc floorplan::ends {index right} {
    set orient [[lindex [[ord::get_db_block] getRows] $index] getOrient]
    floorplan::put ENDCAP_LEFT_$index ENDCAP $index 0 $orient FIRM
    floorplan::put ENDCAP_RIGHT_$index ENDCAP $index $right [taps::mirror $orient] FIRM
}

proc floorplan::listing {path count} {
    set block [ord::get_db_block]
    set channel [open $path w]
    puts $channel "count $count"
    foreach row [$block getRows] {
        set box [$row getBBox]
        puts $channel [list row [$row getName] [$row getOrient] [$box xMin] [$box xMax] [$box yMin]]
    }
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        puts $channel [list inst [$inst getName] [[$inst getMaster] getName] [$inst getOrient] \
            [$box xMin] [$box xMax] [$box yMin] [$inst getPlacementStatus]]
    }
    close $channel
}

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/lef/tubsmith_site.lef
read_lef $root/lef/tubsmith.lef

# libraries alone
write_db [file join $floorplan::out no_block.odb]

#------------------------------------------------------------------------
# Inserted by taps::insert
#------------------------------------------------------------------------

floorplan::start inserted
foreach index {0 1 2 3 4} sites $geometry::inserted {
    floorplan::row ROW_$index $index $sites
}
set count [taps::insert]
floorplan::listing [file join $floorplan::out inserted.txt] $count
catch {taps::insert} again
set channel [open [file join $floorplan::out inserted.txt] a]
puts $channel [list again $again]
close $channel

# INV_n_MIDDLE spans the midpoint of the first gap of its row.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach index {0 1 2} sites [lrange $geometry::inserted 0 2] {
    set right  [expr {$sites * $geometry::site}]
    set tap    [[ord::get_db_block] findInst TAPBB_${index}_1]
    set second [expr {[[$tap getBBox] xMin] / double($dbu) + $geometry::half}]
    floorplan::put INV_${index}_LEFT INVX1 $index $geometry::endcap
    floorplan::put INV_${index}_MIDDLE INVX1 $index [geometry::across $geometry::cap $second]
    floorplan::put INV_${index}_RIGHT INVX1 $index \
        [expr {$right - $geometry::endcap - $geometry::inverter}]
}
floorplan::finish

#------------------------------------------------------------------------
# Exactly at the pitch, and one grid step past it
#------------------------------------------------------------------------

foreach {name tap right} $geometry::pitch_cases {
    floorplan::start $name
    floorplan::row ROW_0 0 $geometry::row_sites
    floorplan::row ROW_1 1 $geometry::row_sites
    floorplan::put ENDCAP_LEFT_0 ENDCAP 0 0 R0 FIRM
    floorplan::put TAPBB_0_1 TAPBB 0 $tap R0 FIRM
    floorplan::put ENDCAP_RIGHT_0 ENDCAP 0 $geometry::end_at MY FIRM
    floorplan::ends 1 $right
    floorplan::put INV_0 INVX1 0 $geometry::inner
    floorplan::put INV_1 INVX1 1 $geometry::inner
    floorplan::finish
}

#------------------------------------------------------------------------
# Unequal rows in both orders
#------------------------------------------------------------------------

floorplan::start order_a
floorplan::row wide 0 $geometry::row_sites
floorplan::row narrow 1 $geometry::row_sites
set ties [geometry::chain $geometry::half $geometry::wide_next $geometry::wide_gap]
floorplan::ties 0 $ties
floorplan::put NEAR_WIDE INVX1 0 $geometry::near
floorplan::put FAR_WIDE INVX1 0 [geometry::across {*}[lrange $ties 1 2]]
set ties [geometry::chain $geometry::half $geometry::narrow_gap $geometry::narrow_next]
floorplan::ties 1 $ties
floorplan::put FAR_NARROW INVX1 1 [geometry::across {*}[lrange $ties 0 1]]
floorplan::finish

floorplan::start order_b
floorplan::row narrow 0 $geometry::row_sites
floorplan::row wide 1 $geometry::row_sites
set ties [geometry::chain $geometry::half $geometry::narrow_next $geometry::narrow_gap]
floorplan::ties 0 $ties
floorplan::put FAR_NARROW INVX1 0 [geometry::across {*}[lrange $ties 1 2]]
set ties [geometry::chain $geometry::half $geometry::wide_gap $geometry::wide_next]
floorplan::ties 1 $ties
floorplan::put FAR_WIDE INVX1 1 [geometry::across {*}[lrange $ties 0 1]]
floorplan::put NEAR_WIDE INVX1 1 $geometry::near
floorplan::finish

#------------------------------------------------------------------------
# Logic cells beyond the last tie
#------------------------------------------------------------------------

foreach {name right left} $geometry::reach_cases {
    floorplan::start $name
    floorplan::row ROW_0 0 $geometry::row_sites
    floorplan::row ROW_1 1 $geometry::row_sites
    floorplan::ties 0 [geometry::chain $geometry::half $geometry::pitch]
    floorplan::put INV_0 INVX1 0 $right
    floorplan::ties 1 [geometry::chain $geometry::first_tie $geometry::pitch]
    floorplan::put INV_1 INVX1 1 $left
    floorplan::finish
}

#------------------------------------------------------------------------
# Rows without ties, cells off the rows
#------------------------------------------------------------------------

set ties [geometry::chain $geometry::half $geometry::pitch]

floorplan::start no_tie
floorplan::row ROW_0 0 $geometry::row_sites
floorplan::row ROW_1 1 $geometry::row_sites
floorplan::row ROW_2 2 $geometry::row_sites
floorplan::ties 0 $ties
floorplan::put INV_1 INVX1 1 $geometry::inner
floorplan::finish

floorplan::start off_row
floorplan::row ROW_0 0 $geometry::row_sites
floorplan::ties 0 $ties
set inst [floorplan::put INV_0 INVX1 0 $geometry::inner]
$inst setLocation [floorplan::um $geometry::inner] [floorplan::um $geometry::grid]
floorplan::finish

floorplan::start unplaced
floorplan::row ROW_0 0 $geometry::row_sites
floorplan::ties 0 $ties
floorplan::put INV_0 INVX1 0 $geometry::inner R0 NONE
floorplan::finish

floorplan::start no_rows
floorplan::finish

puts "floorplans: written"
