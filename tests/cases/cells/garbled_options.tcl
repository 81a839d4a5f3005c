#------------------------------------------------------------------------
# garbled_options.tcl  Cell list case whose option table lacks options
#------------------------------------------------------------------------

set ::cell_options {
    NAND2X2   {multiplier 2}
    INVX1L10
}
