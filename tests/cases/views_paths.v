// Timing vehicle for tests/run_views.py: every library cell on one register-to-register path, so OpenSTA
// times the combinational arcs of XOR2, XNOR2 and XOR3 between two CPSFFs (and the CPSFF's own arcs).
module views_paths (input clk, input a, input b, input c, output q);
  wire qa, x1, x2, x3;
  orslice_cpsff  r0 (.D(a),  .CLK(clk), .Q(qa));
  orslice_xor2   g1 (.A(qa), .B(b), .X(x1));
  orslice_xnor2  g2 (.A(x1), .B(c), .Y(x2));
  orslice_xor3   g3 (.A(x2), .B(b), .C(c), .X(x3));
  orslice_cpsff  r1 (.D(x3), .CLK(clk), .Q(q));
endmodule
