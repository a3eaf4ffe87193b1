// A registered 4-bit datapath in orslice cells, placed and routed by tests/run_block.py:
//   stage A registers the data word d; the key k scrambles it (xor2 on bits 0-1, xnor2 on bits 2-3);
//   stage B registers the scrambled word as q; a parity register holds the parity of q (xor3 + xnor2,
//   from the QB outputs); a change register holds the parity of the bits that will change in q at the
//   next clock edge (parity(a) ^ parity(k) ^ parity(q) by xor3 and xnor2); eq4 compares stage A
//   with q and a CDFF registers the result; a CDMFF registers the key parity of bits 0-2; a sleepable
//   MT-CPSFF (header variant, S = sleep) keeps a second copy of the parity, a footer MT-CPSFF (S = sleep)
//   the key's parity, an SVL-footer CPSFF (ACT = act) the parity of q's bits 0-2; a change detector gates the clock of a register
//   of key bit 1 (it pulses only when k[1] differs from that register's Q); a shared pulse generator
//   clocks the chain-less CPSFF, CDMFF and CDFF variants holding k[0], k[2], k[3]; and the 8-bit slice registers
//   the data word and the key {k, d} with their parity.
// Buffers (orslice_buf_2) delay the input branches into flop D pins that violated hold, and sharpen the xor outputs
// into flop D pins that were past their max_transition (end of the module).
// Every row cell of the block cell table (tests/run_block.py CELLS) is instantiated at least once;
// a cell joins the block by an entry there and its instances here.
module block (clk, sleep, act, d, k, q, par_n, chg, same, odd3, par_s, par_m, par3_v, g1, h0, h2, h3, w, wpar);
  input clk, sleep, act;
  input [3:0] d, k;
  output [3:0] q;
  output par_n, chg, same, odd3, par_s, par_m, par3_v, g1, h0, h2, h3, wpar;
  output [7:0] w;
  wire gclk, g1_n, clkdb, pulse, pulseb, h0_n, h2_n, h3_n, par_m_n, par3_v_n;
  wire [3:0] a, s, qn;
  wire p012, pe, pa012_n, pa, pk012, pkn, chgp, par, chg_n, eq, same_n, odd3_n, par_s_n;
  wire [3:0] an;
  // the slew and output buffers' nets (end of the module)
  wire rx_d, rv_d, pe_d, rc_d, rm_d, h3_q;
  // the hold buffers' chain nets (end of the module)
  wire ra0_d1, ra0_d2, ra1_d1, ra1_d2, ra2_d1, ra2_d2, ra3_d1, ra3_d2, rg_d1, rg_d2, h0r_d1, h0r_d2, h0r_d3, h0r_d4, h0r_d5, h0r_d6, h2r_d1, h3r_d1;

  // stage A
  orslice_cpsff ra0 (.D(ra0_d2), .CLK(clk), .Q(a[0]), .QB(an[0]));
  orslice_cpsff ra1 (.D(ra1_d2), .CLK(clk), .Q(a[1]), .QB(an[1]));
  orslice_cpsff ra2 (.D(ra2_d2), .CLK(clk), .Q(a[2]), .QB(an[2]));
  orslice_cpsff ra3 (.D(ra3_d2), .CLK(clk), .Q(a[3]), .QB(an[3]));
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
  orslice_cpsff rp  (.D(pe_d), .CLK(clk), .Q(par), .QB(par_n));
  // change detection: the parity of the bits that will change in q at the next edge, parity(s xor q),
  // taken as parity(a) ^ parity(k) ^ parity(q): three xor levels after a flop instead of four
  // parity(a) from stage A's QB outputs of bits 0-2 (xnor2 undoes their three inversions): a[0] already drives
  // sx0 and eq4, and with ca on it too its route reached 41 fF at an ss setup slack of -0.079 ns (2026-12-16)
  orslice_xor3  ca  (.A(an[0]), .B(an[1]), .C(an[2]), .X(pa012_n));
  orslice_xnor2 cb  (.A(pa012_n), .B(a[3]), .Y(pa));
  orslice_xor3  ck  (.A(k[0]), .B(k[1]), .C(k[2]), .X(pk012));
  orslice_xnor2 cl  (.A(pk012), .B(k[3]), .Y(pkn));
  orslice_xor3  cf  (.A(pa), .B(pkn), .C(pe), .X(chgp));
  orslice_cpsff rc  (.D(rc_d), .CLK(clk), .Q(chg), .QB(chg_n));
  // equality of stage A and q (eq4), registered by a CDFF
  orslice_eq4   ce (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .B0(q[0]), .B1(q[1]), .B2(q[2]), .B3(q[3]), .EQ(eq));
  orslice_cdff  re (.D(eq), .CLK(clk), .Q(same), .QB(same_n));
  // key parity of bits 0-2 in a CDMFF; parity copy in a sleepable MT-CPSFF
  orslice_cdmff rx (.D(rx_d), .CLK(clk), .Q(odd3), .QB(odd3_n));
  orslice_mt_cpsff_hdr rs (.D(pe_d), .CLK(clk), .S(sleep), .Q(par_s), .QB(par_s_n));
  // the key's inverted parity in a footer MT-CPSFF (S = sleep), q's bits 0-2 in an SVL-footer CPSFF (ACT = act)
  orslice_mt_cpsff rm (.D(rm_d), .CLK(clk), .S(sleep), .Q(par_m), .QB(par_m_n));
  orslice_cpsff_svl2 rv (.D(rv_d), .CLK(clk), .ACT(act), .Q(par3_v), .QB(par3_v_n));
  // a clock-gated register of k[1]: its clock pulses only when k[1] differs from its Q
  orslice_chgdet gd (.D(k[1]), .QB(g1_n), .CLK(clk), .GCLK(gclk));
  orslice_cpsff  rg (.D(rg_d2), .CLK(gclk), .Q(g1), .QB(g1_n));
  // a shared pulse generator and the chain-less flops it clocks
  orslice_pulsegen pg (.CLK(clk), .CLKDB(clkdb), .PULSE(pulse), .PULSEB(pulseb));
  orslice_cpsff_sh  h0r (.D(h0r_d6), .CLK(clk), .CLKDB(clkdb), .Q(h0), .QB(h0_n));
  orslice_cdmff_sh  h2r (.D(h2r_d1), .CLK(clk), .CLKDB(clkdb), .Q(h2), .QB(h2_n));
  orslice_cdff_sh   h3r (.D(h3r_d1), .PULSE(pulse), .PULSEB(pulseb), .Q(h3_q), .QB(h3_n));
  // the 8-bit register slice (a macro): the data word and the key, with their parity
  orslice_slice8 slice (.D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(k[0]), .D5(k[1]), .D6(k[2]), .D7(k[3]),
                        .Q0(w[0]), .Q1(w[1]), .Q2(w[2]), .Q3(w[3]), .Q4(w[4]), .Q5(w[5]), .Q6(w[6]), .Q7(w[7]),
                        .CLK(clk), .S(sleep), .PAR(wpar));
  // hold buffers (orslice_buf_2): an input port straight into a flop's D violated hold at ss (input delay 0.5 ns
  // against a hold time of 0.68-0.70 ns for CPSFF, 1.18 ns for the chain-less CPSFF, whose clock arrives through the
  // shared pulse generator; reports/block.md before them: ss hold -0.670 ns).  Each chain delays only the branch into
  // that D (the port's other loads stay unbuffered): 2 buffers for ra0-3 and rg (-0.20 ns), 6 for h0r (-0.67 ns),
  // 1 for h2r and h3r (+0.03 / +0.004 ns, within what a re-route moves).  The buffered D is a sharper edge, which
  // raises the flops' hold time (their hold tables grow as the D transition falls), so the chains are longer than
  // the violations divided by a buffer's delay.
  orslice_buf_2 ra0_b1 (.A(d[0]), .X(ra0_d1)); orslice_buf_2 ra0_b2 (.A(ra0_d1), .X(ra0_d2));
  orslice_buf_2 ra1_b1 (.A(d[1]), .X(ra1_d1)); orslice_buf_2 ra1_b2 (.A(ra1_d1), .X(ra1_d2));
  orslice_buf_2 ra2_b1 (.A(d[2]), .X(ra2_d1)); orslice_buf_2 ra2_b2 (.A(ra2_d1), .X(ra2_d2));
  orslice_buf_2 ra3_b1 (.A(d[3]), .X(ra3_d1)); orslice_buf_2 ra3_b2 (.A(ra3_d1), .X(ra3_d2));
  orslice_buf_2 rg_b1 (.A(k[1]), .X(rg_d1)); orslice_buf_2 rg_b2 (.A(rg_d1), .X(rg_d2));
  orslice_buf_2 h0r_b1 (.A(k[0]), .X(h0r_d1)); orslice_buf_2 h0r_b2 (.A(h0r_d1), .X(h0r_d2)); orslice_buf_2 h0r_b3 (.A(h0r_d2), .X(h0r_d3));
  orslice_buf_2 h0r_b4 (.A(h0r_d3), .X(h0r_d4)); orslice_buf_2 h0r_b5 (.A(h0r_d4), .X(h0r_d5)); orslice_buf_2 h0r_b6 (.A(h0r_d5), .X(h0r_d6));
  orslice_buf_2 h2r_b1 (.A(k[2]), .X(h2r_d1));
  orslice_buf_2 h3r_b1 (.A(k[3]), .X(h3r_d1));
  // slew buffers (orslice_buf_2): a flip-flop's D takes at most a 0.65 ns transition (the slews its setup and hold are
  // characterized at); the xor3 and xnor2 outputs that also drive other gates and the route did not make that at ss
  // (0.70-1.24 ns: reports/block.md before them, 2026-12-17). One buffer per such D branch (pe's serves rp and rs).
  orslice_buf_2 rx_db (.A(pk012), .X(rx_d));
  orslice_buf_2 rv_db (.A(p012), .X(rv_d));
  orslice_buf_2 pe_db (.A(pe), .X(pe_d));
  orslice_buf_2 rc_db (.A(chgp), .X(rc_d));
  orslice_buf_2 rm_db (.A(pkn), .X(rm_d));
  // an output buffer: orslice_cdff_sh's Q drives at most 9 fF (its Liberty), the route to port h3 took 17 fF
  orslice_buf_2 h3_qb (.A(h3_q), .X(h3));
endmodule
