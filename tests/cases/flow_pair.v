// Two flip-flops in series for the flow timing test
module pair (clk, d, q);
  input clk;
  input d;
  output q;
  wire middle;
  sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk), .D(d), .Q(middle));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk), .D(middle), .Q(q));
endmodule
