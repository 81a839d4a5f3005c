*------------------------------------------------------------------------
* TIEHI.cdl  Tie-high, LVS reference
*------------------------------------------------------------------------

* Y = 1, the PMOS gate held low by a diode-connected NMOS and a keeper
.SUBCKT TIEHI Y VDD VNB VSS
*.PININFO Y:O VDD:B VNB:B VSS:B
MN0 low low VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MN1 low Y   VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 Y   low VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS TIEHI
