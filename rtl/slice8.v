// goslice 8-bit adder slice (RTL).
// One bit per row. Per bit: registered A and B on scan flops, propagate p = A^B and generate g = A&B,
// a 4-bit carry-lookahead group built as a group-prefix: G_j = g_j | p_j & G_(j-1), P_j = p_j & P_(j-1),
// the row's carry out c_(i+1) = G_j | P_j & cg (cg = the group's carry-in), the sum s = p ^ c_i, and an
// output flop (the equalized scan flop in the cell netlist). Group 1 (bits 4..7) takes its carry-in
// from group 0's group generate/propagate: c4 = GG0 | GP0 & c0. Carry-in and carry-out are registered.
// Scan chain (SE=1 shifts, SI -> SO): cin, then row by row a_i, b_i, s_i (i = 0..7), then cout.
module slice8 (
  input  wire       CLK,
  input  wire       SE,
  input  wire       SI,
  input  wire [7:0] A,
  input  wire [7:0] B,
  input  wire       CI,
  output wire [7:0] S,
  output wire       CO,
  output wire       SO
);
  reg [7:0] a_q, b_q, s_q;
  reg       ci_q, co_q;

  wire [7:0] p = a_q ^ b_q;
  wire [7:0] g = a_q & b_q;
  wire [7:0] G, P, c_out;
  wire [8:0] c;
  assign c[0] = ci_q;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : row
      if (i % 4 == 0) begin : first
        assign G[i] = g[i];
        assign P[i] = p[i];
      end else begin : rest
        assign G[i] = g[i] | (p[i] & G[i-1]);
        assign P[i] = p[i] & P[i-1];
      end
      // group carry-in: c0 for rows 0..3, c4 (from group 0's G/P) for rows 4..7
      assign c_out[i] = G[i] | (P[i] & c[(i / 4) * 4]);
      assign c[i+1] = c_out[i];
    end
  endgenerate
  wire [7:0] s_d = p ^ c[7:0];

  always @(posedge CLK) begin
    if (SE) begin
      // shift: SI -> ci -> a0 -> b0 -> s0 -> a1 -> ... -> s7 -> co -> SO
      ci_q <= SI;
      a_q[0] <= ci_q; b_q[0] <= a_q[0]; s_q[0] <= b_q[0];
      a_q[7:1] <= s_q[6:0]; b_q[7:1] <= a_q[7:1]; s_q[7:1] <= b_q[7:1];
      co_q <= s_q[7];
    end else begin
      a_q <= A; b_q <= B; ci_q <= CI;
      s_q <= s_d; co_q <= c[8];
    end
  end
  assign S = s_q;
  assign CO = co_q;
  assign SO = co_q;
endmodule
