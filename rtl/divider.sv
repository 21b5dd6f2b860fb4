`timescale 1ps/1ps

// Unsigned restoring divider, one quotient bit a cycle. A start pulse loads the
// operands, and done rises with the quotient BITS cycles later and holds until the
// next start. A zero divisor gives an all-ones quotient.
module divider #(
    parameter int BITS = 24,
    parameter int DIVISOR_BITS = 16
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [BITS-1:0]         dividend,
    input  logic [DIVISOR_BITS-1:0] divisor,
    output logic [BITS-1:0]         quotient,
    output logic                    done
);

  logic [BITS-1:0]         shifted;
  logic [DIVISOR_BITS:0]   remainder;
  logic [DIVISOR_BITS-1:0] held;
  logic [$clog2(BITS+1)-1:0] left;
  logic [DIVISOR_BITS:0]   trial;
  logic [DIVISOR_BITS:0]   difference;

  assign trial = {remainder[DIVISOR_BITS-1:0], shifted[BITS-1]};
  assign difference = trial - {1'b0, held};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifted <= '0;
      remainder <= '0;
      held <= '0;
      left <= '0;
      quotient <= '0;
      done <= 1'b0;
    end else if (start) begin
      shifted <= dividend;
      remainder <= '0;
      held <= divisor;
      left <= ($clog2(BITS+1))'(BITS);
      done <= 1'b0;
    end else if (left != 0) begin
      left <= left - 1'b1;
      shifted <= {shifted[BITS-2:0], 1'b0};
      if (!difference[DIVISOR_BITS]) begin
        remainder <= difference;
        quotient <= {quotient[BITS-2:0], 1'b1};
      end else begin
        remainder <= trial;
        quotient <= {quotient[BITS-2:0], 1'b0};
      end
      if (left == 1)
        done <= 1'b1;
    end
  end

endmodule
