`timescale 1ps/1ps

// Band search with the fine code at 0 and injection off. A cold start first
// measures the period per band from counts at bands 32 and 96 (ratio 8, 256
// cycles each), then runs a binary search whose windows grow from 16 to 128
// cycles, and ends with 128-cycle counts that walk to the slowest band whose
// ring is still fast. A relock predicts the band for the new ratio from the
// locked band and code, whose period is exactly Tref/N, checks it with a
// 128-cycle count and jumps by that count's own estimate when it disagrees,
// stopping once a fast and a slow count bracket the target: on the fast band
// when they are adjacent, on the band between when one lies between them.
// Periods are in units of Tref/2^16, and the period per band in sixteenths of
// that unit.
module band_search
  import kolmad_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        start_search,
    input  logic        start_relock,
    input  logic [4:0]  ratio,
    input  logic [4:0]  locked_ratio,
    input  logic [6:0]  locked_band,
    input  logic [5:0]  locked_fine,
    input  logic [5:0]  width,
    output logic [6:0]  band,
    output logic [4:0]  count_ratio,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [15:0] band_period,
    output logic        calibrated,
    output logic [3:0]  moves
);

  localparam int COUNT_BITS = 11;
  localparam logic [6:0] CAL_LOW = 7'd32;
  localparam logic [6:0] CAL_HIGH = 7'd96;
  localparam logic [3:0] CAL_WINDOW = 4'd8;
  localparam logic [3:0] FINAL_WINDOW = 4'd7;
  localparam logic [5:0] WIDTH_GUESS = 6'd40;
  localparam int RELOCK_COUNTS = 4;

  typedef enum logic [3:0] {
    IDLE, RATIO_WAIT, CAL_LOW_COUNT, CAL_HIGH_COUNT, CAL_HIGH_PERIOD, BINARY, WALK,
    FINE_OFFSET, PREDICT, PREDICT_JUMP, CHECK_COUNT, CHECK_PERIOD, DECIDE, JUMP,
    FINISH, FAILED
  } step_t;

  step_t step;

  // window counts
  logic                  count_start;
  logic [3:0]            log_window;
  logic [COUNT_BITS-1:0] count;
  logic                  count_done;
  logic                  count_ready;

  div_counter #(.BITS(COUNT_BITS)) counter (
      .clk, .rst_n, .div,
      .start(count_start),
      .log_window,
      .count,
      .done(count_done)
  );

  // shared divider
  logic        divide_start;
  logic [23:0] dividend;
  logic [15:0] divisor;
  logic [23:0] quotient;
  logic        divide_done;
  logic        quotient_ready;

  divider #(.BITS(24), .DIVISOR_BITS(16)) divide (
      .clk, .rst_n,
      .start(divide_start),
      .dividend,
      .divisor,
      .quotient,
      .done(divide_done)
  );

  // done holds until the next start, so a result counts only once no new start is pending
  assign quotient_ready = divide_done && !divide_start;
  assign count_ready = count_done && !count_start;

  // A window of 2^log_window cycles at ratio N holds 2^log_window Tref / (N T)
  // edges, so the ring is fast when the count exceeds the window.
  logic [COUNT_BITS-1:0] window_cycles;
  logic                  fast;

  assign window_cycles = COUNT_BITS'(1) << log_window;
  assign fast = count > window_cycles;

  function automatic logic [15:0] ref_over(input logic [4:0] n);
    return 16'(32'h10000 / (n == 0 ? 32'd1 : 32'(n)));
  endfunction

  logic [2:0]         bit_index;
  logic [6:0]         result;
  logic               walking_up;
  logic [15:0]        period_low;
  logic [2:0]         counts_left;
  logic [15:0]        target;
  logic signed [17:0] error_units;
  logic [15:0]        error_magnitude;
  logic               error_negative;
  logic signed [9:0]  jumped;
  logic [6:0]         landed;
  logic [2:0]         wait_cycles;
  step_t              after_wait;

  // Relock bracket: the slowest band counted fast and the fastest counted slow.
  // A count is good to about one edge, which near 2 GHz is more than a band, so
  // the estimates can swing across the target; once the two bands are adjacent
  // the search stops on the fast one. With one band between them, the fast band
  // counted fast by a band or more (less would have ended the search on it), so
  // the band between is fast at fine 0 within that count's edge, and the slow
  // band above it bounds the target inside its fine range: the search takes it
  // without counting it. Near 4 GHz one edge is about 0.4 band, and a target at a
  // band's code 0 otherwise spends a third count there.
  logic               fast_seen;
  logic [6:0]         fast_max;
  logic               slow_seen;
  logic [6:0]         slow_min;
  logic               next_fast_seen;
  logic [6:0]         next_fast_max;
  logic               next_slow_seen;
  logic [6:0]         next_slow_min;
  logic               closed;
  logic [6:0]         bracket_band;
  logic [6:0]         bounded;

  assign error_negative = error_units < 0;
  assign error_magnitude = error_negative ? 16'(-error_units) : 16'(error_units);

  // Slower bands are numbered higher. A slow ring jumps one band past the
  // whole-band estimate, so that it lands on the fast side. Only a count can
  // show that the range runs out, so the jump is clamped.
  logic [7:0] whole_bands;
  logic       too_far;

  // A fast ring's estimate is rounded to the nearest band: landing slow by less
  // than half a band, the nearly-fast rule below takes the faster neighbour without
  // another count, so an estimate short by up to half a band costs no count either.
  logic [23:0] band_units;

  assign band_units = {4'd0, error_magnitude, 4'd0} + (error_negative ? 24'd0 : 24'(band_period >> 1));
  assign whole_bands = quotient[7:0];
  assign too_far = |quotient[23:8];
  assign jumped = error_negative ? $signed({3'b000, band}) - $signed({2'b00, whole_bands}) - 10'sd1
                                 : $signed({3'b000, band}) + $signed({2'b00, whole_bands});
  assign landed = too_far ? (error_negative ? 7'd0 : 7'd127)
                : jumped < 0 ? 7'd0
                : jumped > 10'sd127 ? 7'd127
                : jumped[6:0];

  assign busy = step != IDLE && step != FINISH && step != FAILED;

  assign next_fast_seen = fast_seen || !error_negative;
  assign next_fast_max = !error_negative && (!fast_seen || band > fast_max) ? band : fast_max;
  assign next_slow_seen = slow_seen || error_negative;
  assign next_slow_min = error_negative && (!slow_seen || band < slow_min) ? band : slow_min;
  assign closed = next_fast_seen && next_slow_seen && {1'b0, next_slow_min} <= {1'b0, next_fast_max} + 8'd2;
  // adjacent: the fast one; one band between: that band; counts that contradict
  // each other: the band just faster than the slow one
  assign bracket_band = next_slow_min == next_fast_max + 7'd1 ? next_fast_max : next_slow_min - 7'd1;
  // a jump stays strictly inside the bracket
  assign bounded = fast_seen && landed <= fast_max ? fast_max + 7'd1
                 : slow_seen && landed >= slow_min ? slow_min - 7'd1
                 : landed;

  // A band counted slow by less than 3/4 of the mean band step most likely has a
  // fast neighbour (the smallest carry step is 0.77 of the mean), so the relock
  // takes that neighbour without counting it. The count is good to one edge,
  // about 0.4 band near 4 GHz, so the neighbour can be slow at fine 0 after all.
  // Its code then sits at 0 and the band step moves one band faster within
  // eight cycles, which costs less than the 140 cycles of another count.
  logic        nearly_fast;
  logic [23:0] slow_bound;

  assign slow_bound = 24'({error_magnitude, 7'd0});
  assign nearly_fast = error_negative && band != 7'd0
                    && slow_bound < 24'(band_period) * 24'd6
                    && !(slow_seen && slow_min < band);

  task automatic begin_count(input logic [6:0] where, input logic [3:0] size);
    band <= where;
    log_window <= size;
    count_start <= 1'b1;
  endtask

  task automatic begin_divide(input logic [23:0] top, input logic [15:0] bottom);
    dividend <= top;
    divisor <= bottom == 0 ? 16'd1 : bottom;
    divide_start <= 1'b1;
  endtask

  task automatic finish(input logic failed);
    if (failed)
      step <= FAILED;
    else
      step <= FINISH;
    done <= !failed;
    fail <= failed;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      band <= 7'd0;
      count_ratio <= 5'd16;
      count_start <= 1'b0;
      log_window <= 4'd4;
      divide_start <= 1'b0;
      dividend <= '0;
      divisor <= 16'd1;
      bit_index <= 3'd6;
      result <= 7'd0;
      walking_up <= 1'b0;
      period_low <= '0;
      band_period <= '0;
      calibrated <= 1'b0;
      counts_left <= '0;
      target <= '0;
      error_units <= '0;
      moves <= '0;
      wait_cycles <= '0;
      after_wait <= IDLE;
      done <= 1'b0;
      fail <= 1'b0;
      fast_seen <= 1'b0;
      fast_max <= 7'd0;
      slow_seen <= 1'b0;
      slow_min <= 7'd127;
    end else begin
      count_start <= 1'b0;
      divide_start <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;

      if (start_search) begin
        // the counter takes a new ratio at its terminal count, up to two
        // reference cycles at the slowest bands, so the first count waits
        result <= 7'd0;
        bit_index <= 3'd6;
        moves <= '0;
        wait_cycles <= 3'd4;
        step <= RATIO_WAIT;
        if (!calibrated) begin
          after_wait <= CAL_LOW_COUNT;
          count_ratio <= 5'd8;
          band <= CAL_LOW;
          log_window <= CAL_WINDOW;
        end else begin
          after_wait <= BINARY;
          count_ratio <= ratio;
          band <= 7'd64;
          log_window <= 4'd4;
        end
      end else if (start_relock) begin
        step <= FINE_OFFSET;
        count_ratio <= ratio;
        band <= locked_band;
        target <= ref_over(ratio);
        counts_left <= 3'(RELOCK_COUNTS);
        moves <= '0;
        fast_seen <= 1'b0;
        slow_seen <= 1'b0;
        begin_divide(24'(band_period) * 24'(locked_fine), 16'(width == 0 ? WIDTH_GUESS : width));
      end else begin
        case (step)
          RATIO_WAIT: begin
            wait_cycles <= wait_cycles - 1'b1;
            if (wait_cycles == 0) begin
              count_start <= 1'b1;
              step <= after_wait;
            end
          end

          // period per band: 2^21 / count at ratio 8 over 256 cycles
          CAL_LOW_COUNT: if (count_ready) begin
            begin_divide(24'h200000, 16'(count));
            begin_count(CAL_HIGH, CAL_WINDOW);
            step <= CAL_HIGH_COUNT;
          end

          CAL_HIGH_COUNT: begin
            if (quotient_ready)
              period_low <= quotient[15:0];
            if (count_ready) begin
              begin_divide(24'h200000, 16'(count));
              count_ratio <= ratio;
              step <= CAL_HIGH_PERIOD;
            end
          end

          // the division outlasts the ratio's settling
          CAL_HIGH_PERIOD: if (quotient_ready) begin
            band_period <= (quotient[15:0] - period_low) >> 2;
            calibrated <= 1'b1;
            begin_count(7'd64, 4'd4);
            step <= BINARY;
          end

          // windows of 16, 16, 32, 32, 64, 64 and 128 cycles from the top bit down
          BINARY: if (count_ready) begin
            if (bit_index != 0) begin
              if (fast)
                result <= band;
              bit_index <= bit_index - 1'b1;
              begin_count((fast ? band : result) | (7'd1 << (bit_index - 1'b1)),
                          4'd4 + 4'((3'd7 - bit_index) >> 1));
            end else if (fast) begin
              // the last trial is fast: look one band slower
              result <= band;
              walking_up <= 1'b1;
              step <= WALK;
              if (band == 7'd127)
                finish(1'b1);
              else
                begin_count(band + 1'b1, FINAL_WINDOW);
            end else begin
              // the last trial is slow: look one band faster
              walking_up <= 1'b0;
              step <= WALK;
              begin_count(result, FINAL_WINDOW);
            end
          end

          // walk to the slowest band whose count exceeds the window
          WALK: if (count_ready) begin
            if (walking_up && fast) begin
              result <= band;
              moves <= moves + 1'b1;
              if (band == 7'd127)
                finish(1'b1);
              else
                begin_count(band + 1'b1, FINAL_WINDOW);
            end else if (walking_up) begin
              band <= result;
              finish(1'b0);
            end else if (fast) begin
              finish(1'b0);
            end else if (band == 7'd0) begin
              finish(1'b1);
            end else begin
              moves <= moves + 1'b1;
              begin_count(band - 1'b1, FINAL_WINDOW);
            end
          end

          // the locked band at fine 0 is faster than the lock by the fine offset
          FINE_OFFSET: if (quotient_ready) begin
            error_units <= 18'(target) - 18'(ref_over(locked_ratio)) + 18'(quotient[19:4]);
            step <= PREDICT;
          end

          PREDICT: begin
            begin_divide(band_units, band_period);
            step <= PREDICT_JUMP;
          end

          PREDICT_JUMP: if (quotient_ready) begin
            begin_count(landed, FINAL_WINDOW);
            counts_left <= counts_left - 1'b1;
            step <= CHECK_COUNT;
          end

          // period at this band: 2^23 / (N count)
          CHECK_COUNT: if (count_ready) begin
            begin_divide(24'h800000, 16'(count) * 16'(ratio));
            step <= CHECK_PERIOD;
          end

          CHECK_PERIOD: if (quotient_ready) begin
            error_units <= 18'(target) - 18'(quotient[15:0]);
            step <= DECIDE;
          end

          // fast by less than a band is done; so is a closed bracket; otherwise
          // jump by the count's estimate, inside the bracket
          DECIDE: begin
            fast_seen <= next_fast_seen;
            fast_max <= next_fast_max;
            slow_seen <= next_slow_seen;
            slow_min <= next_slow_min;
            if (!error_negative && {error_magnitude, 4'd0} < {4'd0, band_period})
              finish(1'b0);
            else if (!error_negative && band == 7'd127)
              finish(1'b1);
            else if (error_negative && band == 7'd0)
              finish(1'b1);
            else if (closed) begin
              if (bracket_band != band)
                moves <= moves + 1'b1;
              band <= bracket_band;
              finish(1'b0);
            end else if (nearly_fast) begin
              moves <= moves + 1'b1;
              band <= band - 1'b1;
              finish(1'b0);
            end else if (counts_left == 0) begin
              // out of counts: the slowest band counted fast, if any
              if (next_fast_seen && next_fast_max != band) begin
                moves <= moves + 1'b1;
                band <= next_fast_max;
              end
              finish(1'b0);
            end else begin
              begin_divide(band_units, band_period);
              step <= JUMP;
            end
          end

          JUMP: if (quotient_ready) begin
            moves <= moves + 1'b1;
            begin_count(bounded, FINAL_WINDOW);
            counts_left <= counts_left - 1'b1;
            step <= CHECK_COUNT;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
