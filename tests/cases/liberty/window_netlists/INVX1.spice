* INVX1, extracted by Magic
.subckt INVX1 A Y VDD VNB VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.7371p pd=4.56u as=0.7371p ps=4.56u w=1.89u l=0.5u pre_layout=0
X1 Y A VSS VNB sg13_hv_nmos ad=0.2754p pd=2.3u as=0.2754p ps=2.3u w=0.81u l=0.6u pre_layout=0
Cw0 A VDD 2.6192e-16
Cw1 A VNB 1.3084e-16
Cw2 A VSS 4.13e-17
Cw3 A Y 2.1764e-16
Cw4 A untied_substrate 1.022e-16
Cw5 VDD VNB 3.77e-18
Cw6 VDD VSS 4.55e-17
Cw7 VDD Y 1.4983e-16
Cw8 VDD untied_substrate 1.0679e-16
Cw9 VNB VSS 3.452e-17
Cw10 VNB Y 1.325e-17
Cw11 VSS Y 4.751e-17
Cw12 VSS untied_substrate 1.6452e-16
Cw13 Y untied_substrate 1.3212e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends INVX1
