// Testbench of the real-number model: transition voltages of single slices, or the macro converting.
`timescale 1ns/1ps
module model_tb;

  localparam real PERIOD = 4.0;
  localparam logic [24:0] TAPS = {5'd31, 5'd24, 5'd16, 5'd8, 5'd1};   // characterised slices

  string mode, out_path;
  integer out;
  real vin = 1.0, vrefh = 1.3, vrefl = 0.7;
  logic clk = 1'b0, rst_n = 1'b0;

  // MACRO
  logic [4:0] d;
  logic       cal_done;

  latchtree_model u_model (
    .vin      (vin),
    .vrefh    (vrefh),
    .vrefl    (vrefl),
    .clk      (clk),
    .rst_n    (rst_n),
    .d        (d),
    .cal_done (cal_done)
  );

  // SINGLE SLICES
  logic       slice_clk = 1'b0;
  logic [3:0] trim_up = '0, trim_down = '0;
  real        probe[5];
  real        vtap[5];
  logic [4:0] decided;

  for (genvar k = 0; k < 5; k++) begin : g_single
    assign vtap[k] = vrefl + u_model.fraction[TAPS[5*k +: 5]] * (vrefh - vrefl);
    latchtree_model_slice #(.CHANNEL(TAPS[5*k +: 5])) u_slice (
      .clk            (slice_clk),
      .vin            (probe[k]),
      .input_delay_ns (1.0),
      .vtap           (vtap[k]),
      .cal            (1'b0),
      .tp             (trim_up),
      .tn             (trim_down),
      .q              (decided[k])
    );
  end

  // Two cycles at each level, so the kept share of the previous sample is nil, and the
  // decision read just before the next edge, as the transistor bisection reads it.
  task automatic bisect(input int code, input real width, input int steps);
    real low[5], high[5];
    trim_up = (code > 0) ? code[3:0] : 4'd0;
    trim_down = (code < 0) ? -code : 4'd0;
    for (int k = 0; k < 5; k++) begin
      low[k] = vtap[k] - width;
      high[k] = vtap[k] + width;
    end
    repeat (steps) begin
      for (int k = 0; k < 5; k++) probe[k] = (low[k] + high[k]) / 2.0;
      repeat (2) begin
        #(PERIOD / 2) slice_clk = 1'b1;
        #(PERIOD / 2) slice_clk = 1'b0;
      end
      for (int k = 0; k < 5; k++)
        if (decided[k]) high[k] = probe[k];
        else low[k] = probe[k];
    end
    for (int k = 0; k < 5; k++)
      $fdisplay(out, "transition %0d %0d %.6f", TAPS[5*k +: 5], code, (low[k] + high[k]) / 2.0);
  endtask

  // CONVERSION
  always #(PERIOD / 2) clk = (mode == "transitions") ? 1'b0 : !clk;

  integer samples, bin, cycles;
  real amplitude, frequency, start, step, low, high;
  string waveform;

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: +mode and +out are needed");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);

    if (mode == "transitions") begin
      string codes;
      int code, offset, read;
      if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model_tb: +codes=C,C,... is needed");
      #1;
      offset = 0;
      while (offset < codes.len()) begin
        read = $sscanf(codes.substr(offset, codes.len() - 1), "%d", code);
        if (read != 1) $fatal(1, "model_tb: unreadable codes %s", codes);
        bisect(code, 0.06, 22);
        while (offset < codes.len() && codes[offset] != ",") offset++;
        offset++;
      end
    end else if (mode == "convert") begin
      if (!$value$plusargs("samples=%d", samples))
        $fatal(1, "model_tb: +samples is needed");
      if (!$value$plusargs("input=%s", waveform)) waveform = "sine";
      if (!$value$plusargs("step_ns=%f", step)) step = 0.01;
      if (waveform == "sine") begin
        if (!$value$plusargs("bin=%d", bin) || !$value$plusargs("dbfs=%f", amplitude))
          $fatal(1, "model_tb: a sine needs +bin and +dbfs");
        frequency = bin / (samples * PERIOD);
        amplitude = (vrefh - vrefl) / 2.0 * 10.0 ** (amplitude / 20.0);
      end else if (waveform == "ramp") begin
        if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high))
          $fatal(1, "model_tb: a ramp needs +low and +high");
      end else begin
        $fatal(1, "model_tb: unknown input %s", waveform);
      end

      // calibration with the input held mid-scale
      #(2.3 * PERIOD) rst_n = 1'b1;
      cycles = 0;
      while (!cal_done && cycles < 100) begin
        @(posedge clk);
        cycles++;
      end
      $fdisplay(out, "cal_cycles %0d", cycles);
      for (int k = 0; k < 5; k++) residual(k);

      // the input from here on, one code a cycle from the output register
      start = $realtime;
      fork
        forever begin
          if (waveform == "sine")
            vin = (vrefh + vrefl) / 2.0 + amplitude * $sin(2.0 * 3.141592653589793 * frequency * ($realtime - start));
          else
            vin = low + (high - low) * ($realtime - start) / (samples * PERIOD);
          #(step);
        end
        begin
          repeat (4) @(posedge clk);
          repeat (samples) begin
            @(posedge clk);
            #(PERIOD / 2) $fdisplay(out, "code %0d", d);
          end
        end
      join_any
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    $fclose(out);
    $finish;
  end

  // RESIDUAL AFTER THE SEARCH
  task automatic residual(input int k);
    case (k)
      0: $fdisplay(out, "residual %0d %.6f", 1, u_model.g_slice[0].u_slice.threshold() - u_model.g_slice[0].vtap);
      1: $fdisplay(out, "residual %0d %.6f", 8, u_model.g_slice[7].u_slice.threshold() - u_model.g_slice[7].vtap);
      2: $fdisplay(out, "residual %0d %.6f", 16, u_model.g_slice[15].u_slice.threshold() - u_model.g_slice[15].vtap);
      3: $fdisplay(out, "residual %0d %.6f", 24, u_model.g_slice[23].u_slice.threshold() - u_model.g_slice[23].vtap);
      4: $fdisplay(out, "residual %0d %.6f", 31, u_model.g_slice[30].u_slice.threshold() - u_model.g_slice[30].vtap);
    endcase
  endtask

endmodule
