* FILL  no devices
.SUBCKT FILL VDD VNB VSS
*.PININFO VDD:B VNB:B VSS:B
.ENDS FILL
