`timescale 1ps/1ps

// Two-gear integrator of the fine code, clocked by refc. Every decision of the
// detector moves a 6.8 fixed-point accumulator by 5/8 of a code in the fast gear
// or 1/64 in the slow gear (bb high means the ring is slow, so the code goes
// down), and the bank gets the integer part. The decision of reference edge k is
// read at edge k+1 and shows on the code at that same edge. In the automatic gear
// the fourth sign change of the detector moves to the slow gear and parks the
// accumulator half a slow step from the code boundary nearest the middle of the
// fast gear's last swing, so the code dithers at once, even when the decision
// at the change was a noisy one.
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
  localparam logic [13:0] TOP = 14'h3fff;

  logic [13:0] accumulator;
  logic        slow_auto;
  logic [1:0]  changes;
  logic        last_bb;
  logic        have_last;
  logic [13:0] turn;
  logic [14:0] swing;
  logic [6:0]  boundary;
  logic [13:0] park;

  logic [13:0] step;
  logic [13:0] moved;
  logic        sign_change;
  logic        shift;

  assign slow = gear_force == GEAR_SLOW || (gear_force != GEAR_FAST && slow_auto);
  assign step = slow ? SLOW_STEP : FAST_STEP;
  assign sign_change = have_last && bb != last_bb;
  assign shift = gear_force != GEAR_FAST && gear_force != GEAR_SLOW && !slow_auto
                 && sign_change && changes == 2'd3;

  // The accumulator at a sign change is a turning point of the fast gear's swing;
  // the lock point lies between the last two, so the slow gear starts at the code
  // boundary nearest their middle, on the side of this decision.
  assign swing = {1'b0, accumulator} + {1'b0, turn};
  assign boundary = 7'((swing + 15'd256) >> 9);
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
      last_bb <= 1'b0;
      have_last <= 1'b0;
      flip <= 1'b0;
      turn <= {RESET_CODE, 8'd0};
    end else if (load) begin
      accumulator <= {load_code, 8'd0};
      slow_auto <= 1'b0;
      changes <= 2'd0;
      have_last <= 1'b0;
      flip <= 1'b0;
      turn <= {load_code, 8'd0};
    end else if (freeze) begin
      flip <= 1'b0;
    end else begin
      last_bb <= bb;
      have_last <= 1'b1;
      flip <= sign_change;

      if (sign_change)
        turn <= accumulator;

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
    end
  end

  assign code = accumulator[13:8];

endmodule
