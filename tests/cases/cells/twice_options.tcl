#------------------------------------------------------------------------
# twice_options.tcl  Cell list case naming one cell twice
#------------------------------------------------------------------------

set ::cell_options {
    NAND2X2   {multiplier 2}
    NAND2X2   {multiplier 3}
}
