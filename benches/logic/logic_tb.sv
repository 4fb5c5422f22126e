// Self-checking testbench of the calibration logic, around the real-number model and on its own.
`timescale 1ns/1ps
module logic_tb;

  localparam real PERIOD = 4.0;
  localparam int  CHANNELS = 31;
  localparam int  CAL_LIMIT = 48;       // CLK cycles from RST_N's release to CAL_DONE
  localparam int  TIMEOUT = 100;        // cycles waited for CAL_DONE before giving up
  localparam int  SHOWN = 40;           // failures printed in full
  localparam int  CONVERSIONS = 300;

  string  mode;
  logic   exact = 1'b0;                 // noise off, so results are compared exactly
  integer failures = 0, unknowns = 0, seed = 1;

  task automatic fail(input string what);
    failures += 1;
    if (failures <= SHOWN) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  // CLOCK, RESET AND INPUT
  // RST_N starts unknown and falls before the first edge, because a pin that is low from time
  // zero gives the asynchronous resets no edge in simulation.
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  integer clk_edges = 0;

  always #(PERIOD / 2) clk = !clk;
  always @(posedge clk) clk_edges += 1;

  // VIN sweeps past both ends of the range at a frequency unrelated to the clock
  real vin = 1.0, vrefh = 1.3, vrefl = 0.7;
  always #0.05 vin = 1.0 + 0.31 * $sin(2.0 * 3.141592653589793 * 0.0073 * $realtime);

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

  // LOGIC ON ITS OWN
  logic [CHANNELS-1:0]   q_direct = '0;
  logic [4:0]            b_direct = '0;
  logic [4:0]            d_direct;
  logic                  cal_direct, cal_done_direct;
  logic [4*CHANNELS-1:0] tp_direct, tn_direct;

  latchtree_logic #(.CHANNELS(CHANNELS)) u_direct (
    .clk      (clk),
    .rst_n    (rst_n),
    .q        (q_direct),
    .b        (b_direct),
    .d        (d_direct),
    .cal      (cal_direct),
    .cal_done (cal_done_direct),
    .tp       (tp_direct),
    .tn       (tn_direct)
  );

  // UNKNOWN OUTPUTS
  task automatic known(input string name, input logic unknown);
    if (unknown) begin
      unknowns += 1;
      if (unknowns <= SHOWN) $display("UNKNOWN %0.3f ns: %s", $realtime, name);
    end
  endtask

  always @(clk) begin
    known("macro D", $isunknown(d));
    known("macro CAL_DONE", $isunknown(cal_done));
    known("logic d", $isunknown(d_direct));
    known("logic cal", $isunknown(cal_direct));
    known("logic cal_done", $isunknown(cal_done_direct));
    known("logic tp", $isunknown(tp_direct));
    known("logic tn", $isunknown(tn_direct));
  end

  always @(u_model.ckl) begin
    known("macro logic d", $isunknown(u_model.u_logic.d));
    known("macro logic cal", $isunknown(u_model.u_logic.cal));
    known("macro logic cal_done", $isunknown(u_model.u_logic.cal_done));
    known("macro logic tp", $isunknown(u_model.u_logic.tp));
    known("macro logic tn", $isunknown(u_model.u_logic.tn));
  end

  // ONE SIDE OF EACH TRIM
  function automatic int two_sided(input logic [4*CHANNELS-1:0] tp, input logic [4*CHANNELS-1:0] tn);
    two_sided = 0;
    for (int k = 0; k < CHANNELS; k++)
      if (tp[4*k +: 4] != 4'd0 && tn[4*k +: 4] != 4'd0) two_sided += 1;
  endfunction

  always @(posedge u_model.ckl)
    if (two_sided(u_model.tp, u_model.tn) != 0)
      fail($sformatf("macro: %0d channels with both TP and TN non-zero", two_sided(u_model.tp, u_model.tn)));

  always @(posedge clk)
    if (two_sided(tp_direct, tn_direct) != 0)
      fail($sformatf("logic: %0d channels with both TP and TN non-zero", two_sided(tp_direct, tn_direct)));

  // OUTPUT REGISTER
  // Each CKL edge must load the B that was there before it, and D must hold between edges.
  realtime last_ckl = -1.0, last_clk = -1.0;

  always @(posedge u_model.ckl) begin : model_register
    logic [4:0] expected;
    last_ckl = $realtime;
    expected = (u_model.u_logic.rst_sync_n === 1'b1) ? u_model.b : 5'd0;
    #0.05;
    if (d !== expected)
      fail($sformatf("macro: D is %b after the CKL edge at %0.3f ns, B before it was %b",
                     d, last_ckl, expected));
  end

  always @(d)
    if ($realtime != last_ckl && u_model.u_logic.rst_sync_n === 1'b1)
      fail($sformatf("macro: D moved to %b between CKL edges", d));

  always @(posedge clk) begin : direct_register
    logic [4:0] expected;
    last_clk = $realtime;
    expected = (u_direct.rst_sync_n === 1'b1) ? b_direct : 5'd0;
    #0.05;
    if (d_direct !== expected)
      fail($sformatf("logic: d is %b after the clock edge at %0.3f ns, b before it was %b",
                     d_direct, last_clk, expected));
  end

  always @(d_direct)
    if ($realtime != last_clk && u_direct.rst_sync_n === 1'b1)
      fail($sformatf("logic: d moved to %b between clock edges", d_direct));

  // FINAL TRIMS
  // Set once CAL_DONE has risen and cleared before RST_N falls; the trims, CAL and CAL_DONE
  // must hold while the macro converts.
  logic                  converting = 1'b0;
  logic [4*CHANNELS-1:0] final_tp, final_tn;

  always @(posedge u_model.ckl or u_model.tp or u_model.tn)
    if (converting && rst_n === 1'b1) begin
      if (u_model.tp !== final_tp || u_model.tn !== final_tn)
        fail("macro: a trim word changed after CAL_DONE rose");
      if (cal_done !== 1'b1 || u_model.cal !== 1'b0)
        fail($sformatf("macro: CAL %b and CAL_DONE %b while converting", u_model.cal, cal_done));
    end

  // SEARCH RESULT
  // A channel ends on the side of the tap where its untrimmed threshold lies, less than one
  // trim unit away, unless its offset is beyond the range and the code is 15.
  event check_search;

  for (genvar k = 0; k < CHANNELS; k++) begin : g_search
    always @(check_search) begin : check
      real offset, residual, unit;
      logic [3:0] up, down;
      up = u_model.tp[4*k +: 4];
      down = u_model.tn[4*k +: 4];
      offset = u_model.g_slice[k].u_slice.offset;
      residual = u_model.g_slice[k].u_slice.threshold() - u_model.g_slice[k].vtap;
      if (u_model.g_slice[k].u_slice.noise != 0.0)
        fail($sformatf("channel %0d: noise is on in a run that compares exactly", k + 1));
      if (offset < 0.0) begin
        unit = (up == 4'd15) ? 0.0 : u_model.g_slice[k].u_slice.trim_shift(up + 4'd1, 4'd0)
                                     - u_model.g_slice[k].u_slice.trim_shift(up, 4'd0);
        if (down != 4'd0 || residual >= 0.0 || (up != 4'd15 && -residual > unit))
          fail($sformatf("channel %0d: offset %0.3f mV, TP %0d TN %0d leave %0.3f mV against a unit of %0.3f mV",
                         k + 1, 1e3 * offset, up, down, 1e3 * residual, 1e3 * unit));
      end else begin
        unit = (down == 4'd15) ? 0.0 : u_model.g_slice[k].u_slice.trim_shift(4'd0, down)
                                       - u_model.g_slice[k].u_slice.trim_shift(4'd0, down + 4'd1);
        if (up != 4'd0 || residual < 0.0 || (down != 4'd15 && residual >= unit))
          fail($sformatf("channel %0d: offset %0.3f mV, TP %0d TN %0d leave %0.3f mV against a unit of %0.3f mV",
                         k + 1, 1e3 * offset, up, down, 1e3 * residual, 1e3 * unit));
      end
    end
  end

  // STEPS OF THE MACRO RUNS
  task automatic release_reset();
    @(negedge clk);
    #0.7 rst_n = 1'b1;
  endtask

  // CLK rising edges from the release to CAL_DONE, which must rise within CAL_LIMIT
  task automatic await_cal_done(input string who, input logic direct, output int cycles);
    int start;
    start = clk_edges;
    while ((direct ? cal_done_direct : cal_done) !== 1'b1 && clk_edges - start < TIMEOUT)
      @(posedge clk or posedge cal_done or posedge cal_done_direct);
    cycles = clk_edges - start;
    if ((direct ? cal_done_direct : cal_done) !== 1'b1)
      fail($sformatf("%s: CAL_DONE did not rise within %0d cycles of the release", who, TIMEOUT));
    else if (cycles > CAL_LIMIT)
      fail($sformatf("%s: CAL_DONE rose %0d cycles after the release, more than %0d", who, cycles, CAL_LIMIT));
    #0.5;
  endtask

  // RST_N falls between edges, called just after a CLK edge, and the search must drop back to
  // its start at once
  task automatic drop_reset(input string when);
    #1.3;
    converting = 1'b0;
    rst_n = 1'b0;
    #0.01;
    if (u_model.cal !== 1'b1 || cal_done !== 1'b0 || u_model.tp !== '0 || u_model.tn !== '0)
      fail($sformatf("macro: RST_N falling %s left CAL %b, CAL_DONE %b and %0d non-zero trim bits",
                     when, u_model.cal, cal_done, $countones(u_model.tp) + $countones(u_model.tn)));
  endtask

  task automatic hold_reset(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1.0;
      if (u_model.cal !== 1'b1 || cal_done !== 1'b0 || u_model.tp !== '0 || u_model.tn !== '0)
        fail("macro: CAL, CAL_DONE or a trim left its reset value while RST_N was low");
    end
  endtask

  task automatic calibrate(input string who, output int cycles);
    release_reset();
    await_cal_done(who, 1'b0, cycles);
    final_tp = u_model.tp;
    final_tn = u_model.tn;
    converting = 1'b1;
  endtask

  // MACRO
  // Calibration from power-up, conversions, then RST_N dropped at points through the search.
  localparam int RESTARTS = 7;
  localparam logic [6*RESTARTS-1:0] RESTART_EDGES = {6'd1, 6'd5, 6'd9, 6'd17, 6'd30, 6'd41, 6'd43};

  task automatic macro_run();
    logic [4*CHANNELS-1:0] first_tp, first_tn;
    int cycles, edges, changed;

    #0.5 rst_n = 1'b0;
    hold_reset(4);
    calibrate("macro", cycles);
    $display("calibration %0d cycles", cycles);
    first_tp = u_model.tp;
    first_tn = u_model.tn;
    if (exact) begin
      -> check_search;
      #0.01;
    end
    repeat (CONVERSIONS) @(posedge clk);

    for (int restart = 0; restart < RESTARTS; restart++) begin
      edges = RESTART_EDGES[6*restart +: 6];
      drop_reset("after CAL_DONE");
      hold_reset(2);
      release_reset();
      repeat (edges) @(posedge clk);
      drop_reset($sformatf("%0d cycles into calibration", edges));
      hold_reset(3);
      calibrate($sformatf("macro after RST_N fell %0d cycles into calibration", edges), cycles);
      if (exact) begin
        changed = 0;
        for (int k = 0; k < CHANNELS; k++)
          if (u_model.tp[4*k +: 4] !== first_tp[4*k +: 4] || u_model.tn[4*k +: 4] !== first_tn[4*k +: 4])
            changed += 1;
        if (changed != 0)
          fail($sformatf("macro: %0d channels trimmed differently after RST_N fell %0d cycles into calibration",
                         changed, edges));
      end
      repeat (20) @(posedge clk);
    end
  endtask

  // RESET TEST
  // Both instances held in reset with the clock running, calibrated, and reset once more midway.
  always @(negedge clk)
    if (mode == "reset") begin
      q_direct = CHANNELS'($random(seed));
      b_direct = 5'($random(seed));
    end

  task automatic reset_run();
    int cycles;
    #0.5 rst_n = 1'b0;
    hold_reset(10);
    release_reset();
    await_cal_done("reset test", 1'b0, cycles);
    if (cal_done_direct !== 1'b1) fail("reset test: the logic on its own did not finish calibrating");
    repeat (20) @(posedge clk);
    drop_reset("after CAL_DONE");
    hold_reset(3);
    release_reset();
    repeat (25) @(posedge clk);
    drop_reset("25 cycles into calibration");
    hold_reset(3);
    release_reset();
    await_cal_done("reset test after the second reset", 1'b0, cycles);
    repeat (20) @(posedge clk);
  endtask

  // DIRECTED SEARCH
  // The logic on its own reads q patterns chosen here, mostly 3 or 4 ones out of 7 votes, and
  // its trims are compared with the search as written below from the schedule: two edges
  // through the synchroniser, 7 sign votes, then for bits 8, 4, 2 and 1 a settle edge and 7
  // votes. The trims must carry each trial code while its votes are read.
  localparam int WINDOWS = 5;
  localparam int SIGN_FIRST = 3;        // edge of the first sign vote after the release
  localparam int LAST_VOTE = 41;

  int ones[CHANNELS][WINDOWS];
  logic [6:0] pattern[CHANNELS][WINDOWS];

  function automatic int random_below(input int limit);
    random_below = $unsigned($random(seed)) % limit;
  endfunction

  task automatic choose_patterns();
    int count, other;
    logic bit_value;
    for (int k = 0; k < CHANNELS; k++)
      for (int w = 0; w < WINDOWS; w++) begin
        count = (random_below(10) < 7) ? 3 + random_below(2) : random_below(8);
        ones[k][w] = count;
        pattern[k][w] = 7'((1 << count) - 1);
        for (int v = 6; v > 0; v--) begin
          other = random_below(v + 1);
          bit_value = pattern[k][w][v];
          pattern[k][w][v] = pattern[k][w][other];
          pattern[k][w][other] = bit_value;
        end
      end
  endtask

  // window and vote that an edge after the release reads, or -1 for an edge that reads none
  function automatic int window_of(input int edge_number);
    if (edge_number < SIGN_FIRST || edge_number > LAST_VOTE) return -1;
    if (edge_number < SIGN_FIRST + 7) return 0;
    if ((edge_number - SIGN_FIRST - 7) % 8 == 0) return -1;
    return 1 + (edge_number - SIGN_FIRST - 7) / 8;
  endfunction

  function automatic int vote_of(input int edge_number);
    if (edge_number < SIGN_FIRST + 7) return edge_number - SIGN_FIRST;
    return (edge_number - SIGN_FIRST - 7) % 8 - 1;
  endfunction

  task automatic directed_calibration(input int run);
    logic raise[CHANNELS];
    logic [3:0] magnitude[CHANNELS];
    logic [3:0] want_tp, want_tn;
    int reported[CHANNELS];             // last window with a wrong trial code, one failure each
    int window, vote, done_edge, wrong;

    choose_patterns();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    release_reset();
    for (int k = 0; k < CHANNELS; k++) begin
      raise[k] = 1'b0;
      magnitude[k] = 4'd0;
      reported[k] = -1;
    end
    done_edge = 0;

    for (int edge_number = 1; edge_number <= CAL_LIMIT + 2; edge_number++) begin
      window = window_of(edge_number);
      vote = vote_of(edge_number);
      b_direct = 5'(random_below(32));
      for (int k = 0; k < CHANNELS; k++) begin
        q_direct[k] = (window < 0) ? random_below(2) : pattern[k][window][vote];
        want_tp = raise[k] ? magnitude[k] : 4'd0;
        want_tn = raise[k] ? 4'd0 : magnitude[k];
        if (window >= 0 && reported[k] != window
            && (tp_direct[4*k +: 4] !== want_tp || tn_direct[4*k +: 4] !== want_tn)) begin
          reported[k] = window;
          fail($sformatf("directed run %0d, channel %0d: TP %0d TN %0d during vote %0d of window %0d, expected %0d and %0d",
                         run, k + 1, tp_direct[4*k +: 4], tn_direct[4*k +: 4], vote, window, want_tp, want_tn));
        end
      end

      @(posedge clk);
      if (window >= 0 && vote == 6)
        for (int k = 0; k < CHANNELS; k++) begin
          if (window == 0) begin
            raise[k] = ones[k][0] >= 4;
            magnitude[k] = 4'b1000;
          end else begin
            if ((ones[k][window] >= 4) != raise[k]) magnitude[k][4 - window] = 1'b0;
            if (window < 4) magnitude[k][3 - window] = 1'b1;
          end
        end
      @(negedge clk);
      if (done_edge == 0 && cal_done_direct === 1'b1) done_edge = edge_number;
    end

    if (done_edge == 0)
      fail($sformatf("directed run %0d: CAL_DONE did not rise within %0d cycles", run, CAL_LIMIT + 2));
    else if (done_edge > CAL_LIMIT)
      fail($sformatf("directed run %0d: CAL_DONE rose %0d cycles after the release", run, done_edge));
    if (cal_direct !== 1'b0) fail($sformatf("directed run %0d: CAL still high after CAL_DONE", run));

    wrong = 0;
    for (int k = 0; k < CHANNELS; k++) begin
      want_tp = raise[k] ? magnitude[k] : 4'd0;
      want_tn = raise[k] ? 4'd0 : magnitude[k];
      if (tp_direct[4*k +: 4] !== want_tp || tn_direct[4*k +: 4] !== want_tn) begin
        wrong += 1;
        fail($sformatf("directed run %0d, channel %0d: trims TP %0d TN %0d, expected %0d and %0d (ones %0d %0d %0d %0d %0d)",
                       run, k + 1, tp_direct[4*k +: 4], tn_direct[4*k +: 4], want_tp, want_tn,
                       ones[k][0], ones[k][1], ones[k][2], ones[k][3], ones[k][4]));
      end
    end
    if (wrong != 0) $display("directed run %0d: %0d channels with wrong trims", run, wrong);
  endtask

  // RUNS
  initial begin : main
    int runs;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "logic_tb: +mode=macro|directed|reset is needed");
    exact = $test$plusargs("exact");
    void'($value$plusargs("seed=%d", seed));
    if (mode == "macro") begin
      macro_run();
    end else if (mode == "reset") begin
      reset_run();
    end else if (mode == "directed") begin
      runs = 40;
      void'($value$plusargs("runs=%d", runs));
      #0.5 rst_n = 1'b0;
      for (int run = 0; run < runs; run++) directed_calibration(run);
    end else begin
      $fatal(1, "logic_tb: unknown mode %s", mode);
    end
    $display("summary failures %0d unknown_outputs %0d", failures, unknowns);
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $fatal(1, "logic_tb: the run did not end within 20000 cycles");
  end

endmodule
