`timescale 1ps/1ps

// Reset test: no output of kolmad_ctrl is X or Z once reset is asserted
module tb_reset;
  import kolmad_pkg::*;

  `include "common.svh"

  localparam int BOUNDARY = 10;

  kolmad_ctrl dut (
      .clk(refc), .rst_n, .bb, .capt, .div, .addr, .wdata, .we, .rdata,
      .band, .fine, .ndiv, .inj_en, .gear, .lock, .fail
  );

  logic [15:0] preset_rdata;
  logic [6:0]  preset_band;
  logic [5:0]  preset_fine;
  logic [4:0]  preset_ndiv;
  logic        preset_inj_en;
  logic        preset_gear;
  logic        preset_lock;
  logic        preset_fail;

  kolmad_ctrl #(
      .RESET_CTRL(16'h0001),
      .RESET_NDIV(16'd12),
      .RESET_BAND_OVR(16'h8000 | 16'd37),
      .RESET_FINE_OVR(16'h8000 | 16'd20)
  ) preset (
      .clk(refc), .rst_n, .bb, .capt, .div, .addr, .wdata, .we,
      .rdata(preset_rdata), .band(preset_band), .fine(preset_fine), .ndiv(preset_ndiv),
      .inj_en(preset_inj_en), .gear(preset_gear), .lock(preset_lock), .fail(preset_fail)
  );

  function automatic logic detector(input int k);
    if (k < 1)
      return 1'b0;
    return code_after[k - 1] >= 6'(BOUNDARY);
  endfunction

  logic [47:0] outputs;
  logic [47:0] preset_outputs;
  logic        checking;
  int          unknown_count;

  assign outputs = {rdata, band, fine, ndiv, inj_en, gear, lock, fail};
  assign preset_outputs = {preset_rdata, preset_band, preset_fine, preset_ndiv,
                           preset_inj_en, preset_gear, preset_lock, preset_fail};

  // Any X or Z bit makes the reduction X.
  always @(outputs or preset_outputs or checking) begin
    if (checking && ((^outputs) === 1'bx || (^preset_outputs) === 1'bx)) begin
      unknown_count++;
      if (unknown_count < 10)
        fail_check($sformatf("unknown output %b / %b", outputs, preset_outputs));
    end
  end

  initial begin
    checking = 1'b0;
    unknown_count = 0;
    bb = 1'bx;
    capt = 1'bx;
    div = 1'bx;
    wdata = 16'hxxxx;
    #1 checking = 1'b1;

    // Reset values
    #50;
    if (band !== 7'd0 || fine !== 6'd0 || ndiv !== 5'd16 || inj_en !== 1'b0
        || gear !== 1'b0 || lock !== 1'b0 || fail !== 1'b0 || rdata !== 16'd0)
      fail_check($sformatf("product reset values %h", outputs));
    if (preset_band !== 7'd37 || preset_fine !== 6'd20 || preset_ndiv !== 5'd12
        || preset_inj_en !== 1'b0)
      fail_check($sformatf("preset reset values %h", preset_outputs));

    wait (rst_n === 1'b1);
    @(posedge refc);
    #2;
    if (preset_inj_en !== 1'b1 || inj_en !== 1'b0)
      fail_check("inj_en after the first edge");

    // Run the product instance with a ring model, then reset it in mid-cycle.
    wait_edges(3);
    capt = 1'b1;
    div = 1'b0;
    write_register(ADDR_BAND_OVR, 16'h8000 | 16'd40);
    write_register(ADDR_CTRL, 16'h0001);
    wait_edges(40);
    // Known answer: from 0 at 5/8 of a code a cycle with a fast ring, the loop
    // must sit on the codes either side of the boundary.
    if (fine !== 6'(BOUNDARY) && fine !== 6'(BOUNDARY - 1))
      fail_check($sformatf("code %0d after 40 cycles, expected %0d or %0d",
                           fine, BOUNDARY - 1, BOUNDARY));
    #1300;
    rst_n = 1'b0;
    #1;
    if (fine !== 6'd0 || inj_en !== 1'b0 || preset_fine !== 6'd20 || preset_inj_en !== 1'b0)
      fail_check("asynchronous reset in mid-cycle");
    #500;
    rst_n = 1'b1;
    wait_edges(20);

    if (unknown_count != 0)
      fail_check($sformatf("%0d changes to an unknown output", unknown_count));
    finish_test("tb_reset");
  end

endmodule
