// -----------------------------------------------------------------------------
// muthra_xor3_1.v   three-input exclusive OR, functional model
// -----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module muthra_xor3_1 (X, A, B, C);
  output X;
  input  A, B, C;

  assign X = A ^ B ^ C;

endmodule
`endcelldefine
