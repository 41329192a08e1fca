// -----------------------------------------------------------------------------
// muthra_fat_1.v   threshold full adder, functional model
// -----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module muthra_fat_1 (S, CO, A, B, CI);
  output S, CO;
  input  A, B, CI;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

endmodule
`endcelldefine
