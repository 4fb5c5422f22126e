// Digital side of the macro: reset synchroniser, offset search and output register.
`timescale 1ns/1ps
module latchtree_logic #(
  parameter int CHANNELS = 31
) (
  input  logic                    clk,        // CKL from the clock buffer
  input  logic                    rst_n,      // macro pin, asynchronous
  input  logic [CHANNELS-1:0]     q,
  input  logic [4:0]              b,
  output logic [4:0]              d,
  output logic                    cal,
  output logic                    cal_done,
  output logic [4*CHANNELS-1:0]   tp,
  output logic [4*CHANNELS-1:0]   tn
);

  logic [1:0] reset_sync;
  logic       rst_sync_n;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // SEARCH
  latchtree_cal #(.CHANNELS(CHANNELS)) u_cal (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .q        (q),
    .cal      (cal),
    .cal_done (cal_done),
    .tp       (tp),
    .tn       (tn)
  );

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) d <= '0;
    else             d <= b;
  end

endmodule
