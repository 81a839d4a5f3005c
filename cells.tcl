#------------------------------------------------------------------------
# cells.tcl  Cell list of the tub-smith library
#------------------------------------------------------------------------

# name  function  ports  drive  recipe  release  built
# Functions use Liberty syntax. Supplies come last in every port list.
set ::cell_list {
    INVX1   "!A"           {A Y VDD VNB VSS}       1  inverter  0.1  yes
    NAND2X1 "!(A & B)"     {A B Y VDD VNB VSS}     1  nand      0.1  yes
    AOI21X1 "!(A & B | C)" {A B C Y VDD VNB VSS}   1  aoi21     0.1  yes
    TAPBB   ""             {VDD VNB VSS}           1  tap       0.1  yes
    FILL    ""             {VDD VNB VSS}           1  fill      0.1  yes
    ENDCAP  ""             {VDD VNB VSS}           1  endcap    0.1  yes
    INVX2   "!A"           {A Y VDD VNB VSS}       2  inverter  0.2  yes
    INVX4   "!A"           {A Y VDD VNB VSS}       4  inverter  0.2  yes
    BUFX2   "A"            {A Y VDD VNB VSS}       2  buffer    0.2  no
    NOR2X1  "!(A | B)"     {A B Y VDD VNB VSS}     1  nor       0.2  no
    TIEHI   "1"            {Y VDD VNB VSS}         1  tie       0.2  no
    TIELO   "0"            {Y VDD VNB VSS}         1  tie       0.2  no
    NAND3X1 "!(A & B & C)" {A B C Y VDD VNB VSS}   1  nand      0.3  no
    NOR3X1  "!(A | B | C)" {A B C Y VDD VNB VSS}   1  nor       0.3  no
    OAI21X1 "!((A | B) & C)" {A B C Y VDD VNB VSS} 1  oai21     0.3  no
    AOI22X1 "!(A & B | C & D)" {A B C D Y VDD VNB VSS} 1 aoi22  0.3  no
    XOR2X1  "A ^ B"        {A B Y VDD VNB VSS}     1  xor       0.3  no
    MUX2X1  "(A & !S) | (B & S)" {A B S Y VDD VNB VSS} 1 mux2   0.3  no
    LSUPX1  "A"            {A Y VDD VDDL VNB VSS}  1  shifter   0.3  no
    DFFX1   "IQ"           {CLK D Q VDD VNB VSS}   1  dff       0.3  no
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

proc cells::inputs {name} {
    set found {}
    foreach port [cells::field $name ports] {
        if {$port ni {Y Q VDD VDDL VNB VSS}} {
            lappend found $port
        }
    }
    return $found
}
