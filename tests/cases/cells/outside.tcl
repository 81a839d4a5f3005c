#------------------------------------------------------------------------
# outside.tcl  Cell list case with a cell below the 3.3 V condition
#------------------------------------------------------------------------

lappend ::cell_list INVX1L05 "!A" {A Y VDD VNB VSS} 1 inverter 0.2 yes
lappend ::cell_options INVX1L05 {nmos_l 0.50}
