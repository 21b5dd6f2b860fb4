`timescale 1ps/1ps

// Counts rising edges of the divided ring clock over a window of refc cycles.
// The div domain holds only a Gray counter, which reaches refc through two
// flops, so a sample taken while it moves is off by one count at most. A start
// pulse waits SETTLE_CYCLES for the new band or ratio, then counts over 2^log_window
// cycles, and done rises with the count.
module div_counter
  import kolmad_pkg::*;
#(
    parameter int BITS = 11
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            div,
    input  logic            start,
    input  logic [3:0]      log_window,
    output logic [BITS-1:0] count,
    output logic            done
);

  // div domain
  logic [BITS-1:0] binary;
  logic [BITS-1:0] gray;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // refc domain
  logic [BITS-1:0] gray_meta;
  logic [BITS-1:0] gray_sync;
  logic [BITS-1:0] sampled;
  logic [BITS-1:0] opened;
  logic [9:0]      cycles;
  logic            settling;
  logic            counting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary: each bit is the parity of the Gray bits above and at it
  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : to_binary
    assign sampled[bit_index] = ^(gray_sync >> bit_index);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      opened <= '0;
      cycles <= '0;
      settling <= 1'b0;
      counting <= 1'b0;
      count <= '0;
      done <= 1'b0;
    end else if (start) begin
      cycles <= 10'(SETTLE_CYCLES - 1);
      settling <= 1'b1;
      counting <= 1'b0;
      done <= 1'b0;
    end else if (settling) begin
      if (cycles == 0) begin
        settling <= 1'b0;
        counting <= 1'b1;
        opened <= sampled;
        cycles <= 10'((1 << log_window) - 1);
      end else begin
        cycles <= cycles - 1'b1;
      end
    end else if (counting) begin
      if (cycles == 0) begin
        counting <= 1'b0;
        count <= sampled - opened;
        done <= 1'b1;
      end else begin
        cycles <= cycles - 1'b1;
      end
    end
  end

endmodule
