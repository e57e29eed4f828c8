// Plays a d_source stimulus table into stovik_model and writes IOUT at each code's read time.
`timescale 1ns/1ps
module stovik_model_ramp_tb #(parameter real MODEL_STEP_NS = 0.5);

  // READ TIMES
  // As benches/function.sp reads the transistors: code k 2 ns before the edge that replaces it.
  localparam real FIRST_EDGE_NS = 200.0;
  localparam real PERIOD_NS = 384.615;
  localparam int  CODES = 256;

  logic       CLK = 0, RST_N = 0, RANGE = 0, EN = 1;
  logic [7:0] D = 0;
  real        IOUT;

  stovik_model #(.STEP_NS(MODEL_STEP_NS)) dut (.CLK, .RST_N, .D, .RANGE, .EN, .IOUT);

  string stimulus, out;
  int    range_pin;

  // STIMULUS
  // Lines "time clk rst_n d7 ... d0" with states written 0s or 1s, and comment lines starting with *
  initial begin
    int    fd, fields, number;
    int    clk, rst_n, d7, d6, d5, d4, d3, d2, d1, d0;
    string text;
    real   time_s;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("range=%d", range_pin)) $fatal(1, "no +range=0 or +range=1");
    if (range_pin != 0 && range_pin != 1) $fatal(1, "+range=%0d is neither 0 nor 1", range_pin);
    RANGE = range_pin[0];
    fd = $fopen(stimulus, "r");
    if (fd == 0) $fatal(1, "cannot open %s", stimulus);

    number = 0;
    while ($fgets(text, fd)) begin
      number++;
      if (text.len() == 0 || text[0] == "*" || text[0] == "\n") continue;
      fields = $sscanf(text, "%g %ds %ds %ds %ds %ds %ds %ds %ds %ds %ds",
                       time_s, clk, rst_n, d7, d6, d5, d4, d3, d2, d1, d0);
      if (fields != 11) $fatal(1, "%s line %0d: %0d fields, 11 needed", stimulus, number, fields);
      if ((clk | rst_n | d7 | d6 | d5 | d4 | d3 | d2 | d1 | d0) & ~1)
        $fatal(1, "%s line %0d: a state that is not 0s or 1s", stimulus, number);
      if (time_s * 1e9 < $realtime) $fatal(1, "%s line %0d: time goes back", stimulus, number);
      #(time_s * 1e9 - $realtime);
      CLK   = clk[0];
      RST_N = rst_n[0];
      D     = {d7[0], d6[0], d5[0], d4[0], d3[0], d2[0], d1[0], d0[0]};
    end
    $fclose(fd);
  end

  // HELD VALUES
  initial begin
    int fd;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=FILE");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    $fdisplay(fd, " code iout");
    for (int code = 0; code < CODES; code++) begin
      #(FIRST_EDGE_NS + (3 + code) * PERIOD_NS - 2.0 - $realtime);
      $fdisplay(fd, " %.10e %.10e", real'(code), IOUT);
    end
    $fclose(fd);
    $finish;
  end

endmodule
