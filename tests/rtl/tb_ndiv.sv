`timescale 1ps/1ps

// NDIV writes while locked: bad ratios fail with cause ratio and leave ndiv alone
module tb_ndiv;
  import kolmad_pkg::*;

  `include "common.svh"

  kolmad_ctrl dut (
      .clk(refc), .rst_n, .bb, .capt, .div, .addr, .wdata, .we, .rdata,
      .band, .fine, .ndiv, .inj_en, .gear, .lock, .fail
  );

  localparam int BOUNDARY = 23;

  function automatic logic detector(input int k);
    if (k < 1)
      return 1'b0;
    return code_after[k - 1] >= 6'(BOUNDARY);
  endfunction

  logic [4:0] ndiv_before;
  logic       inj_before;
  logic       watch;
  int         ratio_changes;
  int         enable_edge;
  logic [5:0] climb [0:4] = '{6'd0, 6'd1, 6'd1, 6'd2, 6'd3};

  // ndiv may only move with inj_en low on both sides of the edge.
  always @(posedge refc) begin
    ndiv_before = ndiv;
    inj_before = inj_en;
    #2;
    if (watch && ndiv !== ndiv_before) begin
      ratio_changes++;
      if (inj_before !== 1'b0 || inj_en !== 1'b0)
        fail_check($sformatf("ndiv moved from %0d to %0d with inj_en %b then %b",
                             ndiv_before, ndiv, inj_before, inj_en));
    end
  end

  task automatic check_status(input logic failed, input logic [1:0] why, input string where);
    logic [15:0] value;
    read_register(ADDR_STATUS, value);
    if (value[4] !== failed || value[6:5] !== why || fail !== failed)
      fail_check($sformatf("%s: STATUS %h, expected fail %b cause %0d", where, value, failed, why));
  endtask

  task automatic wait_lock(input string where);
    int start;
    start = edge_count;
    while (lock !== 1'b1 && edge_count < start + 400)
      wait_edges(1);
    if (lock !== 1'b1)
      fail_check($sformatf("%s: no lock within 400 cycles", where));
  endtask

  task automatic bad_write(input logic [15:0] value);
    logic [15:0] readback;
    // Clear the failure of the previous case and relock.
    write_register(ADDR_CTRL, 16'h0001 | (16'h1 << CTRL_RESTART));
    check_status(1'b0, CAUSE_NONE, "after restart");
    wait_lock($sformatf("before writing %0d", value));

    write_register(ADDR_NDIV, value);
    wait_edges(1);
    check_status(1'b1, CAUSE_RATIO, $sformatf("NDIV write of %0d", value));
    read_register(ADDR_NDIV, readback);
    if (readback !== 16'd16 || ndiv !== 5'd16)
      fail_check($sformatf("NDIV write of %0d: register %0d, ndiv %0d, expected 16",
                           value, readback, ndiv));
    if (inj_en !== 1'b1)
      fail_check($sformatf("NDIV write of %0d dropped inj_en", value));

    // The loop runs on at the old ratio.
    wait_edges(20);
    if (fine !== 6'(BOUNDARY) && fine !== 6'(BOUNDARY - 1))
      fail_check($sformatf("code %0d after the NDIV write of %0d", fine, value));
  endtask

  initial begin
    watch = 1'b0;
    ratio_changes = 0;
    bb = 1'bx;
    wait (rst_n === 1'b1);
    // The band override skips the start-up wait and the band search, so the
    // cases below start the fine loop at once.
    write_register(ADDR_BAND_OVR, 16'h8000 | 16'd40);
    wait_edges(1);
    if (ndiv !== 5'd16 || inj_en !== 1'b0)
      fail_check("reset values of ndiv and inj_en");
    watch = 1'b1;

    // Known answer: enable lands at edge E, inj_en rises at E+1, the decision of
    // E+2 is the first one read, and from code 0 a fast ring gives 0, 1, 1, 2, 3.
    write_register(ADDR_CTRL, 16'h0001);
    enable_edge = edge_count;
    if (inj_en !== 1'b0)
      fail_check("inj_en high at the edge that sets enable");
    wait_edges(1);
    if (inj_en !== 1'b1)
      fail_check("inj_en low one edge after enable");
    wait_edges(6);
    foreach (climb[i])
      if (code_after[enable_edge + 3 + i] !== climb[i])
        fail_check($sformatf("code %0d at edge E+%0d, expected %0d",
                             code_after[enable_edge + 3 + i], 3 + i, climb[i]));

    bad_write(16'd7);
    bad_write(16'd17);
    bad_write(16'd0);
    bad_write(16'd40);
    if (ratio_changes != 0)
      fail_check("ndiv moved after a bad write");

    // A good ratio goes through once inj_en has dropped, then the loop relocks.
    write_register(ADDR_CTRL, 16'h0001 | (16'h1 << CTRL_RESTART));
    wait_lock("before writing 12");
    write_register(ADDR_NDIV, 16'd12);
    wait_edges(4);
    check_status(1'b0, CAUSE_NONE, "NDIV write of 12");
    if (ndiv !== 5'd12 || ratio_changes != 1 || inj_en !== 1'b1)
      fail_check($sformatf("NDIV write of 12: ndiv %0d, inj_en %b", ndiv, inj_en));
    wait_lock("after writing 12");

    finish_test("tb_ndiv");
  end

endmodule
