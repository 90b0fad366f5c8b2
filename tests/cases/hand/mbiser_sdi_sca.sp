* edk_mbiser in shift mode with SHIFT = 1, SDI taken into LA at the SCA fall and read at SDO after an SCB pulse
.include header.spice
.include slice.spice

* SDI 50 % point less SCA 50 % point, and 1 for SDI rising or 0 for falling
.param si_offset=-200p
.param si_rising=1

* 50 ps slew between 20 % and 80 %, as characterised, so each ramp is 83.3 ps rail to rail
.param ramp={50p/0.6}
.param si_old={vdd*(1-si_rising)} si_new={vdd*si_rising}

* a first SCA and SCB pulse load the new value into LB, so SDO shows the old one only if the second SCB copies it
.param first_fall=1n first_scb=1.5n first_scb_end=2.5n sca_rise=3n si_back=3.2n
.param sca_fall=5n scb_rise=6.5n scb_fall=8.5n read=10.5n

vdd vdd 0 {vdd}
vd d 0 0
vtest test 0 {vdd}
vcapture capture 0 0
vshift shift 0 {vdd}
vupdate update 0 0
vclk_sys clk_sys 0 0
vclk_scan clk_scan 0 0
vsca sca 0 pwl(0 {vdd} {first_fall-ramp/2} {vdd} {first_fall+ramp/2} 0 {sca_rise-ramp/2} 0 {sca_rise+ramp/2} {vdd}
+ {sca_fall-ramp/2} {vdd} {sca_fall+ramp/2} 0)
vsdi sdi 0 pwl(0 {si_new} {si_back-ramp/2} {si_new} {si_back+ramp/2} {si_old}
+ {sca_fall+si_offset-ramp/2} {si_old} {sca_fall+si_offset+ramp/2} {si_new})
vscb scb 0 pwl(0 0 {first_scb-ramp/2} 0 {first_scb+ramp/2} {vdd} {first_scb_end-ramp/2} {vdd} {first_scb_end+ramp/2} 0
+ {scb_rise-ramp/2} 0 {scb_rise+ramp/2} {vdd} {scb_fall-ramp/2} {vdd} {scb_fall+ramp/2} 0)

* port order as in the .subckt line of the extracted slice
x1 d q sdi sdo test capture shift update sca scb clk_sys clk_scan vdd 0 edk_mbiser
cq q 0 1f
cso sdo 0 1f

.tran 2p 10.7n 0 5p
.meas tran so_loaded find v(sdo) at={sca_rise}
.meas tran so_end find v(sdo) at={read}
.end
