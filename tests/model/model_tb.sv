// Drives stovik_model through reset and one code, and prints IOUT every half nanosecond.
`timescale 1ns/1ps
module model_tb;

  logic       CLK = 0, RST_N = 0, RANGE = 0, EN = 1;
  logic [7:0] D = 0;
  real        IOUT;
  int         code, range_pin, en_low_ns, en_high_ns;

  stovik_model dut (.CLK, .RST_N, .D, .RANGE, .EN, .IOUT);

  // Rising edges at 150, 250, 350 ns and on. RST_N rises at 100 ns, so 350 ns loads D.
  always #50 CLK = ~CLK;

  initial begin
    if (!$value$plusargs("code=%d", code)) code = 255;
    if (!$value$plusargs("range=%d", range_pin)) range_pin = 0;
    RANGE = range_pin[0];
    #100 RST_N = 1;
    D = code[7:0];
  end

  // EN falls at +en_low and rises at +en_high, in ns
  initial if ($value$plusargs("en_low=%d", en_low_ns)) #(en_low_ns) EN = 0;
  initial if ($value$plusargs("en_high=%d", en_high_ns)) #(en_high_ns) EN = 1;

  // Sample just after the model's own output steps, which come every half nanosecond
  initial begin
    #0.001;
    repeat (1200) begin
      $display("%.3f %.12e", $realtime, IOUT);
      #0.5;
    end
    $finish;
  end

endmodule
