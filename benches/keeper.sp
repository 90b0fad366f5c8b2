* edk_celem_1 keeper: hold with both stacks off, then overwrite
vdd vdd 0 {vdd}
vss vss 0 0
* A and B at 0 write Y = 1, A alone rises and Y must hold for 2 ms,
* then B rises and Y must fall; the same again from the other side
va a 0 pwl(0 0 10n 0 10.1n {vdd} 2.02m {vdd} 2.0201m {vdd} 2.04m {vdd} 2.0401m 0 4.06m 0 4.0601m 0)
vb b 0 pwl(0 0 2.02m 0 2.0201m {vdd} 4.06m {vdd} 4.0601m 0)
x1 a b y vdd vss edk_celem_1
cload y 0 5f
.tran 100n 4.08m
.meas tran v_hold_high find v(y) at=2.0199m
.meas tran v_hold_low find v(y) at=4.0599m
.meas tran v_written_low find v(y) at=2.039m
.meas tran v_written_high find v(y) at=4.079m
.meas tran hold_high param='v_hold_high/vdd'
.meas tran hold_low param='abs(v_hold_low)/vdd'
.meas tran written_low param='abs(v_written_low)/vdd'
.meas tran written_high param='v_written_high/vdd'
.end
