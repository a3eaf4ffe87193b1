// A registered 4-bit datapath in orslice cells, placed and routed by tests/run_block.py:
//   stage A registers the data word d; the key k scrambles it (xor2 on bits 0-1, xnor2 on bits 2-3);
//   stage B registers the scrambled word as q; a parity register holds the parity of q (xor3 + xnor2,
//   from the QB outputs); a change register holds the parity of the bits that will change in q at the
//   next clock edge (s xor q per bit, folded by xor3 and xor2); eq4 compares stage A with q and a CDFF
//   registers the result; a CDMFF registers the change parity of bits 0-2; a sleepable MT-CPSFF (header
//   variant, S = sleep) keeps a second copy of the parity.
// Every row cell of the block cell table (tests/run_block.py CELLS) is instantiated at least once;
// a cell joins the block by an entry there and its instances here.
module block (clk, sleep, d, k, q, par_n, chg, same, odd3, par_s);
  input clk, sleep;
  input [3:0] d, k;
  output [3:0] q;
  output par_n, chg, same, odd3, par_s;
  wire [3:0] a, s, qn, e;
  wire p012, pe, e012, chgp, par, chg_n, eq, same_n, odd3_n, par_s_n;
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
  // equality of stage A and q (eq4), registered by a CDFF
  orslice_eq4   ce (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .B0(q[0]), .B1(q[1]), .B2(q[2]), .B3(q[3]), .EQ(eq));
  orslice_cdff  re (.D(eq), .CLK(clk), .Q(same), .QB(same_n));
  // change parity of bits 0-2 in a CDMFF; parity copy in a sleepable MT-CPSFF
  orslice_cdmff rx (.D(e012), .CLK(clk), .Q(odd3), .QB(odd3_n));
  orslice_mt_cpsff_hdr rs (.D(pe), .CLK(clk), .S(sleep), .Q(par_s), .QB(par_s_n));
endmodule
