// Timed real-number model of the Stovik DAC behind its own register and decoder.
`timescale 1ns/1ps
module stovik_model #(
  parameter string PARAMS = "",
  parameter real STEP_NS = 0.5   // IOUT also moves at each switching event, integrated exactly in between
) (
  input  logic       CLK, RST_N,
  input  logic [7:0] D,
  input  logic       RANGE,
  input  logic       EN,
  output real        IOUT        // sink current in amperes, positive into the pin
);

  // PARAMETERS
  // One "name value" line each, SI units, read at time 0 from PARAMS or +stovik_params=FILE.
  // Both ranges' currents are fitted, so RANGE picks a set and scales nothing. The timing terms
  // are fitted at the range of the run that wrote the file.
  //   unary_low_U, unary_high_U      unary cell U (0 to 14), 16 units, A
  //   binary_low_B, binary_high_B    binary cell B (0 to 3), 2^B units, A
  //   offset_low, offset_high        output at code 0, off-switch and junction leakage, A
  //   clock_to_output                CLK rising edge to the cells' current step, s
  //   load_resistance                sensor source resistance, ohm
  //   load_capacitance               external load at the pin, F
  //   pin_capacitance                IOUT's own capacitance, F
  //   cell_node_fraction             share of a turning-on cell's current that first recharges its node
  //   cell_node_tau                  time constant of that share, s
  //   on_charge, off_charge          gate charge pushed into the pin for each unit turning on or
  //                                  pulled out for each unit turning off, C
  //   wake_time                      EN rising edge to full scale within 0.5 LSB, from the wake bench, s
  localparam int MAX_LINES = 128;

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
  real delay_ns, tau_out_ns, tau_cell_ns, cell_fraction, on_charge, off_charge, wake_ns;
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
    tau_cell_ns   = 1e9 * lookup("cell_node_tau");
    cell_fraction = lookup("cell_node_fraction");
    on_charge     = lookup("on_charge");
    off_charge    = lookup("off_charge");
    wake_ns       = 1e9 * lookup("wake_time");
    if (delay_ns < 0 || tau_out_ns <= 0 || tau_cell_ns <= 0 || wake_ns < 0)
      $fatal(1, "stovik_model: %s gives a negative delay or a time constant that is not positive", file);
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

  // An unknown RANGE reads as the low range
  task automatic take_range();
    bit high;
    high = RANGE === 1'b1;
    for (int index = 0; index < 15; index++) cell_current[index] = high ? unary_high[index] : unary_low[index];
    for (int index = 0; index < 4; index++) cell_current[15 + index] = high ? binary_high[index] : binary_low[index];
    offset_current = high ? offset_high : offset_low;
  endtask

  // CELLS SWITCH
  // The register's outputs reach the cells clock_to_output later. A unit turning on pushes
  // on_charge into the pin, one turning off pulls off_charge out, and a turning-on cell gives
  // cell_node_fraction of its current first to its own node, so only the rest reaches the pin at once.
  function automatic int weight(input int index);
    return index < 15 ? 16 : 1 << (index - 15);
  endfunction

  logic [18:0] switched, applied;
  bit started = 0;
  bit awake = 0;
  int wake_ticket = 0;
  always @(unary or binary) switched <= #(delay_ns) {binary, unary};

  real target, lag, pin_charge;
  always @(switched) if (started && !awake) begin
    applied = switched;
    advance();
  end else if (started) begin
    real on_current;
    int  on_units, off_units;
    on_current = 0;
    on_units = 0;
    off_units = 0;
    for (int index = 0; index < 19; index++) begin
      if (switched[index] === 1'b1 && applied[index] !== 1'b1) begin
        on_current += cell_current[index];
        on_units += weight(index);
      end
      if (switched[index] !== 1'b1 && applied[index] === 1'b1) off_units += weight(index);
    end
    applied = switched;
    advance();
    target = steady(applied);
    lag += cell_fraction * on_current;
    pin_charge = on_units * on_charge - off_units * off_charge;
    IOUT -= pin_charge / (1e-9 * tau_out_ns);
  end

  always @(RANGE) if (started) begin
    advance();
    take_range();
    target = steady(applied);
  end

  // ENABLE
  // EN low turns the bias off, so the output falls to zero through the load's pole while the
  // register keeps its code. The output returns wake_time after EN rises, as the bias comes up
  // from zero; the transistors' overshoot on the way is not modelled. An unknown EN reads as low.
  task automatic wake_after(input int ticket);
    #(wake_ns);
    if (ticket == wake_ticket && EN === 1'b1) begin
      advance();
      awake = 1;
      target = steady(applied);
    end
  endtask

  always @(EN) if (started) begin
    wake_ticket++;
    advance();
    awake = 0;
    lag = 0;
    target = steady(applied);
    if (EN === 1'b1) fork wake_after(wake_ticket); join_none
  end

  // target = offset + sum of the cells that are on, zero while the bias is off
  function automatic real steady(input logic [18:0] on);
    real sum;
    if (!awake) return 0.0;
    sum = offset_current;
    for (int index = 0; index < 19; index++) if (on[index] === 1'b1) sum += cell_current[index];
    return sum;
  endfunction

  // SETTLING
  // The pin sees target - lag through the load's pole, integrated exactly between events:
  //   d(lag)/dt  = -lag / tau_cell
  //   d(IOUT)/dt = (target - lag - IOUT) / tau_out,  tau_out = load_resistance (load_capacitance + pin_capacitance)
  realtime last_ns;

  task automatic advance();
    real span, decay_cell, decay_out, error, transfer;
    span = $realtime - last_ns;
    last_ns = $realtime;
    if (span <= 0) return;
    error      = IOUT - target;
    decay_cell = $exp(-span / tau_cell_ns);
    decay_out  = $exp(-span / tau_out_ns);
    if (tau_cell_ns - tau_out_ns < 1e-6 * tau_out_ns && tau_out_ns - tau_cell_ns < 1e-6 * tau_out_ns)
      transfer = (span / tau_out_ns) * decay_out;
    else
      transfer = tau_cell_ns * (decay_cell - decay_out) / (tau_cell_ns - tau_out_ns);
    IOUT = target + error * decay_out - lag * transfer;
    lag  = lag * decay_cell;
  endtask

  initial begin
    wait (loaded);
    take_range();
    applied = '0;
    awake = EN === 1'b1;
    last_ns = $realtime;
    target = steady(applied);
    lag = 0;
    IOUT = target;
    started = 1;
    forever #(STEP_NS) advance();
  end

endmodule
