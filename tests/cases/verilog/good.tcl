# Cell list of the verilog tests: one built cell of each kind
source [file join [file dirname [info script]] .. .. .. cells.tcl]
set ::cell_list {
    INVX1   "!A"           {A Y VDD VNB VSS}       1  inverter  0.1  yes
    AOI21X1 "!(A & B | C)" {A B C Y VDD VNB VSS}   1  aoi21     0.1  yes
    TAPBB   ""             {VDD VNB VSS}           1  tap       0.1  yes
    TIEHI   "1"            {Y VDD VNB VSS}         1  tie       0.2  yes
    NOR2X1  "!(A | B)"     {A B Y VDD VNB VSS}     1  nor       0.2  no
}
