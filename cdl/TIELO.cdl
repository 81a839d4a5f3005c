*------------------------------------------------------------------------
* TIELO.cdl  Tie-low, LVS reference
*------------------------------------------------------------------------

* Y = 0, the NMOS gate held high by a diode-connected PMOS
.SUBCKT TIELO Y VDD VNB VSS
*.PININFO Y:O VDD:B VNB:B VSS:B
MN0 Y    high VSS VNB sg13_hv_nmos m=1 w=0.81u l=0.60u ng=1
MP0 high high VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.50u ng=1
.ENDS TIELO
