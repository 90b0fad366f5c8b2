`timescale 1ns/1ps

primitive edk_celem_state (y, a, b);
  output y;
  reg y;
  input a, b;

  table
  // a b : y : y+
     0 0 : ? : 1;
     1 1 : ? : 0;
     0 1 : ? : -;
     1 0 : ? : -;
     0 x : 1 : 1;
     x 0 : 1 : 1;
     1 x : 0 : 0;
     x 1 : 0 : 0;
     x ? : ? : x;
     ? x : ? : x;
  endtable
endprimitive

`celldefine
module edk_celem_1 (A, B, Y);
  input A, B;
  output Y;

  edk_celem_state state (Y, A, B);

  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
