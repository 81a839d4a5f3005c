source [file join [file dirname [info script]] .. .. .. cells.tcl]
set ::cell_list {
    INVX1   "!A"           {A Y VDD VNB VSS}       1  inverter  0.1  yes
}
