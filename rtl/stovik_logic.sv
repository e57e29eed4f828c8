// Input register and thermometer decoder of the Stovik DAC.
`timescale 1ns/1ps
module stovik_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [7:0]  D,
  output logic [14:0] UNARY,
  output logic [3:0]  BINARY
);

  // RESET SYNCHRONISER
  // Asserts at once and releases on the second rising edge after RST_N rises,
  // so the third edge is the first that loads D.
  logic [1:0] release_sync;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  wire run_n = release_sync[1];

  // DECODER
  wire [3:0] unary_count = D[7:4];
  logic [14:0] thermometer;
  always_comb begin
    for (int index = 0; index < 15; index++)
      thermometer[index] = (unary_count > index);
  end

  // CELL REGISTER
  // Every cell switches on the same edge that samples D.
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      UNARY  <= '0;
      BINARY <= '0;
    end else begin
      UNARY  <= thermometer;
      BINARY <= D[3:0];
    end

endmodule
