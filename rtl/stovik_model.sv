// Timed real-number model of the Stovik DAC behind its own register and decoder.
`timescale 1ns/1ps
module stovik_model #(parameter string PARAMS = "") (
  input  logic       CLK, RST_N,
  input  logic [7:0] D,
  input  logic       RANGE,
  output real        IOUT        // sink current in amperes, positive into the pin
);

  // PARAMETERS
  // One "name value" line each, SI units, read at time 0 from PARAMS or +stovik_params=FILE.
  // Both ranges' currents are fitted, so RANGE picks a set and scales nothing.
  //   unary_low_U, unary_high_U      unary cell U (0 to 14), 16 units, A
  //   binary_low_B, binary_high_B    binary cell B (0 to 3), 2^B units, A
  //   offset_low, offset_high        output at code 0, off-switch leakage, A
  //   clock_to_output                CLK rising edge to the cells' current step, s
  //   load_resistance                sensor source resistance, ohm
  //   load_capacitance               external load at the pin, F
  //   pin_capacitance                IOUT's own capacitance, F
  //   cell_node_tau                  lag of the cells' current as their nodes move, s
  localparam int MAX_LINES = 128;
  localparam real STEP_NS = 0.5;   // output sample spacing; the integration is exact between samples

  string names [0:MAX_LINES-1];
  real   values [0:MAX_LINES-1];
  int    lines;

  function automatic real lookup(input string name);
    for (int line = 0; line < lines; line++)
      if (names[line] == name) return values[line];
    $fatal(1, "stovik_model: no %s in the parameter file", name);
    return 0.0;
  endfunction

  real unary_low [0:14], unary_high [0:14];
  real binary_low [0:3], binary_high [0:3];
  real offset_low, offset_high;
  real delay_ns, tau_out_ns, tau_cell_ns;
  bit  loaded = 0;

  initial begin
    string file, text, name, rest;
    int    fd, fields, number;
    real   value;

    file = PARAMS;
    void'($value$plusargs("stovik_params=%s", file));
    if (file == "") $fatal(1, "stovik_model: no parameter file (PARAMS or +stovik_params=FILE)");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "stovik_model: cannot open %s", file);

    lines = 0;
    number = 0;
    while ($fgets(text, fd)) begin
      number++;
      name = "";
      rest = "";
      fields = $sscanf(text, "%s %g %s", name, value, rest);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "stovik_model: %s line %0d is not one name and one number", file, number);
      if (lines == MAX_LINES) $fatal(1, "stovik_model: %s holds more than %0d lines", file, MAX_LINES);
      names[lines] = name;
      values[lines] = value;
      lines++;
    end
    $fclose(fd);

    for (int index = 0; index < 15; index++) begin
      unary_low[index]  = lookup($sformatf("unary_low_%0d", index));
      unary_high[index] = lookup($sformatf("unary_high_%0d", index));
    end
    for (int index = 0; index < 4; index++) begin
      binary_low[index]  = lookup($sformatf("binary_low_%0d", index));
      binary_high[index] = lookup($sformatf("binary_high_%0d", index));
    end
    offset_low  = lookup("offset_low");
    offset_high = lookup("offset_high");
    delay_ns    = 1e9 * lookup("clock_to_output");
    tau_out_ns  = 1e9 * lookup("load_resistance") * (lookup("load_capacitance") + lookup("pin_capacitance"));
    tau_cell_ns = 1e9 * lookup("cell_node_tau");
    if (delay_ns < 0 || tau_out_ns <= 0 || tau_cell_ns < 0)
      $fatal(1, "stovik_model: %s gives a negative delay or time constant", file);
    loaded = 1;
  end

  // REGISTER AND DECODER
  logic [14:0] unary;
  logic [3:0]  binary;

  stovik_logic logic_core (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .D      (D),
    .UNARY  (unary),
    .BINARY (binary)
  );

  // CELL CURRENTS AT THE PRESENT RANGE
  // cell_current[0:14] are unary cells u0 to u14, cell_current[15 + b] binary cell b.
  real cell_current [0:18];
  real offset_current;

  always @(RANGE or loaded) if (loaded) begin
    for (int index = 0; index < 15; index++) cell_current[index] = RANGE ? unary_high[index] : unary_low[index];
    for (int index = 0; index < 4; index++) cell_current[15 + index] = RANGE ? binary_high[index] : binary_low[index];
    offset_current = RANGE ? offset_high : offset_low;
  end

  // STEADY CURRENT
  // target = offset + sum of the selected cells, clock_to_output after the register changes
  real selected;
  always @(unary or binary or RANGE or loaded) if (loaded) begin
    real sum;
    sum = offset_current;
    for (int index = 0; index < 15; index++) if (unary[index] === 1'b1) sum += cell_current[index];
    for (int index = 0; index < 4; index++) if (binary[index] === 1'b1) sum += cell_current[15 + index];
    selected <= #(delay_ns) sum;
  end

  // SETTLING
  // Two real poles in cascade, cells then pin, integrated exactly for a steady target:
  //   d(cells)/dt = (target - cells) / tau_cell
  //   d(IOUT)/dt  = (cells - IOUT) / tau_out,  tau_out = load_resistance (load_capacitance + pin_capacitance)
  real target, cells;
  realtime last_ns;

  task automatic advance();
    real span, decay_cell, decay_out, cell_error, out_error;
    span = $realtime - last_ns;
    last_ns = $realtime;
    if (span <= 0) return;
    cell_error = cells - target;
    out_error  = IOUT - target;
    decay_out  = $exp(-span / tau_out_ns);
    if (tau_cell_ns == 0) begin
      IOUT = target + out_error * decay_out;
    end else begin
      decay_cell = $exp(-span / tau_cell_ns);
      if (tau_cell_ns - tau_out_ns < 1e-6 * tau_out_ns && tau_out_ns - tau_cell_ns < 1e-6 * tau_out_ns)
        IOUT = target + out_error * decay_out + cell_error * (span / tau_out_ns) * decay_out;
      else
        IOUT = target + out_error * decay_out
               + cell_error * tau_cell_ns * (decay_cell - decay_out) / (tau_cell_ns - tau_out_ns);
      cells = target + cell_error * decay_cell;
    end
  endtask

  initial begin
    wait (loaded);
    last_ns = $realtime;
    target = RANGE === 1'b1 ? offset_high : offset_low;
    cells = target;
    IOUT = target;
    forever #(STEP_NS) advance();
  end

  always @(selected) begin
    advance();
    target = selected;
    if (tau_cell_ns == 0) cells = target;
  end

endmodule
