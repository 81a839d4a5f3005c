#------------------------------------------------------------------------
# cells.test  Cell list and port roles
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/cells.tcl
set cases [file join $root tests cases cells]

# result or error message of a script run with a case's cell list, which
# is put back afterwards
proc with_case {name script} {
    global cases
    set list $::cell_list
    set options $::cell_options
    try {
        source [file join $cases $name.tcl]
        catch {uplevel 1 $script} result
        return $result
    } finally {
        set ::cell_list $list
        set ::cell_options $options
    }
}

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

test cells-1.2a {the cells of release 0.3 not built yet carry the plan's ports} -body {
    lmap cell {LSUPX1 LSDNX1 DFFX1 DFFRX1} {
        list $cell [cells::field $cell ports] [cells::field $cell built] [cells::inputs $cell]
    }
} -result {{LSUPX1 {A Y VDD VDDL VNB VSS} no A} {LSDNX1 {A Y VDD VDDL VNB VSS} no A} {DFFX1 {CLK D Q VDD VNB VSS} no {CLK D}} {DFFRX1 {CLK D RN Q VDD VNB VSS} no {CLK D RN}}}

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

#------------------------------------------------------------------------
# Options of a cell
#------------------------------------------------------------------------

test cells-3.1 {the variants take their own options, other cells none} -body {
    list [cells::options NAND2X2] [cells::options INVX1L10] [cells::options NAND2X1]
} -result {{multiplier 2} {nmos_l 1.00 pmos_l 1.00} {}}

test cells-3.2 {options of an unknown cell fail} -body {
    cells::options NOPE
} -returnCodes error -match glob -result {cell: unknown cell 'NOPE'; cells are INVX1, NAND2X1, *}

test cells-3.3 {options without a value fail} -body {
    with_case odd_options {cells::options NAND2X2}
} -result {cells: options 'nmos_l 1.00 pmos_l' of INVX1L10 are not parameter and value pairs}

test cells-3.4 {options of a cell that is not listed fail for every cell} -body {
    with_case stray_options {cells::options NAND2X1}
} -result {cells: the option table names 'INVX1L20', which is not in the cell list}

test cells-3.5 {a cell named twice in the option table fails} -body {
    with_case twice_options {cells::options NAND2X2}
} -result {cells: the option table names NAND2X2 twice}

test cells-3.6 {an option table that is no list of pairs fails} -body {
    with_case garbled_options {cells::options INVX1}
} -result {cells: the option table is not a list of cell and options pairs}

test cells-3.7 {a case cell takes its options, and the case is undone} -body {
    list [with_case outside {cells::options INVX1L05}] [lsearch -exact [cells::names] INVX1L05]
} -result {{nmos_l 0.50} -1}

cleanupTests
