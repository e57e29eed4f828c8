// Packs stovik_logic into one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module stovik_logic_cosim (
  input  logic [9:0]  inputs,   // CLK, RST_N, D[7:0]
  output logic [18:0] outputs   // UNARY[14:0], BINARY[3:0]
);

  stovik_logic logic_core (
    .CLK    (inputs[9]),
    .RST_N  (inputs[8]),
    .D      (inputs[7:0]),
    .UNARY  (outputs[18:4]),
    .BINARY (outputs[3:0])
  );

endmodule
