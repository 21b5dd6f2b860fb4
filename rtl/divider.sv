`timescale 1ps/1ps

// Unsigned restoring divider, STEP quotient bits a cycle. A start pulse loads
// the operands, and done rises with the quotient BITS/STEP cycles later and holds
// until the next start. A zero divisor gives an all-ones quotient. The relock
// runs up to six divisions back to back, so the four bits a cycle save it about
// 100 reference cycles against one bit; four 17-bit subtractions in series fit
// the 4 ns cycle with room.
module divider #(
    parameter int BITS = 24,
    parameter int DIVISOR_BITS = 16,
    parameter int STEP = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [BITS-1:0]         dividend,
    input  logic [DIVISOR_BITS-1:0] divisor,
    output logic [BITS-1:0]         quotient,
    output logic                    done
);

  localparam int CYCLES = (BITS + STEP - 1) / STEP;
  localparam int WIDE = CYCLES * STEP;

  logic [WIDE-1:0]           shifted;
  logic [DIVISOR_BITS-1:0]   remainder;
  logic [DIVISOR_BITS-1:0]   held;
  logic [$clog2(CYCLES+1)-1:0] left;
  logic [STEP-1:0]           bits;

  // STEP restoring steps in one cycle, most significant first
  logic [DIVISOR_BITS-1:0] partial [0:STEP];
  logic [DIVISOR_BITS:0]   trial [0:STEP-1];
  logic [DIVISOR_BITS:0]   difference [0:STEP-1];

  assign partial[0] = remainder;

  for (genvar i = 0; i < STEP; i++) begin : stage
    assign trial[i] = {partial[i], shifted[WIDE-1-i]};
    assign difference[i] = trial[i] - {1'b0, held};
    assign bits[STEP-1-i] = !difference[i][DIVISOR_BITS];
    assign partial[i+1] = bits[STEP-1-i] ? difference[i][DIVISOR_BITS-1:0] : trial[i][DIVISOR_BITS-1:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifted <= '0;
      remainder <= '0;
      held <= '0;
      left <= '0;
      quotient <= '0;
      done <= 1'b0;
    end else if (start) begin
      shifted <= WIDE'(dividend);
      remainder <= '0;
      held <= divisor;
      left <= ($clog2(CYCLES+1))'(CYCLES);
      done <= 1'b0;
    end else if (left != 0) begin
      left <= left - 1'b1;
      shifted <= shifted << STEP;
      remainder <= partial[STEP];
      quotient <= BITS'({quotient, bits});
      if (left == 1)
        done <= 1'b1;
    end
  end

endmodule
