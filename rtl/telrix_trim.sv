`timescale 1ns / 1ps

module telrix_trim #(
  parameter int WAIT_PERIODS = 4,
  parameter int WINDOW_PERIODS = 16,
  parameter int TARGET_COUNT = 128
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       en,
  input  logic       osc,
  output logic [5:0] code,
  output logic       done
);

  typedef enum logic [2:0] {WAIT, SETTLE, WINDOW, READ, FINISHED} state_t;

  // search reset, released on clk_ref
  // EN and rst_n are both asynchronous to clk_ref, so either one low resets the
  // search at once and the release passes two flops before the wait starts.
  logic search_reset_n;
  logic release_meta, release_sync;

  assign search_reset_n = rst_n & en;

  always_ff @(posedge clk_ref or negedge search_reset_n) begin
    if (!search_reset_n) begin
      release_meta <= 1'b0;
      release_sync <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      release_sync <= release_meta;
    end
  end

  // sequencer on clk_ref
  state_t     state;
  logic [4:0] periods;
  logic [2:0] bit_index;
  logic       window;
  logic       count_clear;
  logic       zero_seen;
  logic [8:0] count;

  always_ff @(posedge clk_ref or negedge release_sync) begin
    if (!release_sync) begin
      state       <= WAIT;
      periods     <= 5'd0;
      bit_index   <= 3'd5;
      code        <= 6'b100000;
      window      <= 1'b0;
      count_clear <= 1'b1;
      zero_seen   <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (periods == 5'(WAIT_PERIODS - 1)) begin
            periods <= 5'd0;
            state   <= SETTLE;
          end else begin
            periods <= periods + 5'd1;
          end
        end

        SETTLE: begin
          count_clear <= 1'b0;
          window      <= 1'b1;
          state       <= WINDOW;
        end

        WINDOW: begin
          if (periods == 5'(WINDOW_PERIODS - 1)) begin
            periods <= 5'd0;
            window  <= 1'b0;
            state   <= READ;
          end else begin
            periods <= periods + 5'd1;
          end
        end

        // count settled one period after the window closed
        READ: begin
          count_clear <= 1'b1;
          if (count == 9'd0) zero_seen <= 1'b1;
          if (count > 9'(TARGET_COUNT)) code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            done  <= !(zero_seen || count == 9'd0);
            state <= FINISHED;
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
            state     <= SETTLE;
          end
        end

        default: ;
      endcase
    end
  end

  // window into the osc domain
  logic window_meta, window_osc;

  always_ff @(posedge osc or posedge count_clear) begin
    if (count_clear) begin
      window_meta <= 1'b0;
      window_osc  <= 1'b0;
    end else begin
      window_meta <= window;
      window_osc  <= window_meta;
    end
  end

  // edge counter on osc, saturating
  // count_clear comes from clk_ref and is held through the settle period, so its
  // release lands while window_osc is still low and the counter holds zero.
  always_ff @(posedge osc or posedge count_clear) begin
    if (count_clear) count <= 9'd0;
    else if (window_osc && count != 9'h1ff) count <= count + 9'd1;
  end

endmodule
