`timescale 1ps/1ps

// Lock is declared after 64 cycles in the slow gear that hold at least 16 sign
// changes of the detector and a capture flag in every cycle. It is lost when the
// code runs more than four codes one way without a sign change, or when an
// injection is missed. Lock is never shown while freeze or FINE_OVR is set.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       running,
    input  logic       slow,
    input  logic       capt,
    input  logic       flip,
    input  logic       hold,
    input  logic       clear,
    input  logic [5:0] code,
    output logic       lock,
    output logic       lost
);

  logic       qualified;
  logic [5:0] cycles;
  logic [4:0] flips;
  logic [4:0] flips_now;
  logic [5:0] anchor;
  logic [6:0] travel;

  assign qualified = running && slow && !hold && !clear;
  assign flips_now = flips == 5'd31 ? flips : flips + {4'd0, flip};
  assign travel = code > anchor ? 7'(code - anchor) : 7'(anchor - code);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles <= '0;
      flips <= '0;
      lock <= 1'b0;
      lost <= 1'b0;
      anchor <= '0;
    end else begin
      lost <= 1'b0;
      if (flip)
        anchor <= code;

      if (!qualified) begin
        cycles <= '0;
        flips <= '0;
        lock <= 1'b0;
        anchor <= code;
      end else if (lock) begin
        if (!capt || (!flip && travel > 7'd4)) begin
          lock <= 1'b0;
          lost <= 1'b1;
          cycles <= '0;
          flips <= '0;
        end
      end else if (!capt) begin
        cycles <= '0;
        flips <= '0;
      end else begin
        cycles <= cycles + 1'b1;
        flips <= flips_now;
        if (cycles == 6'd63) begin
          lock <= flips_now >= 5'd16;
          flips <= '0;
        end
      end
    end
  end

endmodule
