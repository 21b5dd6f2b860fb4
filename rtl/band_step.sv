`timescale 1ps/1ps

// Band steps when the fine code runs out of range. Without lock, a code held at
// a rail by the detector for 8 cycles running steps the band at that end (faster
// at code 0, slower at 63) and restarts the fine code at 0, the fast side. In
// lock, a code pushed against a rail for 16 cycles running steps the band and
// restarts the code on the fast side of the learned width, the last band step in
// fine codes, so that the reference lands late. A loop locked at a rail, whose
// decisions still change sign there, does not step. The first step in lock has no
// width yet, so it restarts at code 0, and every step in lock learns the width
// from the code the fast gear settles on.
module band_step
  import kolmad_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       locked,
    input  logic       clear,
    input  logic [5:0] code,
    input  logic       bb,
    input  logic       slow,
    input  logic [6:0] band,
    output logic       step,
    output logic       slower,
    output logic [5:0] restart_code,
    output logic       fail,
    output logic [5:0] width
);

  // Carry steps spread by up to 1.42 (at twice the wire load, 1.34 at 1x), so the
  // width is scaled by 45/64 toward a faster band and by 91/64 toward a slower one,
  // which puts the restart on the fast side of any step within that spread.
  localparam logic [6:0] SHRINK = 7'd45;
  localparam logic [6:0] STRETCH = 7'd91;

  logic [4:0] held;
  logic       at_top;
  logic       at_bottom;
  logic       pushed;
  logic       railed;
  logic       learning;
  logic       learn_slower;
  logic       was_slow;
  logic [6:0] stretched;
  logic [5:0] faster_code;
  logic [5:0] slower_code;

  assign at_top = code == 6'd63;
  assign at_bottom = code == 6'd0;

  // bb high means the ring is slow, which pushes the code down
  assign pushed = (at_bottom && bb) || (at_top && !bb);
  assign railed = pushed && held == 5'(locked ? RAIL_CYCLES_LOCK - 1 : RAIL_CYCLES_ACQUIRE - 1);

  // restart codes in lock, rounded toward the fast side
  assign faster_code = 6'((13'(width) * 13'(SHRINK)) >> 6);
  assign stretched = 7'((13'(width) * 13'(STRETCH) + 13'd63) >> 6);
  assign slower_code = stretched >= 7'd63 ? 6'd0 : 6'(7'd63 - stretched);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      step <= 1'b0;
      slower <= 1'b0;
      restart_code <= '0;
      fail <= 1'b0;
      width <= '0;
      learning <= 1'b0;
      learn_slower <= 1'b0;
      was_slow <= 1'b0;
    end else begin
      step <= 1'b0;
      fail <= 1'b0;
      was_slow <= slow;

      if (!active) begin
        held <= '0;
        learning <= 1'b0;
      end else if (railed) begin
        held <= '0;
        if (at_top ? band == 7'd127 : band == 7'd0) begin
          fail <= 1'b1;
        end else begin
          step <= 1'b1;
          slower <= at_top;
          if (locked && width != 0)
            restart_code <= at_top ? slower_code : faster_code;
          else
            restart_code <= 6'd0;
          learning <= locked;
          learn_slower <= at_top;
        end
      end else if (pushed) begin
        held <= held + 1'b1;
      end else begin
        held <= '0;
      end

      // width from the code on which the fast gear hands over after a step in lock
      if (active && learning && slow && !was_slow) begin
        learning <= 1'b0;
        width <= learn_slower ? 6'd63 - code : code;
      end

      // a new ratio or a restart moves the loop to another band
      if (clear) begin
        learning <= 1'b0;
        width <= '0;
      end
    end
  end

endmodule
