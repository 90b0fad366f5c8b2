`timescale 1ns/1ps

primitive edk_mbiser_latch (qn, d, g);
  output qn;
  reg qn;
  input d, g;

  // power-up state of sign-off's logic check, which starts every storage node of the slice at 0
  initial qn = 0;

  table
  // d g : qn : qn+
     0 1 : ? : 1;
     1 1 : ? : 0;
     ? 0 : ? : -;
     0 x : 1 : 1;
     1 x : 0 : 0;
  endtable
endprimitive

primitive edk_mbiser_latch2 (q, d1, g1, d2, g2);
  output q;
  reg q;
  input d1, g1, d2, g2;

  initial q = 0;

  table
  // d1 g1 d2 g2 : q : q+
     0  1  ?  0  : ? : 0;
     1  1  ?  0  : ? : 1;
     ?  0  0  1  : ? : 0;
     ?  0  1  1  : ? : 1;
     ?  0  ?  0  : ? : -;
  // both ports open, or one port unknown, give x unless the data agree
     0  1  0  1  : ? : 0;
     1  1  1  1  : ? : 1;
     0  1  0  x  : ? : 0;
     1  1  1  x  : ? : 1;
     0  x  0  1  : ? : 0;
     1  x  1  1  : ? : 1;
     0  x  ?  0  : 0 : 0;
     1  x  ?  0  : 1 : 1;
     ?  0  0  x  : 0 : 0;
     ?  0  1  x  : 1 : 1;
     0  x  0  x  : 0 : 0;
     1  x  1  x  : 1 : 1;
  endtable
endprimitive

primitive edk_mbiser_celement (y, a, b, te);
  output y;
  reg y;
  input a, b, te;

  initial y = 0;

  table
  // a b te : y : y+
     0 ? 1 : ? : 1;
     1 ? 1 : ? : 0;
     0 0 0 : ? : 1;
     1 1 0 : ? : 0;
     0 1 0 : ? : -;
     1 0 0 : ? : -;
     0 0 x : ? : 1;
     1 1 x : ? : 0;
     0 x 0 : 1 : 1;
     x 0 0 : 1 : 1;
     1 x 0 : 0 : 0;
     x 1 0 : 0 : 0;
     0 1 x : 1 : 1;
     1 0 x : 0 : 0;
     0 x x : 1 : 1;
     1 x x : 0 : 0;
  endtable
endprimitive

primitive edk_mbiser_mux (x, a0, a1, s);
  output x;
  input a0, a1, s;

  table
  // a0 a1 s : x
     0  ?  0 : 0;
     1  ?  0 : 1;
     ?  0  1 : 0;
     ?  1  1 : 1;
     0  0  x : 0;
     1  1  x : 1;
  endtable
endprimitive

`celldefine
module edk_mbiser (D, Q, SDI, SDO, TEST, CAPTURE, SHIFT, UPDATE, SCA, SCB, CLK_SYS, CLK_SCAN);
  input D, SDI, TEST, CAPTURE, SHIFT, UPDATE, SCA, SCB, CLK_SYS, CLK_SCAN;
  output Q, SDO;
  wire clkn_sys, ph2_qn, o1, o1n, clkn_scan, la_en, clk_cap, lb_en, la_si, la_q, o2;

  // system flip-flop, and the inverter on O1 that feeds Load O1
  not sys (clkn_sys, CLK_SYS);
  edk_mbiser_latch ph2 (ph2_qn, D, clkn_sys);
  edk_mbiser_latch2 ph1 (o1, ph2_qn, CLK_SYS, o2, UPDATE);
  not o1_inv (o1n, o1);

  // scan portion: the snapshot AND gates the clock of LB with CAPTURE (Fig. 2), and the MUX takes SDI while
  // SHIFT = 1, else the inverse of O1 (Fig. 3)
  not scan (clkn_scan, CLK_SCAN);
  and la_gate (la_en, CAPTURE, clkn_scan);
  and cap_gate (clk_cap, CLK_SCAN, CAPTURE);
  or lb_gate (lb_en, clk_cap, SCB);
  edk_mbiser_mux mux (la_si, o1n, SDI, SHIFT);
  edk_mbiser_latch2 la (la_q, la_si, SCA, D, la_en);
  edk_mbiser_latch lb (o2, la_q, lb_en);
  not so (SDO, o2);

  // output
  edk_mbiser_celement cel (Q, o1, o2, TEST);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_mbiser --source cells/edk_mbiser/edk_mbiser.v --out build/verilog/edk_mbiser.v
    (posedge CLK_SCAN => (Q : D)) = (0.8699, 0.9404);
    (posedge CLK_SYS => (Q : D)) = (0.8699, 0.9404);
    (SCB => Q) = (1.0890, 1.1117);
    (TEST => Q) = (0.2746, 0.1456);
    (UPDATE => Q) = (0.6573, 0.4514);
    (CAPTURE => SDO) = (0.7502, 0.8717);
    (posedge CLK_SCAN => (SDO : D)) = (0.7474, 0.8684);
    (posedge CLK_SYS => (SDO : D)) = (0.7474, 0.8684);
    (SCB => SDO) = (0.6156, 0.7372);
    $setuphold(posedge CLK_SCAN, D, 0.0950, 0.0290);
    $setuphold(posedge CLK_SYS, D, 0.0950, 0.0290);
    $setuphold(negedge SCA, SDI, 0.4600, -0.3170);
  endspecify
endmodule
`endcelldefine
