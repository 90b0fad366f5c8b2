`timescale 1ns/1ps
`celldefine
module edk_buf_1 (A, Y);
  input A;
  output Y;

  buf (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
