// -----------------------------------------------------------------------------
// muthra_maj3_1.v   majority of three, functional model
// -----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module muthra_maj3_1 (X, A, B, C);
  output X;
  input  A, B, C;

  assign X = (A & B) | (A & C) | (B & C);

endmodule
`endcelldefine
