.SUBCKT edk_mbiser D Q SDI SDO TEST CAPTURE SHIFT UPDATE SCA SCB CLK_SYS CLK_SCAN VDD VSS
*.PININFO D:I Q:O SDI:I SDO:O TEST:I CAPTURE:I SHIFT:I UPDATE:I SCA:I SCB:I CLK_SYS:I CLK_SCAN:I VDD:B VSS:B
* system flip-flop, PH2 open while CLK_SYS = 0 and PH1 while CLK_SYS = 1 or UPDATE = 1
xsys CLK_SYS clkn_sys VDD VSS edk_inv_1
xph2 D clkn_sys ph2_qn VDD VSS edk_dlat_1
xph1 ph2_qn CLK_SYS o2 UPDATE o1 VDD VSS edk_dlat2_1
* O1 inverter of the system group, so that Load O1 shifts out Q's polarity
xo1n o1 o1n VDD VSS edk_inv_1
* scan portion, LA open while SCA = 1 or CAPTURE & !CLK_SCAN, LB while SCB | (CLK_SCAN & CAPTURE)
xscan CLK_SCAN clkn_scan VDD VSS edk_inv_1
xand CAPTURE clkn_scan la_en VDD VSS edk_and2_1
xcap CLK_SCAN CAPTURE clk_cap VDD VSS edk_and2_1
xor clk_cap SCB lb_en VDD VSS edk_or2_1
* scan data of LA: SDI while SHIFT = 1, else the inverse of O1 (Load O1)
xmux o1n SDI SHIFT la_si VDD VSS edk_mux2_1
xla la_si SCA D la_en la_q VDD VSS edk_dlat2_1
xlb la_q lb_en o2 VDD VSS edk_dlat_1
xso o2 SDO VDD VSS edk_inv_1
* C-element with keeper, Q = !o1 when o1 = o2 or TEST = 1
xcel o1 o2 TEST Q VDD VSS edk_celemt_1
.ENDS
