* a netlist without the cell that the bench asks for
.subckt NAND2X1 A B Y VDD VNB VSS
.ends NAND2X1
