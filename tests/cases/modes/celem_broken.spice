* deliberate test netlist: a device of a subcircuit that the kit does not define
.subckt edk_celem_1 A B Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos_undefined w=1.0u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends
