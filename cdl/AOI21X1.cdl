*------------------------------------------------------------------------
* AOI21X1.cdl  AND-OR-invert 2-1, LVS reference
*------------------------------------------------------------------------

* Y = !(A & B | C)
.SUBCKT AOI21X1 A B C Y VDD VNB VSS
*.PININFO A:I B:I C:I Y:O VDD:B VNB:B VSS:B
MN0 Y   A n1  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 n1  B VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN2 VSS A n2  VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN3 n2  B Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN4 Y   C VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN5 VSS C Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 p   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP1 VDD B p   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP2 p   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP3 VDD B p   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP4 p   C Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP5 Y   C p   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP6 p   C Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS AOI21X1
