source [file join [file dirname [info script]] .. .. .. cells.tcl]
set ::cell_list {
    NAND2X1 "!(A & D)"     {A B Y VDD VNB VSS}     1  nand      0.1  yes
}
