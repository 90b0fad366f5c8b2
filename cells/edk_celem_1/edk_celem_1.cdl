.SUBCKT edk_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* stacks
MN0 sn A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Y B sn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 sp A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MP1 Y B sp VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
* keeper
MN2 yb Y VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MP2 yb Y VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
MN3 Y yb VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1 m=1
MP3 Y yb VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1
.ENDS
