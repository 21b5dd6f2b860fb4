`timescale 1ps/1ps

// Register addresses and field codes shared by the logic
package kolmad_pkg;

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_NDIV     = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR = 4'h2;
  localparam logic [3:0] ADDR_FINE_OVR = 4'h3;
  localparam logic [3:0] ADDR_STATUS   = 4'h4;
  localparam logic [3:0] ADDR_CODES    = 4'h5;

  // CTRL bits
  localparam int CTRL_ENABLE   = 0;
  localparam int CTRL_RESTART  = 1;
  localparam int CTRL_INJ_OFF  = 2;
  localparam int CTRL_GEAR_LSB = 3;
  localparam int CTRL_FREEZE   = 5;

  localparam int OVR_ENABLE = 15;

  localparam logic [1:0] GEAR_AUTO = 2'd0;
  localparam logic [1:0] GEAR_FAST = 2'd1;
  localparam logic [1:0] GEAR_SLOW = 2'd2;

  localparam logic [2:0] STATE_IDLE = 3'd0;
  localparam logic [2:0] STATE_RUN  = 3'd1;

  localparam logic [1:0] CAUSE_NONE  = 2'd0;
  localparam logic [1:0] CAUSE_RATIO = 2'd1;
  localparam logic [1:0] CAUSE_RANGE = 2'd2;

  localparam int NDIV_MIN = 8;
  localparam int NDIV_MAX = 16;

endpackage
