.subckt edk_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
