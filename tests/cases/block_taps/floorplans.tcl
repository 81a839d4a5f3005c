#------------------------------------------------------------------------
# floorplans.tcl  Small rows of TubSite for the tie checks
#------------------------------------------------------------------------

# Run as: TUB_CASES_OUT=FOLDER openroad -exit -no_init floorplans.tcl

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $root/block/taps.tcl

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
foreach index {0 1 2 3 4} sites {121 120 55 8 9} {
    floorplan::row ROW_$index $index $sites
}
set count [taps::insert]
floorplan::listing [file join $floorplan::out inserted.txt] $count
catch {taps::insert} again
set channel [open [file join $floorplan::out inserted.txt] a]
puts $channel [list again $again]
close $channel
foreach index {0 1 2} sites {121 120 55} {
    set right [expr {$sites * $template::site_width}]
    floorplan::put INV_${index}_LEFT INVX1 $index 2.0
    floorplan::put INV_${index}_MIDDLE INVX1 $index 6.0
    floorplan::put INV_${index}_RIGHT INVX1 $index [expr {$right - 3.5}]
}
floorplan::finish

#------------------------------------------------------------------------
# Exactly at the pitch, and one grid step past it
#------------------------------------------------------------------------

# Tie centres: ENDCAP 1.525 from its outer edge, TAPBB in its middle.
# ROW_0 (R0) has a TAPBB 12.000 from the left end cap, ROW_1 (MX) a
# right end cap 12.000 from the left one.
foreach {name tap right} {at_pitch 13.025 13.050  past_tap 13.030 13.050  past_endcap 13.025 13.055} {
    floorplan::start $name
    floorplan::row ROW_0 0 60
    floorplan::row ROW_1 1 60
    floorplan::put ENDCAP_LEFT_0 ENDCAP 0 0 R0 FIRM
    floorplan::put TAPBB_0_1 TAPBB 0 $tap R0 FIRM
    floorplan::put ENDCAP_RIGHT_0 ENDCAP 0 23.55 MY FIRM
    floorplan::ends 1 $right
    floorplan::put INV_0 INVX1 0 5.0
    floorplan::put INV_1 INVX1 1 5.0
    floorplan::finish
}

#------------------------------------------------------------------------
# Unequal rows in both orders
#------------------------------------------------------------------------

# wide: gaps 11.0 and 11.5, FAR_WIDE 5.75 from a tie
# narrow: gaps 10.5 and 10.0, FAR_NARROW 5.25 from a tie
floorplan::start order_a
floorplan::row wide 0 60
floorplan::row narrow 1 60
floorplan::ties 0 {0.5 11.5 23.0}
floorplan::put NEAR_WIDE INVX1 0 1.0
floorplan::put FAR_WIDE INVX1 0 16.5
floorplan::ties 1 {0.5 11.0 21.0}
floorplan::put FAR_NARROW INVX1 1 5.0
floorplan::finish

floorplan::start order_b
floorplan::row narrow 0 60
floorplan::row wide 1 60
floorplan::ties 0 {0.5 10.5 21.0}
floorplan::put FAR_NARROW INVX1 0 15.0
floorplan::ties 1 {0.5 12.0 23.0}
floorplan::put FAR_WIDE INVX1 1 5.5
floorplan::put NEAR_WIDE INVX1 1 1.0
floorplan::finish

#------------------------------------------------------------------------
# Logic cells beyond the last tie
#------------------------------------------------------------------------

# ROW_0 has an INVX1 right of its last tie, ROW_1 one left of its first.
foreach {name right left} {far_at 17.0 1.0  far_past 17.005 0.995} {
    floorplan::start $name
    floorplan::row ROW_0 0 60
    floorplan::row ROW_1 1 60
    floorplan::ties 0 {0.5 12.5}
    floorplan::put INV_0 INVX1 0 $right
    floorplan::ties 1 {7.0 19.0}
    floorplan::put INV_1 INVX1 1 $left
    floorplan::finish
}

#------------------------------------------------------------------------
# Rows without ties, cells off the rows
#------------------------------------------------------------------------

floorplan::start no_tie
floorplan::row ROW_0 0 60
floorplan::row ROW_1 1 60
floorplan::row ROW_2 2 60
floorplan::ties 0 {0.5 12.5}
floorplan::put INV_1 INVX1 1 5.0
floorplan::finish

floorplan::start off_row
floorplan::row ROW_0 0 60
floorplan::ties 0 {0.5 12.5}
set inst [floorplan::put INV_0 INVX1 0 5.0]
$inst setLocation [floorplan::um 5.0] [floorplan::um 0.005]
floorplan::finish

floorplan::start unplaced
floorplan::row ROW_0 0 60
floorplan::ties 0 {0.5 12.5}
floorplan::put INV_0 INVX1 0 5.0 R0 NONE
floorplan::finish

floorplan::start no_rows
floorplan::finish

puts "floorplans: written"
