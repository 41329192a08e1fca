// ------------------------------------------------------------------------------
// muthra_demo.v   8-bit ripple adder and 4:2 compressor slice
// ------------------------------------------------------------------------------

module muthra_demo (
  input        clk,
  input        rst_n,
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  input  [3:0] x,
  input        cin,
  output [7:0] s,
  output       co,
  output       sum,
  output       carry,
  output       cout
);

  wire [7:0] a_q, b_q, s_d;
  wire [3:0] x_q;
  wire [8:0] c;
  wire       ci_q, cin_q, s1, sum_d, carry_d, cout_d;

  // ----------------------------------------------------------------------------
  // input registers
  // ----------------------------------------------------------------------------

  sg13g2_dfrbpq_1 ra0      (.CLK(clk), .RESET_B(rst_n), .D(a[0]  ), .Q(a_q[0]));
  sg13g2_dfrbpq_1 ra1      (.CLK(clk), .RESET_B(rst_n), .D(a[1]  ), .Q(a_q[1]));
  sg13g2_dfrbpq_1 ra2      (.CLK(clk), .RESET_B(rst_n), .D(a[2]  ), .Q(a_q[2]));
  sg13g2_dfrbpq_1 ra3      (.CLK(clk), .RESET_B(rst_n), .D(a[3]  ), .Q(a_q[3]));
  sg13g2_dfrbpq_1 ra4      (.CLK(clk), .RESET_B(rst_n), .D(a[4]  ), .Q(a_q[4]));
  sg13g2_dfrbpq_1 ra5      (.CLK(clk), .RESET_B(rst_n), .D(a[5]  ), .Q(a_q[5]));
  sg13g2_dfrbpq_1 ra6      (.CLK(clk), .RESET_B(rst_n), .D(a[6]  ), .Q(a_q[6]));
  sg13g2_dfrbpq_1 ra7      (.CLK(clk), .RESET_B(rst_n), .D(a[7]  ), .Q(a_q[7]));
  sg13g2_dfrbpq_1 rb0      (.CLK(clk), .RESET_B(rst_n), .D(b[0]  ), .Q(b_q[0]));
  sg13g2_dfrbpq_1 rb1      (.CLK(clk), .RESET_B(rst_n), .D(b[1]  ), .Q(b_q[1]));
  sg13g2_dfrbpq_1 rb2      (.CLK(clk), .RESET_B(rst_n), .D(b[2]  ), .Q(b_q[2]));
  sg13g2_dfrbpq_1 rb3      (.CLK(clk), .RESET_B(rst_n), .D(b[3]  ), .Q(b_q[3]));
  sg13g2_dfrbpq_1 rb4      (.CLK(clk), .RESET_B(rst_n), .D(b[4]  ), .Q(b_q[4]));
  sg13g2_dfrbpq_1 rb5      (.CLK(clk), .RESET_B(rst_n), .D(b[5]  ), .Q(b_q[5]));
  sg13g2_dfrbpq_1 rb6      (.CLK(clk), .RESET_B(rst_n), .D(b[6]  ), .Q(b_q[6]));
  sg13g2_dfrbpq_1 rb7      (.CLK(clk), .RESET_B(rst_n), .D(b[7]  ), .Q(b_q[7]));
  sg13g2_dfrbpq_1 rci      (.CLK(clk), .RESET_B(rst_n), .D(ci    ), .Q(ci_q));
  sg13g2_dfrbpq_1 rx0      (.CLK(clk), .RESET_B(rst_n), .D(x[0]  ), .Q(x_q[0]));
  sg13g2_dfrbpq_1 rx1      (.CLK(clk), .RESET_B(rst_n), .D(x[1]  ), .Q(x_q[1]));
  sg13g2_dfrbpq_1 rx2      (.CLK(clk), .RESET_B(rst_n), .D(x[2]  ), .Q(x_q[2]));
  sg13g2_dfrbpq_1 rx3      (.CLK(clk), .RESET_B(rst_n), .D(x[3]  ), .Q(x_q[3]));
  sg13g2_dfrbpq_1 rcin     (.CLK(clk), .RESET_B(rst_n), .D(cin   ), .Q(cin_q));

  assign c[0] = ci_q;

  // KIT_ONLY builds the same adder and slice from kit cells, for comparison
