* edk_mbiser TEST rise to Q, from O1 and O2 apart with Q = O1, a state that only an upset leaves
.include header.spice
.include slice.spice

* 1 for Q rising (O1 = 0, O2 = 1, Q = 0) or 0 for Q falling (O1 = 1, O2 = 0, Q = 1)
.param q_rising=1

* TEST slew between the slew thresholds, and the load on Q
.param slew=300p
.param load=7f

* thresholds in percent of VDD, for TEST and Q alike
.param delay_pct=50
.param lower_pct=20
.param upper_pct=80

* TEST is a straight ramp from rail to rail
.param ramp={slew*100/(upper_pct-lower_pct)}
.param edge=1n settled={edge+ramp+2n} stop={settled+10p}
.param o1={vdd*(1-q_rising)} o2={vdd*q_rising}
.param q_first={vdd*(q_rising*lower_pct+(1-q_rising)*upper_pct)/100}
.param q_second={vdd*(q_rising*upper_pct+(1-q_rising)*lower_pct)/100}

* system mode with the clocks low, so PH2 and LA follow D and PH1, LB and the C-element hold
vvdd vdd 0 {vdd}
vd d 0 0
vsdi sdi 0 0
vtest test 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})
vcapture capture 0 {vdd}
vshift shift 0 0
vupdate update 0 0
vsca sca 0 0
vscb scb 0 0
vclk_sys clk_sys 0 0
vclk_scan clk_scan 0 0

* port order as in the .subckt line of the extracted slice
x1 d q sdi sdo test capture shift update sca scb clk_sys clk_scan vdd 0 edk_mbiser
cq q 0 {load}
csdo sdo 0 1f

* closed loops: PH1, LB and the C-element with its keeper
.ic v(x1.o1)={o1} v(x1.xph1_m)={vdd-o1} v(x1.xph1_mb)={o1}
.ic v(x1.o2)={o2} v(x1.xlb_m)={o2} v(x1.xlb_mb)={vdd-o2}
.ic v(q)={o1} v(x1.xcel_yb)={vdd-o1}

.tran 1p {stop} 0 2p

* start state still held when TEST starts to rise
.meas tran q_start find v(q) at={edge}
.meas tran o1_start find v(x1.o1) at={edge}
.meas tran o2_start find v(x1.o2) at={edge}

* Q starts at a rail, so its first crossing of each threshold is the measured edge
.meas tran delay trig v(test) val={vdd*delay_pct/100} rise=1 targ v(q) val={vdd*delay_pct/100} cross=1
.meas tran transition trig v(q) val={q_first} cross=1 targ v(q) val={q_second} cross=1
.meas tran q_end find v(q) at={settled}
.end
