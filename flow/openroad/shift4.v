// 4-bit shift register of orslice CPSFFs: a small block to place and route with OpenROAD.
module shift4 (input clk, input din, output q3);
  wire q0, q1, q2;
  orslice_cpsff u0 (.D(din), .CLK(clk), .Q(q0));
  orslice_cpsff u1 (.D(q0),  .CLK(clk), .Q(q1));
  orslice_cpsff u2 (.D(q1),  .CLK(clk), .Q(q2));
  orslice_cpsff u3 (.D(q2),  .CLK(clk), .Q(q3));
endmodule
