// Self-checking testbench of the register and decoder, judged at IOUT of the model.
`timescale 1ns/1ps
module stovik_logic_tb;

  localparam real PERIOD = 1000.0 / 2.6;
  localparam real READ_BEFORE = 2.0;     // read time before the next edge
  localparam real EDGE_GUARD = 0.1;      // old value still held this close to the edge
  localparam real HOST_DELAY = 20.0;     // D changes this long after each edge
  localparam real TOLERANCE_LSB = 0.1;
  localparam int  RANDOM_CODES = 400;
  localparam real WAKE_GUARD = 100.0;    // reads this close to an EN edge or to the wake are skipped

  logic       clk = 0;
  logic       rst_n = 1;
  logic [7:0] d = 0;
  logic       range = 0;
  logic       en = 1;
  real        iout;

  stovik_model dut (.CLK(clk), .RST_N(rst_n), .D(d), .RANGE(range), .EN(en), .IOUT(iout));

  // ACCOUNT OF THE CODE IN EFFECT
  // Kept from the reset rule alone: the third rising edge after RST_N rises loads D.
  logic [7:0] loaded = 0;
  int         edges_since_release = 0;
  int         failures = 0;
  int         checks = 0;

  function automatic real expected_current(input logic [7:0] code);
    real sum;
    sum = dut.offset_current;
    for (int cell_index = 0; cell_index < 15; cell_index++)
      if (code[7:4] > cell_index) sum += dut.cell_current[cell_index];
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index]) sum += dut.cell_current[15 + bit_index];
    return sum;
  endfunction

  function automatic real lsb();
    real sum;
    sum = 0.0;
    for (int cell_index = 0; cell_index < 19; cell_index++) sum += dut.cell_current[cell_index];
    return sum / 255.0;
  endfunction

  // ENABLE ACCOUNT
  // The output is zero from EN's fall until wake_time after its last rise.
  realtime fall_at = 0, wake_at = 0;
  int      skipped = 0;

  task automatic expect_loaded(input string when);
    real error_lsb, expected;
    if (en !== 1'b1 && $realtime < fall_at + WAKE_GUARD) begin
      skipped++;
      return;
    end
    if (en === 1'b1 && $realtime >= wake_at - WAKE_GUARD && $realtime < wake_at + WAKE_GUARD) begin
      skipped++;
      return;
    end
    expected = (en === 1'b1 && $realtime >= wake_at) ? expected_current(loaded) : 0.0;
    error_lsb = (iout - expected) / lsb();
    checks++;
    if (!(error_lsb <= TOLERANCE_LSB && error_lsb >= -TOLERANCE_LSB)) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.3f ns, %s: code %0d, range %0d, EN %b, IOUT off by %0.3f LSB",
                 $realtime, when, loaded, range, en, error_lsb);
    end
  endtask

  // ONE CLOCK PERIOD
  // Starts and ends at a read time. The edge rises READ_BEFORE later; D, RST_N and RANGE
  // move at the given times after it (negative for never).
  task automatic period(input logic [7:0] next_code, input real high = PERIOD / 2,
                        input real low = PERIOD / 2, input real assert_at = -1.0,
                        input real release_at = -1.0, input int next_range = -1);
    realtime edge_time;
    expect_loaded("read time");
    #(READ_BEFORE - EDGE_GUARD);
    expect_loaded("just before the edge");
    #(EDGE_GUARD);
    edge_time = $realtime;
    clk = 1;
    if (rst_n) begin
      edges_since_release++;
      if (edges_since_release >= 3) loaded = d;
    end
    fork
      begin #(HOST_DELAY) d = next_code; end
      if (next_range >= 0) begin #1.0 range = next_range[0]; end
      if (assert_at >= 0) begin
        #(assert_at) rst_n = 0;
        loaded = 0;
        edges_since_release = 0;
      end
      if (release_at >= 0) begin #(release_at) rst_n = 1; end
      begin #((high + low) / 2 - 1.0) expect_loaded("after the edge"); end
      begin #(high) clk = 0; end
    join
    #(edge_time + high + low - READ_BEFORE - $realtime);
  endtask

  task automatic sleep();
    en = 0;
    fall_at = $realtime;
  endtask

  task automatic wake();
    en = 1;
    wake_at = $realtime + dut.wake_ns;
  endtask

  // STIMULUS
  int range_order [0:1] = '{1, 0};
  logic [7:0] directed [0:23] = '{8'd255, 8'd0, 8'd255, 8'd15, 8'd16, 8'd15, 8'd240,
                                  8'd239, 8'd127, 8'd128, 8'd127, 8'd128, 8'd1, 8'd254,
                                  8'd85, 8'd170, 8'd85, 8'd170, 8'd17, 8'd17, 8'd31,
                                  8'd32, 8'd0, 8'd0};
  int seed = 20261224;
  logic [7:0] code;

  initial begin
    #1.0 rst_n = 0;
    wait (dut.loaded);
    #(PERIOD - READ_BEFORE);

    // RELEASE, THEN SINGLE PULSES
    period(8'd200, , , , 100.0);
    period(8'd200, , 5 * PERIOD);
    period(8'd200, , 3 * PERIOD);
    period(8'd37, , 7 * PERIOD);
    period(8'd37, , 2 * PERIOD);
    period(8'd37);

    foreach (range_order[pass]) begin
      // DIRECTED CODES
      foreach (directed[index]) period(directed[index]);

      // FULL RAMP
      for (int value = 0; value < 256; value++) period(value[7:0]);
      period(8'd0);

      // EACH CELL ALONE
      for (int cell_index = 0; cell_index < 4; cell_index++) period(8'd1 << cell_index);
      for (int count = 1; count < 16; count++) begin
        period({count[3:0], 4'd0});
        period({count[3:0], 4'd0});
      end

      // RANDOM CODES WITH RESETS MID-STREAM
      for (int index = 0; index < RANDOM_CODES; index++) begin
        code = $random(seed);
        if (index % 97 == 50) begin
          period(code, , , 40.0, 260.0);
          period(code);
          period(code);
        end else if (index % 89 == 30) begin
          period(code, , , 200.0);
          period(code, , , , 90.0);
          period(code, , PERIOD * 4);
          period(code);
        end else begin
          period(code);
        end
      end

      // SLEEP AND WAKE
      // A code loaded while EN is low appears wake_time after EN rises and not before, and a wake
      // cut short by EN falling again restarts from the next rise.
      period(8'd77);
      sleep();
      period(8'd77);
      period(8'd200);
      period(8'd200);
      period(8'd200);
      wake();
      period(8'd200);
      sleep();
      period(8'd200);
      wake();
      repeat (int'(dut.wake_ns / PERIOD) + 2) period(8'd200);
      period(8'd0);

      period(8'd0, , , 40.0, 260.0, range_order[pass]);
      period(8'd255);
      period(8'd255);
    end

    if (skipped > 20) begin
      failures++;
      $display("FAIL: %0d reads skipped near EN edges", skipped);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
