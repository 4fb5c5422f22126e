// Testbench wrapper that puts the macro's logic into ngspice through d_cosim.
`timescale 1ns/1ps

// ngspice's Icarus bridge places the bits of a port wider than 32 bits wrongly,
// so every port here is 31 bits or narrower, most significant bit first.
module latchtree_cosim (
  input  logic [1:0]  control,        // {rst_n, clk}
  input  logic [30:0] q_in,
  input  logic [4:0]  b_in,
  output logic [1:0]  status,         // {cal_done, cal}
  output logic [4:0]  d,
  output logic [30:0] raise,          // trim sign: the TP word is in use
  output logic [30:0] magnitude3,
  output logic [30:0] magnitude2,
  output logic [30:0] magnitude1,
  output logic [30:0] magnitude0
);

  logic         clk, rst_pin_n, rst_n;
  logic [30:0]  q;
  logic [4:0]   b;
  logic         cal, cal_done;
  logic [123:0] tp, tn;
  logic [123:0] preload_tp, preload_tn;
  logic         preload;

  // An input that has not changed since time zero reaches the logic as unknown,
  // so inputs are taken as 0 until their bridge reports a level.
  function automatic logic level(input logic value);
    return value === 1'b1;
  endfunction

  for (genvar channel = 0; channel < 31; channel++) begin : g_inputs
    assign q[channel] = level(q_in[channel]);
  end

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_code
    assign b[bit_index] = level(b_in[bit_index]);
  end

  assign clk = level(control[0]);
  assign rst_pin_n = level(control[1]);

  // A preloaded run never resets, so the bridges' first values cannot
  // clear the deposited codes.
  assign rst_n = preload ? 1'b1 : rst_pin_n;
  assign status = {cal_done, cal};

  // The trim leaves as sign and magnitude, 155 nodes rather than 248, and the
  // bench splits it into TP and TN with XSPICE gates.
  for (genvar channel = 0; channel < 31; channel++) begin : g_trim
    assign raise[channel] = |tp[4*channel +: 4];
    assign {magnitude3[channel], magnitude2[channel], magnitude1[channel], magnitude0[channel]} =
        tp[4*channel +: 4] | tn[4*channel +: 4];
  end

  latchtree_logic dut (
    .clk(clk), .rst_n(rst_n), .q(q), .b(b), .d(d),
    .cal(cal), .cal_done(cal_done), .tp(tp), .tn(tn)
  );

  // TRIM CODES OUT
  // The codes left by calibration are written when CAL_DONE rises, so a
  // second run at the same corner can start from them.
  always @(posedge cal_done) begin : dump
    integer file;
    file = $fopen("trim_codes.txt", "w");
    $fdisplay(file, "%h %h", tp, tn);
    $fclose(file);
  end

  // PROGRESS
  // Every eighth clock edge rewrites progress.txt with the simulated time in ns, so that a
  // long whole-circuit run can be followed from outside.
  integer edges = 0;

  always @(posedge clk) begin : progress
    integer file;
    edges = edges + 1;
    if (edges % 8 == 0) begin
      file = $fopen("progress.txt", "w");
      $fdisplay(file, "%.1f", $realtime);
      $fclose(file);
    end
  end

  // TRIM CODES IN
  // With preload_codes.txt in the run folder the logic starts calibrated:
  // the codes are deposited and the search is placed in its final state.

  initial begin : load
    integer file, fields;
    preload = 1'b0;
    file = $fopen("preload_codes.txt", "r");
    if (file != 0) begin
      fields = $fscanf(file, "%h %h", preload_tp, preload_tn);
      $fclose(file);
      if (fields != 2) $fatal(1, "preload_codes.txt: expected two hex words");
      preload = 1'b1;
      dut.reset_sync       = 2'b11;
      dut.u_cal.state      = dut.u_cal.DONE;
      dut.u_cal.cal        = 1'b0;
      dut.u_cal.cal_done   = 1'b1;
      dut.u_cal.count      = 3'd0;
      dut.u_cal.bit_index  = 2'd0;
      dut.d                = 5'd0;
    end
  end

  for (genvar channel = 0; channel < 31; channel++) begin : g_preload
    initial begin
      #0;
      if (preload) begin
        dut.u_cal.g_channel[channel].raise     = |preload_tp[4*channel +: 4];
        dut.u_cal.g_channel[channel].magnitude = preload_tp[4*channel +: 4] | preload_tn[4*channel +: 4];
        dut.u_cal.g_channel[channel].ones      = 3'd0;
      end
    end
  end

endmodule
