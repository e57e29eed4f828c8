// Single-pulse reset release and decoding test of stovik_logic.
`timescale 1ns/1ps
module reset_pulses_tb;

  logic        clk = 0;
  logic        rst_n;
  logic [7:0]  d = 0;
  logic [14:0] unary;
  logic [3:0]  binary;
  int          failures = 0;

  stovik_logic dut (.CLK(clk), .RST_N(rst_n), .D(d), .UNARY(unary), .BINARY(binary));

  function automatic logic [18:0] expected(input logic [7:0] code);
    logic [14:0] cells;
    for (int index = 0; index < 15; index++)
      cells[index] = (code[7:4] > index);
    return {cells, code[3:0]};
  endfunction

  task automatic pulse;
    #10 clk = 1;
    #10 clk = 0;
  endtask

  task automatic expect_code(input logic [7:0] code, input string when);
    #1;
    if ({unary, binary} !== expected(code)) begin
      $display("FAIL %s: outputs %b, expected code %0d", when, {unary, binary}, code);
      failures++;
    end
  endtask

  initial begin
    // RESET HOLDS ZERO
    #1 rst_n = 0;
    #4 expect_code(0, "in reset");
    pulse();
    expect_code(0, "clocked in reset");

    // TWO EDGES IGNORED, THE THIRD LOADS
    rst_n = 1;
    d = 128;
    pulse();
    expect_code(0, "first edge after release");
    pulse();
    expect_code(0, "second edge after release");
    pulse();
    expect_code(128, "third edge after release");

    // OUTPUT CHANGES ON THE SAMPLING EDGE
    d = 5;
    #10 clk = 1;
    expect_code(5, "just after the sampling edge");
    #10 clk = 0;
    d = 77;
    expect_code(5, "held between edges");

    // ASYNCHRONOUS ASSERT
    #3 rst_n = 0;
    expect_code(0, "reset asserted without a clock");

    // EVERY CODE DECODES
    rst_n = 1;
    pulse();
    pulse();
    for (int code = 0; code < 256; code++) begin
      d = code;
      pulse();
      expect_code(code, $sformatf("code %0d", code));
    end

    if (failures == 0) $display("ALL PASS");
    $finish;
  end

endmodule
