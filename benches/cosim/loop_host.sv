`timescale 1ps/1ps

// kolmad_ctrl as d_cosim sees it, with the host's start-up played here
module loop_host
  import kolmad_pkg::*;
#(
    parameter int BAND = 0,
    parameter int FINE = 0,
    parameter int NDIV = 16,
    parameter int RELEASE = 3,
    parameter int GEAR = 0
) (
    input  logic [3:0]  in_bits,
    output logic [20:0] out_bits
);

  logic        refc;
  logic        bb;
  logic        capt;
  logic        div;
  logic        rst_n;
  logic [7:0]  edges;
  logic        release_write;
  logic [3:0]  host_addr;
  logic [15:0] host_data;
  logic [6:0]  band;
  logic [5:0]  fine;
  logic [4:0]  ndiv;
  logic        inj_en;
  logic        gear;
  logic        lock;

  assign {div, capt, bb, refc} = in_bits;

  // Reset from time 0 to 100 ps. rst_n steps from 1 to 0 after a zero delay so
  // that every flop already waits on its edge, whatever order Icarus starts them in.
  initial begin
    rst_n = 1'b1;
    #0 rst_n = 1'b0;
    #100 rst_n = 1'b1;
  end

  // Host: one write that clears FINE_OVR's enable at refc edge RELEASE
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n)
      edges <= 8'd0;
    else if (edges != 8'hff)
      edges <= edges + 8'd1;
  end

  assign release_write = edges == 8'(RELEASE - 1);
  assign host_addr = ADDR_FINE_OVR;
  assign host_data = 16'(FINE);

  kolmad_ctrl #(
      .RESET_CTRL((16'h0001 << CTRL_ENABLE) | (16'(GEAR) << CTRL_GEAR_LSB)),
      .RESET_NDIV(16'(NDIV)),
      .RESET_BAND_OVR(16'h8000 | 16'(BAND)),
      .RESET_FINE_OVR(16'h8000 | 16'(FINE))
  ) core (
      .clk(refc),
      .rst_n,
      .bb,
      .capt,
      .div,
      .addr(host_addr),
      .wdata(host_data),
      .we(release_write),
      .rdata(),
      .band,
      .fine,
      .ndiv,
      .inj_en,
      .gear,
      .lock,
      .fail()
  );

  assign out_bits = {lock, gear, inj_en, ndiv, fine, band};

endmodule
