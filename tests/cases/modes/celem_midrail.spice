* deliberate test netlist: Y is a divider across the supply and sits at mid-rail
.subckt edk_celem_1 A B Y VDD VSS
ra A VSS 1meg
rb B VSS 1meg
rtop VDD Y 10k
rbottom Y VSS 10k
.ends
