`timescale 1ps/1ps

// Divider against integer division, its latency, and a zero divisor
module tb_divider;

  `include "common.svh"

  function automatic logic detector(input int k);
    return 1'b0;
  endfunction

  logic        start;
  logic [23:0] dividend;
  logic [15:0] divisor;
  logic [23:0] quotient;
  logic        done;

  divider #(.BITS(24), .DIVISOR_BITS(16), .STEP(4)) dut (
      .clk(refc), .rst_n, .start, .dividend, .divisor, .quotient, .done
  );

  task automatic divide(input logic [23:0] top, input logic [15:0] bottom, input logic [23:0] expected);
    int cycles;
    @(posedge refc);
    #10;
    dividend = top;
    divisor = bottom;
    start = 1'b1;
    wait_edges(1);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < 40) begin
      wait_edges(1);
      cycles++;
    end
    if (quotient !== expected || cycles != 6)
      fail_check($sformatf("%0d / %0d: quotient %0d after %0d cycles, expected %0d after 6",
                           top, bottom, quotient, cycles, expected));
  endtask

  initial begin
    start = 1'b0;
    dividend = '0;
    divisor = 16'd1;
    wait (rst_n === 1'b1);
    wait_edges(2);

    // the relock's period and jump, and the calibration's count
    divide(24'h800000, 16'd2096, 24'd4002);
    divide(24'd52000, 16'd1392, 24'd37);
    divide(24'h200000, 16'd215, 24'd9754);
    divide(24'hffffff, 16'hffff, 24'd256);
    divide(24'd1, 16'd2, 24'd0);
    divide(24'hffffff, 16'd1, 24'hffffff);
    divide(24'd12345, 16'd0, 24'hffffff);

    finish_test("tb_divider");
  end

endmodule
