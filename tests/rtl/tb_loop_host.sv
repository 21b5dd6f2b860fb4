`timescale 1ps/1ps

// loop_host as ngspice drives it: presets from reset, inj_en at edge 1, release at RELEASE
module tb_loop_host;

  `include "common.svh"

  function automatic logic detector(input int k);
    return 1'b0;
  endfunction

  logic [3:0]  in_first;
  logic [3:0]  in_second;
  logic [20:0] out_first;
  logic [20:0] out_second;
  logic        bb_first;
  logic        bb_second;
  logic [5:0]  fine_first [0:MAX_EDGES];
  logic [5:0]  fine_second [0:MAX_EDGES];

  loop_host #(.BAND(37), .FINE(20), .NDIV(12)) first (.in_bits(in_first), .out_bits(out_first));
  loop_host #(.BAND(0), .FINE(45), .NDIV(16), .RELEASE(5)) second (
      .in_bits(in_second), .out_bits(out_second));

  assign in_first = {1'b0, capt, bb_first, refc};
  assign in_second = {1'b0, capt, bb_second, refc};

  // Before its release each host sees decisions that would move the code if read.
  // Its release edge is "slow", and after that a ring model closes the loop.
  always @(posedge refc) begin
    #2;
    fine_first[edge_count] = out_first[12:7];
    fine_second[edge_count] = out_second[12:7];
    #3;
    if (edge_count < 3)
      bb_first = 1'b0;
    else if (edge_count == 3)
      bb_first = 1'b1;
    else
      bb_first = fine_first[edge_count - 1] >= 6'd23;
    if (edge_count < 5)
      bb_second = 1'b0;
    else if (edge_count == 5)
      bb_second = 1'b1;
    else
      bb_second = fine_second[edge_count - 1] >= 6'd40;
  end

  int unknown_count;

  always @(out_first or out_second) begin
    if ($time > 0 && ((^out_first) === 1'bx || (^out_second) === 1'bx)) begin
      unknown_count++;
      fail_check($sformatf("unknown output %b / %b", out_first, out_second));
    end
  end

  task automatic check_presets(input logic [20:0] bits, input int band_value, input int fine_value,
                               input int ndiv_value, input string which);
    if (bits[6:0] !== 7'(band_value) || bits[12:7] !== 6'(fine_value)
        || bits[17:13] !== 5'(ndiv_value) || bits[20:18] !== 3'b000)
      fail_check($sformatf("%s host at %0t ps: outputs %b", which, $time, bits));
  endtask

  function automatic logic [5:0] code_of(input logic second_host, input int e);
    return second_host ? fine_second[e] : fine_first[e];
  endfunction

  task automatic check_release(input logic second_host, input int start, input int release_edge,
                               input string which);
    for (int e = 1; e <= release_edge; e++)
      if (code_of(second_host, e) !== 6'(start))
        fail_check($sformatf("%s host: code %0d at edge %0d, before its release", which,
                             code_of(second_host, e), e));
    if (code_of(second_host, release_edge + 1) !== 6'(start - 1))
      fail_check($sformatf("%s host: code %0d at edge %0d, expected %0d", which,
                           code_of(second_host, release_edge + 1), release_edge + 1, start - 1));
  endtask

  initial begin
    unknown_count = 0;
    bb_first = 1'b0;
    bb_second = 1'b0;
    capt = 1'b1;

    #1;
    if ((^out_first) === 1'bx || (^out_second) === 1'bx)
      fail_check("unknown output at time 0");
    check_presets(out_first, 37, 20, 12, "first");
    check_presets(out_second, 0, 45, 16, "second");
    #500;
    check_presets(out_first, 37, 20, 12, "first");
    check_presets(out_second, 0, 45, 16, "second");

    // inj_en rises at edge 1
    @(posedge refc);
    #1;
    if (out_first[18] !== 1'b1 || out_second[18] !== 1'b1)
      fail_check("inj_en not high just after edge 1");

    wait_edges(70);
    check_release(1'b0, 20, 3, "first");
    check_release(1'b1, 45, 5, "second");
    if (out_first[19] !== 1'b1 || out_second[19] !== 1'b1)
      fail_check("no slow gear after 70 edges");
    for (int e = 50; e <= 70; e++) begin
      if (fine_first[e] !== 6'd22 && fine_first[e] !== 6'd23)
        fail_check($sformatf("first host: code %0d at edge %0d, expected 22 or 23", fine_first[e], e));
      if (fine_second[e] !== 6'd39 && fine_second[e] !== 6'd40)
        fail_check($sformatf("second host: code %0d at edge %0d, expected 39 or 40", fine_second[e], e));
    end
    if (out_first[17:13] !== 5'd12 || out_first[6:0] !== 7'd37)
      fail_check("first host: ndiv or band moved");

    finish_test("tb_loop_host");
  end

endmodule
