source [file join [file dirname [info script]] .. .. .. cells.tcl]
set ::cell_list {
    AOI21X1 "!(A & B | C"  {A B C Y VDD VNB VSS}   1  aoi21     0.1  yes
}
