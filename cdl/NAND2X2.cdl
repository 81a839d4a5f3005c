*------------------------------------------------------------------------
* NAND2X2.cdl  Two-input NAND at multiplier 2, LVS reference
*------------------------------------------------------------------------

* Y = !(A & B)
.SUBCKT NAND2X2 A B Y VDD VNB VSS
*.PININFO A:I B:I Y:O VDD:B VNB:B VSS:B
MN0 Y   A n1  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 n1  B VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN2 VSS B n2  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN3 n2  A Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN4 Y   A n3  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN5 n3  B VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN6 VSS B n4  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN7 n4  A Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 VDD A Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP1 Y   B VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP2 VDD B Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP3 Y   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP4 VDD A Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP5 Y   B VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP6 VDD B Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP7 Y   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS NAND2X2
