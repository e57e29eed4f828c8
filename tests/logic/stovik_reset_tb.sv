// Reset test: unknown clock and code before reset, then no unknown output bit once RST_N asserts.
`timescale 1ns/1ps
module stovik_reset_tb;

  localparam real PERIOD = 1000.0 / 2.6;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [7:0] d = 'x;
  logic       range = 0;
  logic       en = 1;
  real        iout;
  int         unknowns = 0;
  int         checks = 0;

  stovik_model dut (.CLK(clk), .RST_N(rst_n), .D(d), .RANGE(range), .EN(en), .IOUT(iout));

  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    for (int index = 0; index < 15; index++)
      if (dut.logic_core.UNARY[index] !== 1'b0 && dut.logic_core.UNARY[index] !== 1'b1) found++;
    for (int index = 0; index < 4; index++)
      if (dut.logic_core.BINARY[index] !== 1'b0 && dut.logic_core.BINARY[index] !== 1'b1) found++;
    if (iout != iout) found++;
    if (found > 0) $display("FAIL at %0.3f ns, %s: %0d unknown outputs", $realtime, when, found);
    unknowns += found;
    checks++;
  endtask

  initial begin
    wait (dut.loaded);
    #(PERIOD);

    // ASSERT WITH CLOCK AND CODE UNKNOWN
    rst_n = 0;
    #1.0 count_unknowns("reset asserted");
    #(PERIOD / 2) clk = 1;
    #1.0 count_unknowns("clock from unknown to 1 in reset");
    #(PERIOD / 2) clk = 1'bx;
    #1.0 count_unknowns("clock back to unknown in reset");
    #(PERIOD / 2) clk = 0;
    #(PERIOD / 2) clk = 1;
    #1.0 count_unknowns("clock edge in reset");

    // RELEASE WITH THE CODE STILL UNKNOWN
    #(PERIOD / 4) clk = 0;
    #(PERIOD / 4) rst_n = 1;
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      #(PERIOD / 2) clk = 1;
      #1.0 count_unknowns($sformatf("edge %0d after release, code unknown", edge_count));
      #(PERIOD / 2 - 1.0) clk = 0;
    end

    // FIRST LOAD
    d = 8'd173;
    #(PERIOD / 2) clk = 1;
    #(PERIOD / 2) count_unknowns("third edge after release");
    clk = 0;

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
