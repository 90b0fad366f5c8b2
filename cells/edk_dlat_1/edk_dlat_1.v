`timescale 1ns/1ps

primitive edk_dlat_state (qn, d, g);
  output qn;
  reg qn;
  input d, g;

  table
  // d g : qn : qn+
     0 1 : ? : 1;
     1 1 : ? : 0;
     ? 0 : ? : -;
     0 x : 1 : 1;
     1 x : 0 : 0;
  endtable
endprimitive

`celldefine
module edk_dlat_1 (D, G, QN);
  input D, G;
  output QN;

  edk_dlat_state state (QN, D, G);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_dlat_1 --source cells/edk_dlat_1/edk_dlat_1.v --out build/verilog/edk_dlat_1.v
    (D => QN) = (0.3230, 0.2567);
    (posedge G => (QN : D)) = (0.3651, 0.2373);
    $setuphold(negedge G, D, 0.2060, -0.1160);
    $width(posedge G, 0.1875);
  endspecify
endmodule
`endcelldefine
