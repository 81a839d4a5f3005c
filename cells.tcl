#------------------------------------------------------------------------
# cells.tcl  Cell list of the tub-smith library
#------------------------------------------------------------------------

# name  function  ports  drive  recipe  release  built
# Functions use Liberty syntax. Supplies come last in every port list.
set ::cell_list {
    INVX1     "!A"                  {A Y VDD VNB VSS}        1  inverter  0.1  yes
    NAND2X1   "!(A & B)"            {A B Y VDD VNB VSS}      1  nand      0.1  yes
    AOI21X1   "!(A & B | C)"        {A B C Y VDD VNB VSS}    1  aoi21     0.1  yes
    TAPBB     ""                    {VDD VNB VSS}            1  tap       0.1  yes
    FILL      ""                    {VDD VNB VSS}            1  fill      0.1  yes
    ENDCAP    ""                    {VDD VNB VSS}            1  endcap    0.1  yes
    INVX2     "!A"                  {A Y VDD VNB VSS}        2  inverter  0.2  yes
    INVX4     "!A"                  {A Y VDD VNB VSS}        4  inverter  0.2  yes
    BUFX2     "A"                   {A Y VDD VNB VSS}        2  buffer    0.2  yes
    NOR2X1    "!(A | B)"            {A B Y VDD VNB VSS}      1  nor       0.2  yes
    TIEHI     "1"                   {Y VDD VNB VSS}          1  tie       0.2  yes
    TIELO     "0"                   {Y VDD VNB VSS}          1  tie       0.2  yes
    NAND2X2   "!(A & B)"            {A B Y VDD VNB VSS}      1  nand      0.2  yes
    INVX1L10  "!A"                  {A Y VDD VNB VSS}        1  inverter  0.2  yes
    NAND3X1   "!(A & B & C)"        {A B C Y VDD VNB VSS}    1  nand      0.3  no
    NOR3X1    "!(A | B | C)"        {A B C Y VDD VNB VSS}    1  nor       0.3  no
    OAI21X1   "!((A | B) & C)"      {A B C Y VDD VNB VSS}    1  oai21     0.3  no
    AOI22X1   "!(A & B | C & D)"    {A B C D Y VDD VNB VSS}  1  aoi22     0.3  no
    XOR2X1    "A ^ B"               {A B Y VDD VNB VSS}      1  xor       0.3  no
    MUX2X1    "(A & !S) | (B & S)"  {A B S Y VDD VNB VSS}    1  mux2      0.3  no
    LSUPX1    "A"                   {A Y VDD VDDL VNB VSS}   1  shifter   0.3  no
    LSDNX1    "A"                   {A Y VDD VDDL VNB VSS}   1  shifter   0.3  no
    DFFX1     "IQ"                  {CLK D Q VDD VNB VSS}    1  dff       0.3  no
    DFFRX1    "IQ"                  {CLK D RN Q VDD VNB VSS} 1  dff       0.3  no
}

# A cell's own generator options, which its release build takes over the
# template's values. Cells not named here are drawn at those values.
# name      options
set ::cell_options {
    NAND2X2   {multiplier 2}
    INVX1L10  {nmos_l 1.00 pmos_l 1.00}
}

namespace eval cells {}

proc cells::names {{built any}} {
    set found {}
    foreach {name function ports drive recipe release done} $::cell_list {
        if {$built eq "any" || $built eq $done} {
            lappend found $name
        }
    }
    return $found
}

proc cells::field {name key} {
    set keys {function ports drive recipe release built}
    foreach {cell function ports drive recipe release done} $::cell_list {
        if {$cell ne $name} {
            continue
        }
        set values [list $function $ports $drive $recipe $release $done]
        set at [lsearch -exact $keys $key]
        if {$at < 0} {
            error "cells: unknown field '$key'; fields are [join $keys {, }]"
        }
        return [lindex $values $at]
    }
    error "cell: unknown cell '$name'; cells are [join [cells::names] {, }]"
}

