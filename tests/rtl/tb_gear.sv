`timescale 1ps/1ps

// Gear change after four sign changes, immediate dither, and the lock flag
module tb_gear;
  import kolmad_pkg::*;

  `include "common.svh"

  kolmad_ctrl dut (
      .clk(refc), .rst_n, .bb, .capt, .div, .addr, .wdata, .we, .rdata,
      .band, .fine, .ndiv, .inj_en, .gear, .lock, .fail
  );

  int release_edge;
  int boundary;
  int rail_period;
  int square_from;

  // Ring model: slow (bb high) whenever the code that ran during the cycle is at
  // or above the boundary. The code that ran before edge k is the one set at edge k-1.
  function automatic logic detector(input int k);
    if (k < 1 || boundary == 0)
      return 1'b0;
    // two decisions each way, the fast gear's swing of a code and a quarter
    if (square_from != 0)
      return k >= square_from && (k - square_from) % 4 < 2;
    // lock point just past code 63, where only an odd noisy decision reads slow
    if (rail_period != 0)
      return code_after[k - 1] == 6'd63 && k % rail_period == 0;
    return code_after[k - 1] >= 6'(boundary);
  endfunction

  // first edge in the slow gear after the given one, 0 if none yet
  function automatic int gear_change_after(input int from);
    for (int e = from + 1; e <= edge_count; e++)
      if (gear_after[e] === 1'b1)
        return e;
    return 0;
  endfunction

  // Acquire from start towards the boundary and check the gear change and dither.
  task automatic acquire(input int start, input int first_code, output int shift_edge);
    int changes;
    int moves;
    int fourth;

    write_register(ADDR_FINE_OVR, 16'h8000 | 16'(start));
    wait_edges(3);
    release_edge = edge_count + 2;
    write_register(ADDR_FINE_OVR, 16'(start));
    wait_edges(60);

    // Known answer: the first two fast steps from start
    if (code_after[release_edge + 2] !== 6'(first_code))
      fail_check($sformatf("code %0d two edges after the release from %0d, expected %0d",
                           code_after[release_edge + 2], start, first_code));

    shift_edge = gear_change_after(release_edge);
    if (shift_edge == 0) begin
      fail_check($sformatf("no gear change in 60 edges from code %0d", start));
      return;
    end

    // The decision read at the gear change must be the fourth sign change.
    changes = 0;
    fourth = 0;
    for (int k = release_edge + 1; k < shift_edge; k++)
      if (decision[k] !== decision[k - 1]) begin
        changes++;
        if (changes == 4)
          fourth = k;
      end
    if (changes != 4 || fourth != shift_edge - 1)
      fail_check($sformatf("gear changed at edge %0d after %0d sign changes (fourth at %0d)",
                           shift_edge, changes, fourth));

    moves = 0;
    for (int e = shift_edge + 1; e <= shift_edge + 4; e++)
      if (code_after[e] !== code_after[e - 1])
        moves++;
    if (moves == 0)
      fail_check($sformatf("code held at %0d for four cycles after the gear change",
                           code_after[shift_edge]));

    moves = 0;
    for (int e = shift_edge + 1; e <= shift_edge + 30; e++) begin
      if (code_after[e] !== 6'(boundary) && code_after[e] !== 6'(boundary - 1))
        fail_check($sformatf("code %0d at edge %0d outside the dither pair", code_after[e], e));
      if (code_after[e] !== code_after[e - 1])
        moves++;
    end
    // One cycle of latency makes the dither a limit cycle of about six edges.
    if (moves < 8)
      fail_check($sformatf("only %0d code changes in 30 slow-gear cycles", moves));
  endtask

  int shift_edge;
  int lock_edge;

  initial begin
    boundary = 0;
    rail_period = 0;
    square_from = 0;
    release_edge = 0;
    bb = 1'b0;
    wait (rst_n === 1'b1);
    // The band override skips the start-up wait and the band search, so the
    // cases below start the fine loop at once.
    write_register(ADDR_BAND_OVR, 16'h8000 | 16'd40);
    write_register(ADDR_CTRL, 16'h0001);

    // From below: 30.0 goes to 30.625 and 31.25
    boundary = 37;
    acquire(30, 31, shift_edge);

    // From above: 45.0 goes to 44.375 and 43.75
    acquire(45, 43, shift_edge);

    // Lock after 64 slow-gear cycles, never in the fast gear
    lock_edge = 0;
    for (int e = release_edge; e <= edge_count; e++)
      if (lock === 1'b1 && gear_after[e] !== 1'b1)
        fail_check("lock with the fast gear");
    while (lock !== 1'b1 && edge_count < shift_edge + 200)
      wait_edges(1);
    lock_edge = edge_count;
    if (lock !== 1'b1 || lock_edge < shift_edge + 64 || lock_edge > shift_edge + 132)
      fail_check($sformatf("lock at edge %0d with the gear change at %0d", lock_edge, shift_edge));

    // Freeze drops lock at once, and it needs 64 cycles to come back.
    write_register(ADDR_CTRL, 16'h0001 | (16'h1 << CTRL_FREEZE));
    if (lock !== 1'b0)
      fail_check("lock held with freeze set");
    wait_edges(2);
    write_register(ADDR_CTRL, 16'h0001);
    wait_edges(60);
    if (lock !== 1'b0)
      fail_check("lock back within 60 cycles of the freeze");
    wait_edges(80);
    if (lock !== 1'b1)
      fail_check("no lock 140 cycles after the freeze");

    // A missed capture drops lock at the edge that reads it.
    @(posedge refc);
    #5 capt = 1'b0;
    @(posedge refc);
    #5 capt = 1'b1;
    #1;
    if (lock !== 1'b0)
      fail_check("lock held after a missed capture");
    wait_edges(140);
    if (lock !== 1'b1)
      fail_check("no lock 140 cycles after the missed capture");

    // FINE_OVR drops lock at once.
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'd36);
    if (lock !== 1'b0)
      fail_check("lock held with FINE_OVR set");
    wait_edges(2);
    if (fine !== 6'd36)
      fail_check("FINE_OVR did not force the code");

    // Lock point at the top rail: the fast gear's turns all lie near the top, and
    // the slow gear must start there, not wrap to code 0.
    rail_period = 4;
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'd58);
    wait_edges(3);
    release_edge = edge_count + 2;
    write_register(ADDR_FINE_OVR, 16'd58);
    wait_edges(60);
    shift_edge = gear_change_after(release_edge);
    if (shift_edge == 0)
      fail_check("no gear change at the top rail");
    for (int e = shift_edge; e <= edge_count; e++)
      if (code_after[e] < 6'd62)
        fail_check($sformatf("code %0d at edge %0d after the gear change at the top rail",
                             code_after[e], e));

    // Without noise the swing can be two steps up and two down for ever, a code and
    // a quarter, and the fast gear must still hand over at the fourth sign change.
    rail_period = 0;
    write_register(ADDR_FINE_OVR, 16'h8000 | 16'd30);
    wait_edges(3);
    release_edge = edge_count + 2;
    square_from = release_edge + 1;
    write_register(ADDR_FINE_OVR, 16'd30);
    wait_edges(30);
    shift_edge = gear_change_after(release_edge);
    if (shift_edge == 0 || shift_edge > release_edge + 12)
      fail_check($sformatf("gear change at edge %0d on a swing of two steps each way, released at %0d",
                           shift_edge, release_edge));
    square_from = 0;

    finish_test("tb_gear");
  end

endmodule
