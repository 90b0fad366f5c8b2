* edk_biser in system mode, CLK_SYS and CLK_SCAN from one CLK of 25 ns period, D toggling every cycle
.include header.spice
.include slice.spice
.option method=gear reltol=1e-3

* middle point of the slice's tables: 20 % to 80 % slew of every input, load on Q and on SO
.param slew=300p
.param load=7f
.param ramp={slew/0.6}

* CLK rises at 5 ns and every period after, and D moves a quarter period before each rise, so Q toggles at every
* rising edge. The measures below are written for these times.
.param period=25n rise=5n

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {rise-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pulse(0 {vdd} {rise+0.75*period-ramp/2} {ramp} {ramp} {period-ramp} {2*period})
vsi si 0 0
vtest test 0 0
vcapture capture 0 {vdd}
vupdate update 0 0
vsca sca 0 0
vscb scb 0 0

* port order as in the .subckt line of the extracted slice, both clock ports on the one CLK
x1 d q si so test capture update sca scb clk clk vdd 0 edk_biser
cq q 0 {load}
cso so 0 {load}

.control
tran 5p 127n 0 20p

* levels a quarter period after each rise
meas tran q_0 find v(q) at=11.25n
meas tran q_1 find v(q) at=36.25n
meas tran q_2 find v(q) at=61.25n
meas tran q_3 find v(q) at=86.25n
meas tran q_4 find v(q) at=111.25n
meas tran so_0 find v(so) at=11.25n
meas tran so_1 find v(so) at=36.25n
meas tran so_2 find v(so) at=61.25n
meas tran so_3 find v(so) at=86.25n
meas tran so_4 find v(so) at=111.25n

* supply charge over cycles 1 to 4, each cycle from an eighth of a period before its rise
meas tran supply integ i(vvdd) from=26.875n to=126.875n

* the same cycles cut at the CLK rise, the CLK fall and the D edge
meas tran rise_1 integ i(vvdd) from=26.875n to=36.25n
meas tran fall_1 integ i(vvdd) from=36.25n to=45.625n
meas tran data_1 integ i(vvdd) from=45.625n to=51.875n
meas tran rise_2 integ i(vvdd) from=51.875n to=61.25n
meas tran fall_2 integ i(vvdd) from=61.25n to=70.625n
meas tran data_2 integ i(vvdd) from=70.625n to=76.875n
meas tran rise_3 integ i(vvdd) from=76.875n to=86.25n
meas tran fall_3 integ i(vvdd) from=86.25n to=95.625n
meas tran data_3 integ i(vvdd) from=95.625n to=101.875n
meas tran rise_4 integ i(vvdd) from=101.875n to=111.25n
meas tran fall_4 integ i(vvdd) from=111.25n to=120.625n
meas tran data_4 integ i(vvdd) from=120.625n to=126.875n

* energy delivered by the driven inputs over the same cycles
let drawn_d = -v(d)*i(vd)
let drawn_clk = -v(clk)*i(vclk)
let drawn_capture = -v(capture)*i(vcapture)
meas tran input_d integ drawn_d from=26.875n to=126.875n
meas tran input_clk integ drawn_clk from=26.875n to=126.875n
meas tran input_capture integ drawn_capture from=26.875n to=126.875n
quit
.endc
.end
