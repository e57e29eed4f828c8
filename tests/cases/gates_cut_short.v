// Gate netlist in the form the flow writes: bus ports, escaped names, assigns and constants.
module stovik_logic (CLK, D, Q);
  input CLK;
  input [1:0] D;
  output [2:0] Q;
  wire \mid.net ;
  wire [1:0] pair;
  wire high;
  sky130_fd_sc_hd__inv_1 _1_ (.A(D[1]), .Y(\mid.net ));
  sky130_fd_sc_hd__