`ifdef KIT_ONLY

  // ----------------------------------------------------------------------------
  // ripple adder
  // ----------------------------------------------------------------------------

  assign {c[1], s_d[0]} = a_q[0] + b_q[0] + c[0];
  assign {c[2], s_d[1]} = a_q[1] + b_q[1] + c[1];
  assign {c[3], s_d[2]} = a_q[2] + b_q[2] + c[2];
  assign {c[4], s_d[3]} = a_q[3] + b_q[3] + c[3];
  assign {c[5], s_d[4]} = a_q[4] + b_q[4] + c[4];
  assign {c[6], s_d[5]} = a_q[5] + b_q[5] + c[5];
  assign {c[7], s_d[6]} = a_q[6] + b_q[6] + c[6];
  assign {c[8], s_d[7]} = a_q[7] + b_q[7] + c[7];

  // ----------------------------------------------------------------------------
  // 4:2 compressor slice
  // ----------------------------------------------------------------------------

  assign {cout_d, s1} = x_q[0] + x_q[1] + x_q[2];
  assign sum_d        = s1 ^ x_q[3] ^ cin_q;
  assign carry_d      = (s1 & x_q[3]) | (s1 & cin_q) | (x_q[3] & cin_q);

`else

  // ----------------------------------------------------------------------------
  // ripple adder
  // ----------------------------------------------------------------------------

  muthra_fa_1 fa0 (.A(a_q[0]), .B(b_q[0]), .CI(c[0]), .S(s_d[0]), .CO(c[1]));
  muthra_fa_1 fa1 (.A(a_q[1]), .B(b_q[1]), .CI(c[1]), .S(s_d[1]), .CO(c[2]));
  muthra_fa_1 fa2 (.A(a_q[2]), .B(b_q[2]), .CI(c[2]), .S(s_d[2]), .CO(c[3]));
  muthra_fa_1 fa3 (.A(a_q[3]), .B(b_q[3]), .CI(c[3]), .S(s_d[3]), .CO(c[4]));
  muthra_fa_1 fa4 (.A(a_q[4]), .B(b_q[4]), .CI(c[4]), .S(s_d[4]), .CO(c[5]));
  muthra_fa_1 fa5 (.A(a_q[5]), .B(b_q[5]), .CI(c[5]), .S(s_d[5]), .CO(c[6]));
  muthra_fa_1 fa6 (.A(a_q[6]), .B(b_q[6]), .CI(c[6]), .S(s_d[6]), .CO(c[7]));
  muthra_fa_1 fa7 (.A(a_q[7]), .B(b_q[7]), .CI(c[7]), .S(s_d[7]), .CO(c[8]));

  // ----------------------------------------------------------------------------
  // 4:2 compressor slice
  // ----------------------------------------------------------------------------

  muthra_fat_1  cfa  (.A(x_q[0]), .B(x_q[1]), .CI(x_q[2]), .S(s1), .CO(cout_d));
  muthra_xor3_1 csum (.A(s1), .B(x_q[3]), .C(cin_q), .X(sum_d));
  muthra_maj3_1 ccar (.A(s1), .B(x_q[3]), .C(cin_q), .X(carry_d));

`endif

  // ----------------------------------------------------------------------------
  // output registers
  // ----------------------------------------------------------------------------

  sg13g2_dfrbpq_1 rs0      (.CLK(clk), .RESET_B(rst_n), .D(s_d[0]), .Q(s[0]));
  sg13g2_dfrbpq_1 rs1      (.CLK(clk), .RESET_B(rst_n), .D(s_d[1]), .Q(s[1]));
  sg13g2_dfrbpq_1 rs2      (.CLK(clk), .RESET_B(rst_n), .D(s_d[2]), .Q(s[2]));
  sg13g2_dfrbpq_1 rs3      (.CLK(clk), .RESET_B(rst_n), .D(s_d[3]), .Q(s[3]));
  sg13g2_dfrbpq_1 rs4      (.CLK(clk), .RESET_B(rst_n), .D(s_d[4]), .Q(s[4]));
  sg13g2_dfrbpq_1 rs5      (.CLK(clk), .RESET_B(rst_n), .D(s_d[5]), .Q(s[5]));
  sg13g2_dfrbpq_1 rs6      (.CLK(clk), .RESET_B(rst_n), .D(s_d[6]), .Q(s[6]));
  sg13g2_dfrbpq_1 rs7      (.CLK(clk), .RESET_B(rst_n), .D(s_d[7]), .Q(s[7]));
  sg13g2_dfrbpq_1 rco      (.CLK(clk), .RESET_B(rst_n), .D(c[8]  ), .Q(co));
  sg13g2_dfrbpq_1 rsum     (.CLK(clk), .RESET_B(rst_n), .D(sum_d ), .Q(sum));
  sg13g2_dfrbpq_1 rcarry   (.CLK(clk), .RESET_B(rst_n), .D(carry_d), .Q(carry));
  sg13g2_dfrbpq_1 rcout    (.CLK(clk), .RESET_B(rst_n), .D(cout_d), .Q(cout));

endmodule
