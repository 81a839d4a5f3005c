* ENDCAP  no devices
.SUBCKT ENDCAP VDD VNB VSS
*.PININFO VDD:B VNB:B VSS:B
.ENDS ENDCAP
