`timescale 1ps/1ps

// Restart codes of band steps in lock, from learned widths both ways, and the clear
module tb_band_step;
  import kolmad_pkg::*;

  `include "common.svh"

  logic       active;
  logic       locked;
  logic       clear;
  logic       slow_gear;
  logic       ring_slow;
  logic [5:0] code_in;
  logic       step;
  logic       slower;
  logic       step_fail;
  logic [5:0] restart_code;
  logic [5:0] width;

  band_step stepper (
      .clk(refc), .rst_n, .active, .locked, .clear, .code(code_in), .bb, .slow(slow_gear),
      .band(7'd40), .step, .slower, .restart_code, .fail(step_fail), .width
  );

  function automatic logic detector(input int k);
    return ring_slow;
  endfunction

  // Hold the code at a rail with the detector pushing it there until the band steps.
  task automatic rail(input logic at_top, input int expected, input string where);
    int waited;
    code_in = at_top ? 6'd63 : 6'd0;
    ring_slow = !at_top;
    waited = 0;
    while (step !== 1'b1 && waited < 24) begin
      wait_edges(1);
      waited++;
    end
    if (step !== 1'b1)
      fail_check($sformatf("%s: no band step", where));
    else if (slower !== at_top || restart_code !== 6'(expected))
      fail_check($sformatf("%s: slower %b restart %0d, expected %b and %0d", where, slower, restart_code,
                           at_top, expected));
    code_in = 6'd30;
    ring_slow = 1'b0;
    slow_gear = 1'b0;
    wait_edges(2);
  endtask

  // The fast gear hands over at the given code.
  task automatic hand_over(input int code, input int expected, input string where);
    code_in = 6'(code);
    slow_gear = 1'b1;
    wait_edges(2);
    if (width !== 6'(expected))
      fail_check($sformatf("%s: width %0d, expected %0d", where, width, expected));
  endtask

  initial begin
    active = 1'b1;
    locked = 1'b1;
    clear = 1'b0;
    slow_gear = 1'b1;
    ring_slow = 1'b0;
    code_in = 6'd30;
    wait_edges(4);

    rail(1'b0, 0, "first step, no width");
    hand_over(53, 53, "learned toward a faster band");
    // 53 x 45 / 64, rounded down
    rail(1'b0, 37, "faster from 53");
    hand_over(16, 16, "learned toward a faster band");
    // 63 less 16 x 91 / 64 rounded up
    rail(1'b1, 40, "slower from 16");
    hand_over(26, 37, "learned toward a slower band");
    rail(1'b1, 10, "slower from 37");
    hand_over(5, 58, "learned toward a slower band");
    rail(1'b1, 0, "slower from 58, past code 0");
    hand_over(40, 23, "learned toward a slower band");

    // out of lock the code restarts at 0 and the width stays
    locked = 1'b0;
    rail(1'b0, 0, "faster out of lock");
    hand_over(12, 23, "after a step out of lock");

    @(posedge refc);
    #10 clear = 1'b1;
    wait_edges(1);
    clear = 1'b0;
    if (width !== 6'd0)
      fail_check($sformatf("width %0d after the clear", width));
    locked = 1'b1;
    rail(1'b1, 0, "slower after the clear");
    finish_test("tb_band_step");
  end

endmodule
