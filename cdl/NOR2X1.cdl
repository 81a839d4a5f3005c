*------------------------------------------------------------------------
* NOR2X1.cdl  Two-input NOR, LVS reference
*------------------------------------------------------------------------

* Y = !(A | B)
.SUBCKT NOR2X1 A B Y VDD VNB VSS
*.PININFO A:I B:I Y:O VDD:B VNB:B VSS:B
MN0 VSS A Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 Y   B VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN2 VSS A Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN3 Y   B VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN4 VSS B Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN5 Y   A VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 Y   A p1  VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP1 p1  B VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP2 VDD A p2  VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP3 p2  B Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP4 Y   B p3  VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP5 p3  A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP6 VDD B p4  VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP7 p4  A Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS NOR2X1
