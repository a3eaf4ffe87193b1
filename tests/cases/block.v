// A registered 4-bit datapath in orslice cells, placed and routed by tests/run_block.py:
//   stage A registers the data word d; the key k scrambles it (xor2 on bits 0-1, xnor2 on bits 2-3);
//   stage B registers the scrambled word as q; a parity register holds the parity of q (xor3 + xnor2,
//   from the QB outputs); a change register holds the parity of the bits that will change in q at the
//   next clock edge (s xor q per bit, folded by xor3 and xor2).
// Every row cell of the block cell table (tests/run_block.py CELLS) is instantiated at least once;
// a cell joins the block by an entry there and its instances here.
module block (clk, d, k, q, par_n, chg);
  input clk;
  input [3:0] d, k;
  output [3:0] q;
  output par_n, chg;
  wire [3:0] a, s, qn, e;
  wire p012, pe, e012, chgp, par, chg_n;
  wire [3:0] an;

  // stage A
  orslice_cpsff ra0 (.D(d[0]), .CLK(clk), .Q(a[0]), .QB(an[0]));
  orslice_cpsff ra1 (.D(d[1]), .CLK(clk), .Q(a[1]), .QB(an[1]));
  orslice_cpsff ra2 (.D(d[2]), .CLK(clk), .Q(a[2]), .QB(an[2]));
  orslice_cpsff ra3 (.D(d[3]), .CLK(clk), .Q(a[3]), .QB(an[3]));
  // scramble
  orslice_xor2  sx0 (.A(a[0]), .B(k[0]), .X(s[0]));
  orslice_xor2  sx1 (.A(a[1]), .B(k[1]), .X(s[1]));
  orslice_xnor2 sx2 (.A(a[2]), .B(k[2]), .Y(s[2]));
  orslice_xnor2 sx3 (.A(an[3]), .B(k[3]), .Y(s[3]));
  // stage B
  orslice_cpsff rb0 (.D(s[0]), .CLK(clk), .Q(q[0]), .QB(qn[0]));
  orslice_cpsff rb1 (.D(s[1]), .CLK(clk), .Q(q[1]), .QB(qn[1]));
  orslice_cpsff rb2 (.D(s[2]), .CLK(clk), .Q(q[2]), .QB(qn[2]));
  orslice_cpsff rb3 (.D(s[3]), .CLK(clk), .Q(q[3]), .QB(qn[3]));
  // parity of q from the complementary outputs (an even number of inversions)
  orslice_xor3  px  (.A(qn[0]), .B(qn[1]), .C(qn[2]), .X(p012));
  orslice_xnor2 pxn (.A(p012), .B(qn[3]), .Y(pe));
  orslice_cpsff rp  (.D(pe), .CLK(clk), .Q(par), .QB(par_n));
  // change detection: which bits of q change at the next edge, folded to their parity
  orslice_xor2  c0  (.A(s[0]), .B(q[0]), .X(e[0]));
  orslice_xor2  c1  (.A(s[1]), .B(q[1]), .X(e[1]));
  orslice_xnor2 c2  (.A(s[2]), .B(qn[2]), .Y(e[2]));
  orslice_xor2  c3  (.A(s[3]), .B(q[3]), .X(e[3]));
  orslice_xor3  cx  (.A(e[0]), .B(e[1]), .C(e[2]), .X(e012));
  orslice_xor2  cf  (.A(e012), .B(e[3]), .X(chgp));
  orslice_cpsff rc  (.D(chgp), .CLK(clk), .Q(chg), .QB(chg_n));
endmodule
