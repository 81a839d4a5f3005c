*------------------------------------------------------------------------
* FILL.cdl  Filler, LVS reference
*------------------------------------------------------------------------

* no devices
.SUBCKT FILL VDD VNB VSS
*.PININFO VDD:B VNB:B VSS:B
.ENDS FILL
