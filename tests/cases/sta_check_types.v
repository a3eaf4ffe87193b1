// A small design for the parser of OpenSTA's design-rule checks (flow/sta_checks.py): one buffer driving two
// flip-flops' D pins (fanout 2), each flop's Q an output port. tests/run_block.py --capture-check-types times it
// with every limit just met and every limit just missed and stores the reports in tests/cases/sta_check_types.txt.
module sta_check_types (input clk, input d, output q0, output q1);
  wire n;
  orslice_buf_2 b0 (.A(d), .X(n));
  orslice_cpsff r0 (.D(n), .CLK(clk), .Q(q0));
  orslice_cpsff r1 (.D(n), .CLK(clk), .Q(q1));
endmodule
