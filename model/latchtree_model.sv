// Real-number model of the latchtree macro around its own calibration and output logic.
`timescale 1ns/1ps

// Every parameter comes from the characterisation file that benches/model.py writes from
// transistor runs at one corner and mismatch sample (+latchtree_params=FILE). Voltages in the
// file are in mV and times in ns, as the benches print them.

// COMPARATOR SLICE
module latchtree_model_slice #(
  parameter int CHANNEL = 1             // tap number, 1 to 31
) (
  input  logic       clk,               // CLK pin
  input  real        vin,               // VIN, late by the macro's input delay
  input  real        input_delay_ns,
  input  real        vtap,
  input  logic       cal,
  input  logic [3:0] tp,
  input  logic [3:0] tn,
  output logic       q
);

  // PARAMETERS
  real offset;                          // threshold at code 0 less the tap, V
  real up_step, up_compression, up_excess;        // trim law on the positive node (TP raises the threshold)
  real down_step, down_compression, down_excess;  // trim law on the negative node
  real memory_above, memory_below;      // share of the previous sample that the gate node keeps
  real sample_ns;                       // effective sampling instant after the CLK pin's edge
  real ck_ns;                           // CLK pin to CK at the slices
  real decision_ns, decision_tau_ns;    // CK to Q at 1 mV overdrive, and per e-fold of 1/overdrive
  real decision_limit_ns;               // a decision later than this is lost with the reset
  real noise;                           // input-referred noise, V rms
  integer seed;

  // LAW OF THE TRIM
  // The switched capacitance compresses the integrating nodes' response, and bit 0 carries
  // more than its unit of switch and wiring: shift = step X / (1 + compression X) with
  // X = code + excess code[0] units.
  function automatic real trim_shift(input logic [3:0] up, input logic [3:0] down);
    real units;
    if (up != 0) begin
      units = up + up_excess * up[0];
      return 1e-3 * up_step * units / (1.0 + up_compression * units);
    end
    units = down + down_excess * down[0];
    return -1e-3 * down_step * units / (1.0 + down_compression * units);
  endfunction

  function automatic real threshold();
    return vtap + offset + trim_shift(tp, tn);
  endfunction

  // DECISION TIME
  function automatic real decision_time(input real overdrive);
    real drive;
    drive = (overdrive < 0.0) ? -overdrive : overdrive;
    if (drive < 1e-12) drive = 1e-12;
    return decision_ns + decision_tau_ns * $ln(1e-3 / drive);
  endfunction

  initial begin
    load_parameters();
    q = 1'b0;
  end

  // SAMPLE AND DECIDE
  real previous = 0.0;
  real seen, kept, overdrive, delay;
  logic decision;

  always @(posedge clk) begin
    #(sample_ns + input_delay_ns);
    seen = cal ? vtap : vin;
    kept = (previous > seen) ? memory_above : memory_below;
    overdrive = seen + kept * (previous - seen) - threshold() + noise * gaussian();
    previous = seen;
    decision = overdrive > 0.0;
    delay = decision_time(overdrive);
    if (delay < decision_limit_ns)
      q <= #(ck_ns + delay - sample_ns - input_delay_ns) decision;
  end

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // PARAMETER FILE
  task automatic load_parameters();
    string path, line, key;
    integer file, channel, found, globals;
    real value, fraction;
    real fields[11];
    if (!$value$plusargs("latchtree_params=%s", path))
      $fatal(1, "latchtree_model: no +latchtree_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "latchtree_model: cannot open %s", path);
    found = 0;
    globals = 0;
    seed = CHANNEL;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      if (key == "channel") begin
        if ($sscanf(line, "channel %d %f %f %f %f %f %f %f %f %f %f %f %f", channel, fraction,
                    fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6],
                    fields[7], fields[8], fields[9], fields[10]) != 13)
          $fatal(1, "latchtree_model: unreadable line %s", line);
        if (channel != CHANNEL) continue;
        offset           = 1e-3 * fields[0];
        up_step          = fields[1];
        up_compression   = fields[2];
        up_excess        = fields[3];
        down_step        = fields[4];
        down_compression = fields[5];
        down_excess      = fields[6];
        memory_above     = fields[7];
        memory_below     = fields[8];
        sample_ns        = fields[9];
        seed             = seed + integer'(fields[10]);
        found += 1;
      end else begin
        if ($sscanf(line, "%s %f", key, value) != 2)
          $fatal(1, "latchtree_model: unreadable line %s", line);
        globals += 1;
        if (key == "ck_ns") ck_ns = value;
        else if (key == "decision_ns") decision_ns = value;
        else if (key == "decision_tau_ns") decision_tau_ns = value;
        else if (key == "decision_limit_ns") decision_limit_ns = value;
        else if (key == "noise_mv") noise = 1e-3 * value;
        else globals -= 1;
      end
    end
    $fclose(file);
    if (found != 1)
      $fatal(1, "latchtree_model: %0d lines for channel %0d in %s", found, CHANNEL, path);
    if (globals != 5)
      $fatal(1, "latchtree_model: %s lacks a comparator parameter or repeats one", path);
  endtask

endmodule

// MACRO
module latchtree_model (
  input  real        vin,
  input  real        vrefh,
  input  real        vrefl,
  input  logic       clk,
  input  logic       rst_n,
  output logic [4:0] d,
  output logic       cal_done
);

  // LADDER AND CLOCK
  real fraction[1:31];                  // tap k at VREFL + fraction (VREFH - VREFL)
  real ckl_ns;                          // CLK pin to CKL
  real encoder_ns;                      // last Q edge to B valid

  initial load_parameters();

  // INPUT AS IT WAS
  // Where the front end is slower than the clock buffer, a sampling instant lies before the
  // CLK edge, so the slices read VIN through a transport delay of the earliest one.
  real input_delay_ns;
  real vin_late;

  always @(vin)
    if (input_delay_ns > 0.0) vin_late <= #(input_delay_ns) vin;
    else vin_late = vin;

  logic ckl = 1'b0;
  always @(clk) ckl <= #(ckl_ns) clk;

  // SLICES
  logic [30:0]  q;
  logic         cal;
  logic [123:0] tp, tn;

  for (genvar channel = 0; channel < 31; channel++) begin : g_slice
    real vtap;
    assign vtap = vrefl + fraction[channel + 1] * (vrefh - vrefl);
    latchtree_model_slice #(.CHANNEL(channel + 1)) u_slice (
      .clk            (clk),
      .vin            (vin_late),
      .input_delay_ns (input_delay_ns),
      .vtap           (vtap),
      .cal            (cal),
      .tp             (tp[4*channel +: 4]),
      .tn             (tn[4*channel +: 4]),
      .q              (q[channel])
    );
  end

  // FAT TREE ENCODER
  // Line k is Q(k) and not Q(k+1), and bit j ORs the lines whose number has bit j set, as the
  // gates do, so a bubble in the thermometer code gives what the transistors give.
  function automatic logic [4:0] encode(input logic [30:0] thermometer);
    logic [32:0] extended;
    logic [4:0]  code;
    extended = {1'b0, thermometer, 1'b1};
    code = '0;
    for (int line = 1; line < 32; line++)
      if (extended[line] && !extended[line + 1]) code |= line[4:0];
    return code;
  endfunction

  logic [4:0] b;
  always @(q) b <= #(encoder_ns) encode(q);

  initial b = '0;

  // LOGIC
  latchtree_logic u_logic (
    .clk      (ckl),
    .rst_n    (rst_n),
    .q        (q),
    .b        (b),
    .d        (d),
    .cal      (cal),
    .cal_done (cal_done),
    .tp       (tp),
    .tn       (tn)
  );

  // PARAMETER FILE
  task automatic load_parameters();
    string path, line, key;
    integer file, channel, taps, globals;
    real value, tap_fraction, instant, skipped;
    if (!$value$plusargs("latchtree_params=%s", path))
      $fatal(1, "latchtree_model: no +latchtree_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "latchtree_model: cannot open %s", path);
    taps = 0;
    globals = 0;
    input_delay_ns = 0.0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      if (key == "channel") begin
        if ($sscanf(line, "channel %d %f %f %f %f %f %f %f %f %f %f %f", channel, tap_fraction,
                    skipped, skipped, skipped, skipped, skipped, skipped, skipped, skipped, skipped,
                    instant) != 12
            || channel < 1 || channel > 31)
          $fatal(1, "latchtree_model: unreadable line %s", line);
        fraction[channel] = tap_fraction;
        if (-instant > input_delay_ns) input_delay_ns = -instant;
        taps += 1;
      end else begin
        if ($sscanf(line, "%s %f", key, value) != 2)
          $fatal(1, "latchtree_model: unreadable line %s", line);
        globals += 1;
        if (key == "ckl_ns") ckl_ns = value;
        else if (key == "encoder_ns") encoder_ns = value;
        else globals -= 1;
      end
    end
    $fclose(file);
    if (taps != 31 || globals != 2)
      $fatal(1, "latchtree_model: %s has %0d channel lines and %0d of the clock and encoder lines",
             path, taps, globals);
  endtask

endmodule
