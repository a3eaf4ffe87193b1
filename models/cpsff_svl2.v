// Behavioural model of cpsff_svl2 (schematics/cpsff_svl2.cdl): rising-edge D flip-flop with complementary output
// and a standby enable ACT (1 = active, 0 = standby) driving a Type-2 SVL footer.
// Standby RETAINS the state (unlike mt_cpsff): Q and QB keep their values through any ACT = 0 interval and after
// ACT returns to 1, with no new capture.  The protocol parks CLK low in standby: a rising CLK edge while ACT is
// not 1 (0, x or z) is outside the specification and makes Q = X (it captures nothing defined).  ACT itself moving
// never changes Q.  Initial state: Q = 0 (QB = 1), as models/cpsff.v.
`timescale 1ps/1ps
module cpsff_svl2(D, CLK, ACT, Q, QB);
  input D, CLK, ACT;
  output Q, QB;
  reg Q;
  initial Q = 1'b0;
  always @(posedge CLK) Q <= (ACT === 1'b1) ? D : 1'bx;
  assign QB = ~Q;
endmodule
