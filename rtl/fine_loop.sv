`timescale 1ps/1ps

// Two-gear integrator of the fine code, clocked by refc. Every decision of the
// detector moves a 6.8 fixed-point accumulator by 5/8 of a code in the fast gear
// or 1/64 in the slow gear (bb high means the ring is slow, so the code goes
// down), and the bank gets the integer part. The decision of reference edge k is
// read at edge k+1 and shows on the code at that same edge. In the automatic gear
// the fourth sign change of the detector moves to the slow gear, once the last
// three turning points of the fast gear's swing span a code and a quarter (or the code
// sits at a rail), and parks the accumulator half a slow step from the code
// boundary nearest the middle of that swing. The automatic slow gear starts at
// 1/8 of a code and halves its step at every fourth sign change down to 1/64, so
// a park a code off the lock point is walked back in about ten decisions.
module fine_loop
  import kolmad_pkg::*;
#(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       freeze,
    input  logic [1:0] gear_force,
    output logic [5:0] code,
    output logic       slow,
    output logic       flip
);

  localparam logic [13:0] FAST_STEP = 14'd160;
  localparam logic [13:0] SLOW_STEP = 14'd4;
  localparam logic [13:0] SETTLE_STEP = 14'd32;
  localparam logic [13:0] TOP = 14'h3fff;

  logic [13:0] accumulator;
  logic        slow_auto;
  logic [1:0]  changes;
  logic [3:0]  settle_changes;
  logic        last_bb;
  logic        have_last;
  logic [13:0] turn_last;
  logic [13:0] turn_before;
  logic [13:0] high_turn;
  logic [13:0] low_turn;
  logic [13:0] top;
  logic [13:0] bottom;
  logic [14:0] swing;
  logic [6:0]  boundary;
  logic [13:0] park;

  logic [13:0] step;
  logic [13:0] moved;
  logic        sign_change;
  logic        wide_swing;
  logic        shift;

  assign slow = gear_force == GEAR_SLOW || (gear_force != GEAR_FAST && slow_auto);
  // The forced slow gear steps 1/64 from its first decision; the automatic one
  // halves 1/8 at every fourth sign change, down to 1/64 from the twelfth.
  assign step = gear_force == GEAR_SLOW ? SLOW_STEP
              : slow ? SETTLE_STEP >> settle_changes[3:2]
              : FAST_STEP;
  assign sign_change = have_last && bb != last_bb;
  assign shift = gear_force != GEAR_FAST && gear_force != GEAR_SLOW && !slow_auto
                 && sign_change && changes == 2'd3 && wide_swing;

  // The accumulator at a sign change is a turning point of the fast gear's swing,
  // and the lock point lies between the highest and the lowest of the last three
  // (this one and the two before). A noisy decision a code from the lock point
  // adds a turn inside that span (at ff, two such at N = 13 put the last two turns
  // both a code low), so the slow gear starts at the code boundary nearest the
  // middle of the span, on the side of this decision. Three and not all: the first
  // sign change after a load can be the last decision of the old code.
  assign high_turn = turn_last > turn_before ? turn_last : turn_before;
  assign low_turn = turn_last < turn_before ? turn_last : turn_before;
  // Read at the fourth sign change alone, when the last two turns are both set.
  assign top = high_turn > accumulator ? high_turn : accumulator;
  assign bottom = low_turn < accumulator ? low_turn : accumulator;
  assign swing = {1'b0, top} + {1'b0, bottom};
  // Sign changes that all fall within less than a code and a quarter are noise a
  // code or more from the lock point (at ff, N = 8, four at codes 24 and 25 with the
  // lock point near 26.3), and the fast gear goes on until its swing brackets the
  // lock point. With the decision read a cycle late its own swing is two steps up
  // and two down (a code and a quarter) or three and three, and without noise the
  // first can repeat for ever (ss, N = 16, on transistors), so it must hand over.
  // A park a code off is walked back by the slow gear's first, larger steps. At a
  // rail the swing cannot span a code, and the lock point is at the rail.
  assign wide_swing = top - bottom >= 14'd320 || accumulator[13:8] == 6'd0
                        || accumulator[13:8] == 6'd63;
  // 16 bits: two turns near the top rail add up past 15 bits with the rounding
  assign boundary = 7'(({1'b0, swing} + 16'd256) >> 9);
  always_comb begin
    if (boundary == 7'd0)
      park = {6'd0, 8'd2};
    else if (boundary == 7'd64)
      park = {6'd63, 8'd254};
    else
      park = bb ? {boundary[5:0], 8'd2} : {6'(boundary - 7'd1), 8'd254};
  end

  // Saturating step
  always_comb begin
    if (bb)
      moved = accumulator < step ? 14'd0 : accumulator - step;
    else
      moved = TOP - accumulator < step ? TOP : accumulator + step;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {RESET_CODE, 8'd0};
      slow_auto <= 1'b0;
      changes <= 2'd0;
      settle_changes <= '0;
      last_bb <= 1'b0;
      have_last <= 1'b0;
      flip <= 1'b0;
      turn_last <= '0;
      turn_before <= '0;
    end else if (load) begin
      accumulator <= {load_code, 8'd0};
      slow_auto <= 1'b0;
      changes <= 2'd0;
      settle_changes <= '0;
      have_last <= 1'b0;
      flip <= 1'b0;
    end else if (freeze) begin
      flip <= 1'b0;
    end else begin
      last_bb <= bb;
      have_last <= 1'b1;
      flip <= sign_change;

      if (sign_change && !slow_auto) begin
        turn_before <= turn_last;
        turn_last <= accumulator;
      end

      // Gear change. The next decision read was made before this step, so it
      // usually repeats this one. We park half a slow step from the boundary on
      // the side this decision moves to (above it after a down decision, below
      // it after an up decision), so that a repeat moves the code.
      if (shift) begin
        slow_auto <= 1'b1;
        accumulator <= park;
      end else begin
        accumulator <= moved;
      end

      if (sign_change && !slow_auto && changes != 2'd3)
        changes <= changes + 2'd1;

      if (sign_change && slow_auto && settle_changes != 4'd12)
        settle_changes <= settle_changes + 4'd1;
    end
  end

  assign code = accumulator[13:8];

endmodule
