`timescale 1ps/1ps

// Reset and start-up sequence. An enable waits for the ring and counter to
// settle, runs the band search with injection off, then raises inj_en and lets
// the fine loop acquire from code 0 until lock. A band override skips the wait
// and the search, so a bench can start from preset codes. A valid NDIV write
// in any state but FAIL clears lock, drops inj_en and restarts acquisition at
// the new ratio, from a predicted band once the loop has locked before.
// A band out of range and acquisition without lock for ACQUIRE_LIMIT cycles end
// in FAIL, which holds until restart. A bad ratio sets the fail flag with its
// cause and leaves the loop running at the ratio it has.
module sequencer
  import kolmad_pkg::*;
#(
    parameter logic [4:0] RESET_RATIO = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       inj_off,
    input  logic       band_ovr_en,
    input  logic       hold,
    input  logic [4:0] ratio,
    input  logic       ratio_write,
    input  logic       ratio_error,
    input  logic [4:0] search_ratio,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       step_fail,
    input  logic       lock,
    input  logic       lost,
    output logic [2:0] state,
    output logic       inj_en,
    output logic [4:0] ndiv,
    output logic       start_search,
    output logic       start_relock,
    output logic       fine_restart,
    output logic       fail,
    output logic [1:0] cause,
    output logic [4:0] locked_ratio,
    output logic       locked_before
);

  logic [11:0] timer;
  logic        ratio_valid;
  logic        searching;

  assign ratio_valid = ratio >= 5'(NDIV_MIN) && ratio <= 5'(NDIV_MAX);
  assign searching = state == STATE_SEARCH || state == STATE_RELOCK;

  task automatic enter_fail(input logic [1:0] why);
    state <= STATE_FAIL;
    inj_en <= 1'b0;
    fail <= 1'b1;
    cause <= why;
  endtask

  // Injection starts: the fine code goes back to 0, the fast side
  task automatic enter_acquire();
    state <= STATE_ACQUIRE;
    inj_en <= !inj_off;
    fine_restart <= 1'b1;
    timer <= '0;
  endtask

  task automatic enter_search(input logic relock);
    state <= relock ? STATE_RELOCK : STATE_SEARCH;
    inj_en <= 1'b0;
    start_search <= !relock;
    start_relock <= relock;
  endtask

  // A new ratio: injection off, then a relock from the predicted band once the
  // loop has locked, a search otherwise, or with the band override two cycles
  // for the counter to take the ratio.
  task automatic begin_relock();
    state <= STATE_RELOCK;
    inj_en <= 1'b0;
    timer <= '0;
    if (!band_ovr_en) begin
      start_search <= !locked_before;
      start_relock <= locked_before;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      inj_en <= 1'b0;
      ndiv <= RESET_RATIO;
      start_search <= 1'b0;
      start_relock <= 1'b0;
      fine_restart <= 1'b0;
      fail <= 1'b0;
      cause <= CAUSE_NONE;
      timer <= '0;
      locked_ratio <= RESET_RATIO;
      locked_before <= 1'b0;
    end else begin
      start_search <= 1'b0;
      start_relock <= 1'b0;
      fine_restart <= 1'b0;

      // the counter takes a new ratio only while inj_en is low on both sides of the edge
      if (!inj_en && searching && !band_ovr_en)
        ndiv <= search_ratio;
      else if (!inj_en && state != STATE_ACQUIRE && state != STATE_TRACK && ratio_valid)
        ndiv <= ratio;

      if (lock) begin
        locked_ratio <= ndiv;
        locked_before <= 1'b1;
      end

      // a bad ratio is flagged, and the loop runs on at the ratio it has
      if (ratio_error && state != STATE_FAIL) begin
        fail <= 1'b1;
        cause <= CAUSE_RATIO;
      end

      if (restart) begin
        state <= STATE_IDLE;
        inj_en <= 1'b0;
        fail <= 1'b0;
        cause <= CAUSE_NONE;
        locked_before <= 1'b0;
      end else if (!enable && state != STATE_FAIL) begin
        state <= STATE_IDLE;
        inj_en <= 1'b0;
      end else if (ratio_write && state != STATE_FAIL && state != STATE_IDLE && state != STATE_START) begin
        begin_relock();
      end else begin
        case (state)
          STATE_IDLE: if (enable) begin
            if (band_ovr_en) begin
              enter_acquire();
            end else begin
              state <= STATE_START;
              timer <= '0;
            end
          end

          STATE_START: begin
            timer <= timer + 1'b1;
            if (timer == 12'(START_CYCLES - 1)) begin
              if (!ratio_valid)
                enter_fail(CAUSE_RATIO);
              else
                enter_search(1'b0);
            end
          end

          STATE_SEARCH, STATE_RELOCK: begin
            timer <= timer + 1'b1;
            if (search_fail && !band_ovr_en)
              enter_fail(CAUSE_RANGE);
            else if (band_ovr_en ? timer == 12'd2 : search_done)
              enter_acquire();
          end

          STATE_ACQUIRE: begin
            if (!hold && inj_en)
              timer <= timer + 1'b1;
            if (step_fail)
              enter_fail(CAUSE_RANGE);
            else if (lock)
              state <= STATE_TRACK;
            else if (timer == 12'(ACQUIRE_LIMIT - 1))
              enter_fail(CAUSE_TIMEOUT);
          end

          STATE_TRACK: begin
            if (step_fail) begin
              enter_fail(CAUSE_RANGE);
            end else if (!lock || lost) begin
              state <= STATE_ACQUIRE;
              timer <= '0;
            end
          end

          STATE_FAIL: inj_en <= 1'b0;

          default: state <= STATE_IDLE;
        endcase
      end
    end
  end

endmodule
