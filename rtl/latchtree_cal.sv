// Power-up offset search: all comparator channels trimmed in parallel by sign and magnitude.
`timescale 1ns/1ps
module latchtree_cal #(
  parameter int CHANNELS = 31
) (
  input  logic                    clk,
  input  logic                    rst_n,      // synchronised, asserts asynchronously
  input  logic [CHANNELS-1:0]     q,          // decisions of the previous cycle
  output logic                    cal,
  output logic                    cal_done,
  output logic [4*CHANNELS-1:0]   tp,
  output logic [4*CHANNELS-1:0]   tn
);

  typedef enum logic [1:0] {SIGN, SEARCH, HANDOVER, DONE} state_t;

  localparam logic [2:0] VOTES = 3'd7;

  state_t     state;
  logic [2:0] count;
  logic [1:0] bit_index;
  logic       last_vote;
  logic       settle;

  // SCHEDULE
  // Each magnitude bit takes one settle cycle, because the decision read
  // first after a code change was made while the trim was still moving.
  assign settle    = (state == SEARCH) && (count == 3'd0);
  assign last_vote = (state == SIGN) ? (count == VOTES - 3'd1) : (count == VOTES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SIGN;
      count     <= '0;
      bit_index <= 2'd3;
      cal       <= 1'b1;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        SIGN: begin
          if (last_vote) begin
            state <= SEARCH;
            count <= '0;
          end else begin
            count <= count + 3'd1;
          end
        end

        SEARCH: begin
          if (last_vote) begin
            count <= '0;
            if (bit_index == 2'd0) state <= HANDOVER;
            else bit_index <= bit_index - 2'd1;
          end else begin
            count <= count + 3'd1;
          end
        end

        // Two conversions are discarded while the input mux changes over.
        HANDOVER: begin
          cal   <= 1'b0;
          count <= count + 3'd1;
          if (count == 3'd2) begin
            cal_done <= 1'b1;
            state    <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // CHANNELS
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : g_channel
    logic [2:0] ones;
    logic       majority;
    logic       raise;          // threshold below the tap: trim on the positive node
    logic [3:0] magnitude;

    assign majority = ({1'b0, ones} + {3'b000, q[channel]}) >= 4'd4;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        ones      <= '0;
        raise     <= 1'b0;
        magnitude <= '0;
      end else if (state == SIGN || (state == SEARCH && !settle)) begin
        if (last_vote) begin
          ones <= '0;
          if (state == SIGN) begin
            raise        <= majority;
            magnitude[3] <= 1'b1;
          end else begin
            if (majority != raise) magnitude[bit_index] <= 1'b0;
            if (bit_index != 2'd0) magnitude[bit_index - 2'd1] <= 1'b1;
          end
        end else begin
          ones <= ones + {2'b00, q[channel]};
        end
      end
    end

    assign tp[4*channel +: 4] = raise ? magnitude : 4'b0000;
    assign tn[4*channel +: 4] = raise ? 4'b0000 : magnitude;
  end

endmodule
