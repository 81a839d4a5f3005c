*------------------------------------------------------------------------
* ENDCAP.cdl  Row end cap, LVS reference
*------------------------------------------------------------------------

* no devices
.SUBCKT ENDCAP VDD VNB VSS
*.PININFO VDD:B VNB:B VSS:B
.ENDS ENDCAP
