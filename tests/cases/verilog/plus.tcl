source [file join [file dirname [info script]] .. .. .. cells.tcl]
set ::cell_list {
    NOR2X1  "!(A + B)"     {A B Y VDD VNB VSS}     1  nor       0.2  yes
}
