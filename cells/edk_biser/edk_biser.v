`timescale 1ns/1ps

primitive edk_biser_latch (qn, d, g);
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

primitive edk_biser_latch2 (q, d1, g1, d2, g2);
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

primitive edk_biser_celement (y, a, b, te);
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

`celldefine
module edk_biser (D, Q, SI, SO, TEST, CAPTURE, UPDATE, SCA, SCB, CLK_SYS, CLK_SCAN);
  input D, SI, TEST, CAPTURE, UPDATE, SCA, SCB, CLK_SYS, CLK_SCAN;
  output Q, SO;
  wire clkn_sys, ph2_qn, o1, clkn_scan, la_en, lb_en, la_q, o2;

  // system flip-flop
  not sys (clkn_sys, CLK_SYS);
  edk_biser_latch ph2 (ph2_qn, D, clkn_sys);
  edk_biser_latch2 ph1 (o1, ph2_qn, CLK_SYS, o2, UPDATE);

  // scan portion
  not scan (clkn_scan, CLK_SCAN);
  and la_gate (la_en, CAPTURE, clkn_scan);
  or lb_gate (lb_en, SCB, CLK_SCAN);
  edk_biser_latch2 la (la_q, SI, SCA, D, la_en);
  edk_biser_latch lb (o2, la_q, lb_en);
  not so (SO, o2);

  // output
  edk_biser_celement cel (Q, o1, o2, TEST);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_biser --source cells/edk_biser/edk_biser.v --out build/verilog/edk_biser.v
    (posedge CLK_SCAN => (Q : D)) = (0.7288, 0.7995);
    (posedge CLK_SYS => (Q : D)) = (0.7288, 0.7995);
    (SCB => Q) = (1.0243, 1.0455);
    (TEST => Q) = (0.2740, 0.1454);
    (UPDATE => Q) = (0.6145, 0.4070);
    (posedge CLK_SCAN => (SO : D)) = (0.6065, 0.7273);
    (posedge CLK_SYS => (SO : D)) = (0.6065, 0.7273);
    (SCB => SO) = (0.5952, 0.7161);
    $setuphold(posedge CLK_SCAN, D, 0.0950, 0.0250);
    $setuphold(posedge CLK_SYS, D, 0.0950, 0.0250);
    $setuphold(negedge SCA, SI, 0.2560, -0.1360);
  endspecify
endmodule
`endcelldefine
