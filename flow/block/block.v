// goslice test block: every row cell of goslice_sc_lv instantiated at least once, flip-flops included.
// Function (registered, one cycle latency): {cout, s[3:0]} = a[3:0] + b[3:0] + 0; zero = (s[3:0] == 0).
// No dead logic: every instance below survives synthesis (goslice/block.py checks the final netlist against the
// instance counts of this file).
// Carry chain alternates polarity: bit 0/2 make the inverted carry with aoi21, bit 1/3 the true carry with oai21.
//   p = a ^ b (xor2), pn = ~(a ^ b) (xnor2), gn = ~(a & b) (nand2), g = ~gn (inv_1)
//   even bit: cn_out = aoi21(p, c, g)  = ~(p&c | g);        s = xnor2(p, cn)  when carry-in is inverted
//   odd  bit: c_out  = oai21(pn, cn, gn) = ~((pn|cn)&gn) = g | p&c
// cin is a tie-low from goslice conb_1; the true-polarity carry into bit 0 is LO.
// Registers, all ours: every flip-flop of the library on the operand inputs, so each one's scan and enable
// function is seen at the outputs (the testbench in goslice/block.py models each register by its type):
//   scan chain si -> qa[0] (sedff_1) -> qa[1] (sedff_2) -> qa[2] (sedff_eq_1) -> qa[3] (sdff_1)
//              -> qb[0] (sdff_eq_1) -> so            (se = 1 shifts, overriding de)
//   data enable de on the sedff_* and on qb[1] (edff_1), qb[2] (edff_eq_1), qb[3] (edff_1): de = 0 holds
//   qa[3] and qb[0] (sdff) load D whenever se = 0; outputs s, cout, zero in plain dff_1.
module goslice_block (input clk, input se, input si, input de, input [3:0] a, input [3:0] b,
                      output [3:0] s, output cout, output zero, output so);
  wire [3:0] qa, qb, d_s;
  wire d_cout, d_zero;
  wire lo, hi_unused;
  genvar i;
  // input registers
  goslice_sc_lv__sedff_1    fa0 (.CLK(clk), .D(a[0]), .DE(de), .SE(se), .SI(si),    .Q(qa[0]));
  goslice_sc_lv__sedff_2    fa1 (.CLK(clk), .D(a[1]), .DE(de), .SE(se), .SI(qa[0]), .Q(qa[1]));
  goslice_sc_lv__sedff_eq_1 fa2 (.CLK(clk), .D(a[2]), .DE(de), .SE(se), .SI(qa[1]), .Q(qa[2]));
  goslice_sc_lv__sdff_1     fa3 (.CLK(clk), .D(a[3]),          .SE(se), .SI(qa[2]), .Q(qa[3]));
  goslice_sc_lv__sdff_eq_1  fb0 (.CLK(clk), .D(b[0]),          .SE(se), .SI(qa[3]), .Q(qb[0]));
  goslice_sc_lv__edff_1     fb1 (.CLK(clk), .D(b[1]), .DE(de), .Q(qb[1]));
  goslice_sc_lv__edff_eq_1  fb2 (.CLK(clk), .D(b[2]), .DE(de), .Q(qb[2]));
  goslice_sc_lv__edff_1     fb3 (.CLK(clk), .D(b[3]), .DE(de), .Q(qb[3]));
  assign so = qb[0];
  // operands fanned out through our drivers: a through buf_2, b through inv_2 + inv_4 (double inversion)
  wire [3:0] ax, bn, bx;
  generate for (i = 0; i < 4; i = i + 1) begin : drv
    goslice_sc_lv__buf_2 ba (.A(qa[i]), .X(ax[i]));
    goslice_sc_lv__inv_2 ib1 (.A(qb[i]), .Y(bn[i]));
    goslice_sc_lv__inv_4 ib2 (.A(bn[i]), .Y(bx[i]));
  end endgenerate
  goslice_sc_lv__conb_1 tie (.HI(hi_unused), .LO(lo));
  wire [3:0] p, pn, gn, g;
  // p and gn for every bit; g only for the even (aoi21) bits, pn only for the odd (oai21) bits
  generate for (i = 0; i < 4; i = i + 1) begin : pg
    goslice_sc_lv__xor2_1  x  (.A(ax[i]), .B(bx[i]), .X(p[i]));
    goslice_sc_lv__nand2_1 n  (.A(ax[i]), .B(bx[i]), .Y(gn[i]));
    if (i % 2 == 0) begin : ev
      goslice_sc_lv__inv_1   iv (.A(gn[i]), .Y(g[i]));
    end else begin : od
      goslice_sc_lv__xnor2_1 xn (.A(ax[i]), .B(bx[i]), .Y(pn[i]));
    end
  end endgenerate
  // carries: c0 = lo (true), c1n, c2, c3n, c4
  wire c1n, c2, c3n, c4, c0n;
  goslice_sc_lv__inv_1   i0 (.A(lo), .Y(c0n));
  goslice_sc_lv__aoi21_1 k0 (.A1(p[0]), .A2(lo),  .B1(g[0]), .Y(c1n));
  goslice_sc_lv__oai21_1 k1 (.A1(pn[1]), .A2(c1n), .B1(gn[1]), .Y(c2));
  goslice_sc_lv__aoi21_1 k2 (.A1(p[2]), .A2(c2),  .B1(g[2]), .Y(c3n));
  goslice_sc_lv__oai21_1 k3 (.A1(pn[3]), .A2(c3n), .B1(gn[3]), .Y(c4));
  // sums: s = p ^ c = xnor(p, ~c)
  goslice_sc_lv__xnor2_1 s0 (.A(p[0]), .B(c0n), .Y(d_s[0]));
  goslice_sc_lv__xnor2_1 s1 (.A(p[1]), .B(c1n), .Y(d_s[1]));
  goslice_sc_lv__xor2_1  s2 (.A(p[2]), .B(c2),  .X(d_s[2]));
  goslice_sc_lv__xnor2_1 s3 (.A(p[3]), .B(c3n), .Y(d_s[3]));
  assign d_cout = c4;
  // zero = ~(s0|s1) & ~(s2|s3)
  wire z01, z23, zn;
  goslice_sc_lv__nor2_1  z0 (.A(d_s[0]), .B(d_s[1]), .Y(z01));
  goslice_sc_lv__nor2_1  z1 (.A(d_s[2]), .B(d_s[3]), .Y(z23));
  goslice_sc_lv__nand2_1 z2 (.A(z01), .B(z23), .Y(zn));
  goslice_sc_lv__inv_1   z3 (.A(zn), .Y(d_zero));
  // output registers
  generate for (i = 0; i < 4; i = i + 1) begin : rout
    goslice_sc_lv__dff_1 fs (.CLK(clk), .D(d_s[i]), .Q(s[i]));
  end endgenerate
  goslice_sc_lv__dff_1 fc (.CLK(clk), .D(d_cout), .Q(cout));
  goslice_sc_lv__dff_1 fz (.CLK(clk), .D(d_zero), .Q(zero));
endmodule
