`timescale 1ps/1ps

// Decision-to-code latency through kolmad_ctrl, in the fast and the slow gear
module tb_latency;
  import kolmad_pkg::*;

  `include "common.svh"

  kolmad_ctrl dut (
      .clk(refc), .rst_n, .bb, .capt, .div, .addr, .wdata, .we, .rdata,
      .band, .fine, .ndiv, .inj_en, .gear, .lock, .fail
  );

  int release_edge;
  int pattern;

  // Before the release every decision says "slow", which the loop must ignore.
  function automatic logic detector(input int k);
    if (release_edge == 0 || k < release_edge)
      return 1'b1;
    case (pattern)
      0: return !(k < release_edge + 8 || k >= release_edge + 16);
      1: return k >= release_edge + 4;
      2: return k >= release_edge + 6;
      default: return k < release_edge + 6;
    endcase
  endfunction

  function automatic int step_code(input int accumulator, input logic down, input int size);
    if (down)
      return accumulator < size ? 0 : accumulator - size;
    return accumulator + size > 16383 ? 16383 : accumulator + size;
  endfunction

  // Code after edge e when the decision of edge k is applied at edge k + latency
  function automatic int predicted(input int start, input int size, input int latency, input int e);
    int accumulator;
    accumulator = start * 256;
    for (int t = release_edge + 1; t <= e; t++)
      if (t - latency >= release_edge)
        accumulator = step_code(accumulator, decision[t - latency], size);
    return accumulator / 256;
  endfunction

  task automatic check_run(input int start, input int size, input int count);
    for (int e = release_edge - 2; e <= release_edge; e++)
      if (code_after[e] !== 6'(start))
        fail_check($sformatf("code %0d at edge %0d before the release, expected %0d",
                             code_after[e], e, start));
    for (int e = release_edge + 1; e <= release_edge + count; e++)
      if (code_after[e] !== 6'(predicted(start, size, 1, e)))
        fail_check($sformatf("code %0d after edge %0d, expected %0d",
                             code_after[e], e, predicted(start, size, 1, e)));
  endtask

  // The code must step down at edge turn + 1, and the same decisions applied
  // one edge later must not, so the case tells one cycle from two.
  task automatic check_turn(input int start, input int size, input int turn);
    if (code_after[turn + 1] !== code_after[turn] - 6'd1)
      fail_check($sformatf("code went from %0d to %0d at edge %0d, expected a step down",
                           code_after[turn], code_after[turn + 1], turn + 1));
    if (predicted(start, size, 2, turn + 1) == predicted(start, size, 1, turn + 1))
      fail_check("the latency case cannot tell one cycle from two");
  endtask

  task automatic saturate(input int which, input int start, input int end_code);
    pattern = which;
    release_edge = 0;
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'(start));
    write_register(ADDR_CTRL, 16'h0001 | (16'(GEAR_FAST) << CTRL_GEAR_LSB));
    wait_edges(3);
    release_edge = edge_count + 2;
    write_register(ADDR_FINE_OVR, 16'(start));
    wait_edges(12);
    check_run(start, 160, 10);
    if (code_after[release_edge + 6] !== 6'(end_code) || code_after[release_edge + 7] !== 6'(end_code))
      fail_check($sformatf("codes %0d and %0d at the end of the range, expected %0d",
                           code_after[release_edge + 6], code_after[release_edge + 7], end_code));
  endtask

  logic [15:0] value;

  initial begin
    release_edge = 0;
    pattern = 0;
    bb = 1'b1;
    wait (rst_n === 1'b1);
    // The band override skips the start-up wait and the band search, so the
    // cases below start the fine loop at once.
    write_register(ADDR_BAND_OVR, 16'h8000 | 16'd40);

    // Fast gear from code 20
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'd20);
    write_register(ADDR_CTRL, 16'h0001 | (16'(GEAR_FAST) << CTRL_GEAR_LSB));
    wait_edges(4);
    release_edge = edge_count + 2;
    write_register(ADDR_FINE_OVR, 16'd20);
    if (edge_count != release_edge)
      fail_check("release write landed on the wrong edge");
    wait_edges(24);
    check_run(20, 160, 22);
    // Known answer: eight fast decisions from 20.0 reach 25.0, and the first slow one gives 24.
    if (code_after[release_edge + 8] !== 6'd25 || code_after[release_edge + 9] !== 6'd24)
      fail_check($sformatf("fast gear: codes %0d then %0d, expected 25 then 24",
                           code_after[release_edge + 8], code_after[release_edge + 9]));
    check_turn(20, 160, release_edge + 8);

    // Slow gear from code 30: four up decisions, then the fifth down crosses below 30.
    pattern = 1;
    release_edge = 0;
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'd30);
    write_register(ADDR_CTRL, 16'h0001 | (16'(GEAR_SLOW) << CTRL_GEAR_LSB));
    wait_edges(3);
    release_edge = edge_count + 2;
    write_register(ADDR_FINE_OVR, 16'd30);
    wait_edges(16);
    check_run(30, 4, 14);
    if (code_after[release_edge + 8] !== 6'd30 || code_after[release_edge + 9] !== 6'd29)
      fail_check($sformatf("slow gear: codes %0d then %0d, expected 30 then 29",
                           code_after[release_edge + 8], code_after[release_edge + 9]));
    check_turn(30, 4, release_edge + 8);

    // Saturation at both ends: 62 up to 63 + 255/256 and back, 1 down to 0 and back
    saturate(2, 62, 63);
    saturate(3, 1, 0);

    // rdata holds the code from before the edge that sampled the address.
    read_register(ADDR_CODES, value);
    if (value[13:8] !== code_after[edge_count - 1] || value[6:0] !== 7'd40)
      fail_check("CODES does not read back the fine code");

    finish_test("tb_latency");
  end

endmodule
