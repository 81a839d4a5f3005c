* INVX1 schematic from cdl/INVX1.cdl, devices as the kit's subcircuits
.subckt INVX1 A Y VDD VNB VSS
XMN0 Y A VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ends INVX1
