// Behavioural model of cdff (schematics/cdff.cdl, also cdff_sh): rising-edge D flip-flop with complementary output.
// Initial-state convention: Q starts at 0 (QB at 1).  The SPICE benches match it with
// `.ic v(q)=0 v(qb)=VDD` (sim/run_func.py), so both start from the same state.
`timescale 1ps/1ps
module cdff(D, CLK, Q, QB);
  input D, CLK;
  output Q, QB;
  reg Q;
  initial Q = 1'b0;
  always @(posedge CLK) Q <= D;
  assign QB = ~Q;
endmodule
