*------------------------------------------------------------------------
* INVX2.cdl  Inverter, 2 fingers, LVS reference
*------------------------------------------------------------------------

* Y = !A
.SUBCKT INVX2 A Y VDD VNB VSS
*.PININFO A:I Y:O VDD:B VNB:B VSS:B
MN0 Y   A VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 VSS A Y   VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 Y   A VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
MP1 VDD A Y   VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS INVX2
