#------------------------------------------------------------------------
# odd_options.tcl  Cell list case whose options lack a value
#------------------------------------------------------------------------

set ::cell_options {
    NAND2X2   {multiplier 2}
    INVX1L10  {nmos_l 1.00 pmos_l}
}
