// Behavioural model of mt_cpsff, mt_cpsff_hdr and mt_cpsff_hdrs (schematics/mt_cpsff*.cdl):
// rising-edge D flip-flop with complementary output and a sleep pin S (1 = active, 0 = sleep).
// Sleep does NOT retain the state (the footer/header removes the latch's supply): while S = 0, Q and QB are X,
// and a clock edge in sleep captures nothing.  After S returns to 1, Q stays X until the first rising CLK edge,
// which captures D.  S other than 1 (0, x, z) is sleep.  Initial state: Q = 0 (QB = 1) if the cell starts awake
// (as models/cpsff.v), X if it starts asleep.
`timescale 1ps/1ps
module mt_cpsff(D, CLK, S, Q, QB);
  input D, CLK, S;
  output Q, QB;
  reg Q;
  // S not 1 (0, x or z) counts as asleep.
  initial begin
    Q = 1'b0;
    #0 if (S !== 1'b1) Q = 1'bx;       // a cell that starts asleep holds no state
  end
  always @(posedge CLK) if (S === 1'b1) Q <= D;
  always @(S) if (S !== 1'b1) Q <= 1'bx;
  assign QB = ~Q;
endmodule

// Same behaviour, module name of the header variant.
module mt_cpsff_hdr(D, CLK, S, Q, QB);
  input D, CLK, S;
  output Q, QB;
  mt_cpsff u(.D(D), .CLK(CLK), .S(S), .Q(Q), .QB(QB));
endmodule
