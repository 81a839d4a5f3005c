*------------------------------------------------------------------------
* TAPBB.cdl  Tub tie, LVS reference
*------------------------------------------------------------------------

* no devices
.SUBCKT TAPBB VDD VNB VSS
*.PININFO VDD:B VNB:B VSS:B
.ENDS TAPBB
