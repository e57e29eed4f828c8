// Gate netlist in the form the flow writes: bus ports, escaped names, assigns and constants.
module stovik_logic (CLK, D, Q);
  input CLK;
  input [1:0] D;
  output [2:0] Q;
  wire \mid.net ;
  wire [1:0] pair;
  wire high;
  sky130_fd_sc_hd__inverter_9 _1_ (.A(D[1]), .Y(\mid.net ));
  sky130_fd_sc_hd__dfxtp_1 _2_ (.CLK(CLK), .D(\mid.net ), .Q(pair[0]));
  sky130_fd_sc_hd__dfxtp_1 _3_ (.CLK(CLK), .D(high), .Q(pair[1]));
  sky130_fd_sc_hd__inv_1 _4_ (.A(D[0]), .Y(Q[0]));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 FILLER_1 ();
  assign high = 1'b1;
  assign {Q[2], Q[1]} = pair;
endmodule
