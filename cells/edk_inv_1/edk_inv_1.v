`timescale 1ns/1ps
`celldefine
module edk_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    // generated from the typical Liberty by: python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell edk_inv_1 --source cells/edk_inv_1/edk_inv_1.v --out build/verilog/edk_inv_1.v
    (A => Y) = (0.1006, 0.0493);
  endspecify
endmodule
`endcelldefine
