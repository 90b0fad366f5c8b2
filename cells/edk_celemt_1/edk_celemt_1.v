`timescale 1ns/1ps

primitive edk_celemt_state (y, a, b, te);
  output y;
  reg y;
  input a, b, te;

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
module edk_celemt_1 (A, B, TE, Y);
  input A, B, TE;
  output Y;

  edk_celemt_state state (Y, A, B, TE);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_celemt_1 --source cells/edk_celemt_1/edk_celemt_1.v --out build/verilog/edk_celemt_1.v
    (A => Y) = (0.2575, 0.1552);
    (B => Y) = (0.2160, 0.1182);
    (TE => Y) = (0.2298, 0.1140);
  endspecify
endmodule
`endcelldefine
