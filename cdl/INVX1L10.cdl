*------------------------------------------------------------------------
* INVX1L10.cdl  Inverter at L 1.00 um, LVS reference
*------------------------------------------------------------------------

* Y = !A
.SUBCKT INVX1L10 A Y VDD VNB VSS
*.PININFO A:I Y:O VDD:B VNB:B VSS:B
MN0 Y A VSS VNB sg13_hv_nmos m=1 w=0.81u l=1.00u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.89u l=1.00u ng=1
.ENDS INVX1L10
