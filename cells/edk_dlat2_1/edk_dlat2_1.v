`timescale 1ns/1ps

primitive edk_dlat2_state (q, d1, g1, d2, g2);
  output q;
  reg q;
  input d1, g1, d2, g2;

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

`celldefine
module edk_dlat2_1 (D1, G1, D2, G2, Q);
  input D1, G1, D2, G2;
  output Q;

  edk_dlat2_state state (Q, D1, G1, D2, G2);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_dlat2_1 --source cells/edk_dlat2_1/edk_dlat2_1.v --out build/verilog/edk_dlat2_1.v
    (D1 => Q) = (0.2290, 0.2992);
    (D2 => Q) = (0.2623, 0.3258);
    (posedge G1 => (Q : D1)) = (0.2193, 0.3414);
    (posedge G2 => (Q : D2)) = (0.2538, 0.3768);
    $setuphold(negedge G1, D1, 0.2560, -0.1370);
    $width(posedge G1, 0.2375);
    $setuphold(negedge G2, D2, 0.2840, -0.1730);
    $width(posedge G2, 0.2625);
  endspecify
endmodule
`endcelldefine
