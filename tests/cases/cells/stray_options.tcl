#------------------------------------------------------------------------
# stray_options.tcl  Cell list case with options of an unlisted cell
#------------------------------------------------------------------------

set ::cell_options {
    NAND2X2   {multiplier 2}
    INVX1L20  {nmos_l 1.00 pmos_l 1.00}
}
