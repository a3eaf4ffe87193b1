// Behavioural model of chgdet (schematics/chgdet.cdl): clock gate driven by a D-versus-Q change detector.
// QB is the flop's complementary output, so "D differs from Q" is D == QB.
// The enable is latched transparent while CLK is low and held while CLK is high (reports/chgdet_protocol.md):
// GCLK = CLK & en, en = (D != Q) as it was when CLK rose.  A cycle with D == Q at the rising edge gives
// no GCLK pulse, whatever D or QB do while CLK is high.
`timescale 1ps/1ps
module chgdet(D, QB, CLK, GCLK);
  input D, QB, CLK;
  output GCLK;
  reg en;
  initial en = 1'b0;
  always @(D or QB or CLK)
    if (!CLK) en = (D == QB);
  assign GCLK = CLK & en;
endmodule
