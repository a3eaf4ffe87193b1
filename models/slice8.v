// Behavioural model of slice8 (schematics/slice8.cdl): an 8-bit register whose bits capture D at the rising
// CLK edge only when D differs from Q (per-bit change detector; a held bit sees no clock), and the parity
// of the 8 stored bits.  Initial-state convention as models/cpsff.v: Q starts at 0.
`timescale 1ps/1ps
module slice8(D, CLK, Q, PAR);
  input [7:0] D;
  input CLK;
  output [7:0] Q;
  output PAR;
  reg [7:0] Q;
  reg [7:0] en;
  integer i;
  initial begin Q = 8'b0; en = 8'b0; end
  // enable of each bit: D != Q, transparent while CLK is low, held while CLK is high (models/chgdet.v)
  always @(D or Q or CLK)
    if (!CLK) en = D ^ Q;
  always @(posedge CLK)
    for (i = 0; i < 8; i = i + 1)
      if (en[i]) Q[i] <= D[i];
  assign PAR = ^Q;
endmodule
