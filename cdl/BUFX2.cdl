*------------------------------------------------------------------------
* BUFX2.cdl  Buffer, INVX1 into a 2-finger stage, LVS reference
*------------------------------------------------------------------------

* Y = A
.SUBCKT BUFX2 A Y VDD VNB VSS
*.PININFO A:I Y:O VDD:B VNB:B VSS:B
MN0 n   A VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 VSS n Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN2 Y   n VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 n   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP1 VDD n Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP2 Y   n VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS BUFX2
