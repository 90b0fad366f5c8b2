* edk_dlat_1 struck by hand: m holds 1 while G is low and is discharged by a double exponential
.include header.spice
.include schematic.spice
.param charge_fc=100
.param rise=10p fall=100p
vdd vdd 0 3.3
vd d 0 0
vg g 0 0
x1 d g qn vdd 0 edk_dlat_1
cl qn 0 7f
istrike x1.m 0 exp(0 {charge_fc*1e-15/(fall-rise)} 2n {rise} 2n {fall})
.ic v(x1.m)=3.3 v(x1.mb)=0 v(qn)=3.3
.tran 10p 6n
.meas tran qn_end find v(qn) at=5.9n
.end
