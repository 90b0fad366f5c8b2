// deliberate test bug: a NAND in place of the C-element, so Y goes to 1 on
// the unequal rows instead of holding 0
`timescale 1ns/1ps
module edk_celem_1 (A, B, Y);
  input A, B;
  output Y;

  nand (Y, A, B);
endmodule