# generator options of a listed cell, empty when it has none
proc cells::options {name} {
    set known [cells::names]
    if {$name ni $known} {
        error "cell: unknown cell '$name'; cells are [join $known {, }]"
    }
    if {[catch {dict size $::cell_options}]} {
        error "cells: the option table is not a list of cell and options pairs"
    }
    set found {}
    set seen {}
    foreach {cell options} $::cell_options {
        if {$cell ni $known} {
            error "cells: the option table names '$cell', which is not in the cell list"
        }
        if {$cell in $seen} {
            error "cells: the option table names $cell twice"
        }
        lappend seen $cell
        if {[catch {llength $options} count] || $count % 2} {
            error "cells: options '$options' of $cell are not parameter and value pairs"
        }
        if {$cell eq $name} {
            set found $options
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Port roles
#------------------------------------------------------------------------

# Every port name of the cell list has one role. A supply is tied in the
# benches to the node of its own name, held at the corner's setting in
# level, and is declared with the LEF use and Liberty pg_type given here.
# port  role    level  LEF     Liberty
set ::port_roles {
    A     input   ""     SIGNAL  ""
    B     input   ""     SIGNAL  ""
    C     input   ""     SIGNAL  ""
    D     input   ""     SIGNAL  ""
    S     input   ""     SIGNAL  ""
    CLK   input   ""     SIGNAL  ""
    RN    input   ""     SIGNAL  ""
    Y     output  ""     SIGNAL  ""
    Q     output  ""     SIGNAL  ""
    VDD   power   vdd    POWER   primary_power
    VDDL  power   vddl   POWER   primary_power
    VSS   ground  0      GROUND  primary_ground
    VNB   tub     vnb    GROUND  pwell
}

proc cells::port {port key} {
    set keys {role level lef liberty}
    set at [lsearch -exact $keys $key]
    if {$at < 0} {
        error "cells: unknown port field '$key'; fields are [join $keys {, }]"
    }
    foreach {name role level lef liberty} $::port_roles {
        if {$name eq $port} {
            return [lindex [list $role $level $lef $liberty] $at]
        }
    }
    error "cells: port '$port' has no role in the port table"
}

proc cells::role {port} {
    return [cells::port $port role]
}

proc cells::is_supply {port} {
    return [expr {[cells::role $port] in {power ground tub}}]
}

# ports of a cell with one of the given roles, in port order
proc cells::ports_as {name roles} {
    set found {}
    foreach port [cells::field $name ports] {
        if {[cells::role $port] in $roles} {
            lappend found $port
        }
    }
    return $found
}

proc cells::inputs {name} {
    return [cells::ports_as $name input]
}

proc cells::outputs {name} {
    return [cells::ports_as $name output]
}

proc cells::supplies {name} {
    return [cells::ports_as $name {power ground tub}]
}

# node that the benches tie a supply port to
proc cells::node {port} {
    if {![cells::is_supply $port]} {
        error "cells: port '$port' has the role [cells::role $port], not a supply"
    }
    return [string tolower $port]
}

# {port node ...} of a cell's supplies
proc cells::supply_nodes {name} {
    set found {}
    foreach port [cells::supplies $name] {
        lappend found $port [cells::node $port]
    }
    return $found
}

# supply voltage of a port, from {vdd 3.3 vnb 0.3 ...}
proc cells::level {port settings} {
    set level [cells::port $port level]
    if {[string is double -strict $level]} {
        return $level
    }
    if {![dict exists $settings $level]} {
        error "cells: no setting '$level' for supply $port; given: [join [dict keys $settings] {, }]"
    }
    return [dict get $settings $level]
}

# {node volts ...} of a cell's supplies, from {vdd 3.3 vnb 0.3 ...}
proc cells::supply_levels {name settings} {
    set found {}
    foreach port [cells::supplies $name] {
        lappend found [cells::node $port] [cells::level $port $settings]
    }
    return $found
}
