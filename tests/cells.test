#------------------------------------------------------------------------
# cells.test  Cell list and port roles
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/cells.tcl

#------------------------------------------------------------------------
# Roles
#------------------------------------------------------------------------

test cells-1.1 {every port of the cell list has a role} -body {
    set missing {}
    foreach cell [cells::names] {
        foreach port [cells::field $cell ports] {
            if {[catch {cells::role $port}]} {
                lappend missing $cell/$port
            }
        }
    }
    set missing
} -result {}

test cells-1.2 {ports by role keep the port order} -body {
    list [cells::inputs AOI21X1] [cells::outputs AOI21X1] [cells::supplies AOI21X1] \
        [cells::inputs TIEHI] [cells::outputs TIEHI] [cells::outputs TAPBB] \
        [cells::supplies LSUPX1] [cells::inputs DFFX1] [cells::outputs DFFX1]
} -result {{A B C} Y {VDD VNB VSS} {} Y {} {VDD VDDL VNB VSS} {CLK D} Q}

test cells-1.3 {supplies are tied to nodes of their own name} -body {
    list [cells::supply_nodes INVX1] [cells::supply_nodes LSUPX1]
} -result {{VDD vdd VNB vnb VSS vss} {VDD vdd VDDL vddl VNB vnb VSS vss}}

test cells-1.4 {supply levels come from the settings, ground at 0} -body {
    list [cells::supply_levels INVX1 {vdd 3.0 vnb -1.0}] [cells::level VSS {}]
} -result {{vdd 3.0 vnb -1.0 vss 0} 0}

test cells-1.5 {LEF use and Liberty pg_type of each supply} -body {
    lmap port {VDD VSS VNB A} {list [cells::port $port lef] [cells::port $port liberty]}
} -result {{POWER primary_power} {GROUND primary_ground} {GROUND pwell} {SIGNAL {}}}

#------------------------------------------------------------------------
# Refusals
#------------------------------------------------------------------------

test cells-2.1 {a port with no role fails} -body {
    cells::role VPB
} -returnCodes error -result {cells: port 'VPB' has no role in the port table}

test cells-2.2 {an unknown port field fails} -body {
    cells::port VDD colour
} -returnCodes error -result {cells: unknown port field 'colour'; fields are role, level, lef, liberty}

test cells-2.3 {a signal port has no node} -body {
    cells::node A
} -returnCodes error -result {cells: port 'A' has the role input, not a supply}

test cells-2.4 {a level without its setting fails} -body {
    cells::supply_levels LSUPX1 {vdd 3.3 vnb 0}
} -returnCodes error -result {cells: no setting 'vddl' for supply VDDL; given: vdd, vnb}

test cells-2.5 {a cell whose port has no role fails in every role query} -body {
    set saved $::cell_list
    try {
        lappend ::cell_list ODDX1 "!A" {A Y VDD VPB VSS} 1 inverter 0.3 no
        list [catch {cells::supplies ODDX1} problem] $problem
    } finally {
        set ::cell_list $saved
    }
} -result {1 {cells: port 'VPB' has no role in the port table}}

cleanupTests
