`timescale 1ps/1ps

// Relock band search against a ring whose bands step by 9 ps near band 0 and 12 ps above
module tb_relock;
  import kolmad_pkg::*;

  `include "common.svh"

  function automatic logic detector(input int k);
    return 1'b0;
  endfunction

  // The loop last locked at N = 8 on band 23 at fine code 39, 36 codes a band.
  localparam logic [4:0] LOCKED_RATIO = 5'd8;
  localparam logic [6:0] LOCKED_BAND = 7'd23;
  localparam logic [5:0] LOCKED_FINE = 6'd39;
  localparam logic [5:0] WIDTH = 6'd36;
  localparam int KNEE = 5;
  localparam int SEARCH_LIMIT = 2000;
  localparam int RELOCK_LIMIT = 800;

  logic        start_search;
  logic        start_relock;
  logic [4:0]  ratio;
  logic [4:0]  count_ratio;
  logic        busy;
  logic        done;
  logic [15:0] band_period;
  logic        calibrated;
  logic [3:0]  moves;

  band_search search (
      .clk(refc), .rst_n, .div, .start_search, .start_relock, .ratio,
      .locked_ratio(LOCKED_RATIO), .locked_band(LOCKED_BAND), .locked_fine(LOCKED_FINE),
      .width(WIDTH), .band, .count_ratio, .busy, .done, .fail, .band_period, .calibrated, .moves
  );

  // ring model
  real drift;

  function automatic real ring_period(input logic [6:0] code);
    if (code <= KNEE)
      return 226.0 + 9.0 * code + drift;
    return 226.0 + 9.0 * KNEE + 12.0 * (code - KNEE) + drift;
  endfunction

  // Edges are placed at absolute times, so the 1 ps rounding of each delay
  // does not accumulate.
  initial begin
    real next_edge;
    wait (rst_n === 1'b1);
    next_edge = 730.0;
    forever begin
      next_edge += 0.5 * count_ratio * ring_period(band);
      #(next_edge - $realtime);
      div = !div;
    end
  end

  // bands counted
  string counted;

  always @(posedge refc) begin
    #2;
    if (search.count_start)
      counted = {counted, $sformatf(" %0d", band)};
  end

  task automatic wait_result(input int limit, input string where);
    int waited;
    waited = 0;
    while (done !== 1'b1 && fail !== 1'b1 && waited < limit) begin
      wait_edges(1);
      waited++;
    end
    if (done !== 1'b1)
      fail_check($sformatf("%s: done %b fail %b after %0d cycles", where, done, fail, waited));
  endtask

  task automatic relock(input int new_ratio, input real ring_drift, input int expected_band,
                        input string expected_counts, input int expected_moves, input string where);
    drift = ring_drift;
    counted = "";
    @(posedge refc);
    #10;
    ratio = 5'(new_ratio);
    start_relock = 1'b1;
    wait_edges(1);
    start_relock = 1'b0;
    wait_result(RELOCK_LIMIT, where);
    if (band !== 7'(expected_band) || counted != expected_counts || moves !== 4'(expected_moves))
      fail_check($sformatf("%s: band %0d, counted at%s, %0d moves; expected band %0d, counted at%s, %0d moves",
                           where, band, counted, moves, expected_band, expected_counts, expected_moves));
    wait_edges(1);
    if (busy !== 1'b0)
      fail_check($sformatf("%s: still busy after done", where));
  endtask

  initial begin
    start_search = 1'b0;
    start_relock = 1'b0;
    ratio = 5'd9;
    drift = 0.0;
    counted = "";
    wait (rst_n === 1'b1);
    wait_edges(2);

    // Cold start at N = 9: band 19 (439 ps) is fast by 5.4 ps, band 20 slow.
    @(posedge refc);
    #10 start_search = 1'b1;
    wait_edges(1);
    start_search = 1'b0;
    wait_result(SEARCH_LIMIT, "cold start");
    if (band !== 7'd19 || calibrated !== 1'b1)
      fail_check($sformatf("cold start: band %0d, calibrated %b, expected band 19", band, calibrated));
    // 12 ps a band is 3146 in sixteenths of Tref / 2^16. The calibration counts
    // (about 215 and 94 edges) are good to one edge each, about 2% of the step.
    if (band_period < 16'd3050 || band_period > 16'd3250)
      fail_check($sformatf("band_period %0d, expected 3146 within 3%%", band_period));
    wait_edges(4);

    // At N = 16 the prediction crosses the small steps and lands on band 3,
    // which is slow by 3 ps, so band 2 is taken without a count.
    relock(16, 0.0, 2, " 3", 1, "relock 8 to 16");

    // With the ring 10.5 ps slower than at the lock, N = 12 lands on band 10,
    // which is slow by 8.2 ps, less than 3/4 of a band (9 ps), so band 9 is taken
    // without a count.
    relock(12, 10.5, 9, " 10", 1, "relock 8 to 12, ring slower");

    // 13 ps slower, band 10 is slow by 10.7 ps, and band 9 is counted.
    relock(12, 13.0, 9, " 10 9", 1, "relock 8 to 12, ring slower by a band");

    // At N = 12 the prediction lands on band 10, fast by 2.3 ps, and stays.
    relock(12, 0.0, 10, " 10", 0, "relock 8 to 12");

    finish_test("tb_relock");
  end

endmodule
