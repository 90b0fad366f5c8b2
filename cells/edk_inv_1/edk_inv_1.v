`timescale 1ns/1ps
`celldefine
module edk_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
