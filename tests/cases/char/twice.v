module edk_buf_1 (A, Y);
  input A;
  output Y;
  buf (Y, A);
  specify
    (A => Y) = 1;
  endspecify
  specify
    (A => Y) = 1;
  endspecify
endmodule
