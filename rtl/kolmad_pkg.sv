`timescale 1ps/1ps

// Register addresses, field codes and timing constants shared by the logic
package kolmad_pkg;

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_NDIV     = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR = 4'h2;
  localparam logic [3:0] ADDR_FINE_OVR = 4'h3;
  localparam logic [3:0] ADDR_STATUS   = 4'h4;
  localparam logic [3:0] ADDR_CODES    = 4'h5;
  localparam logic [3:0] ADDR_CAL      = 4'h6;
  localparam logic [3:0] ADDR_WIDTH    = 4'h7;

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

  // Sequencer states, as STATUS shows them
  localparam logic [2:0] STATE_IDLE    = 3'd0;
  localparam logic [2:0] STATE_START   = 3'd1;
  localparam logic [2:0] STATE_SEARCH  = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd3;
  localparam logic [2:0] STATE_TRACK   = 3'd4;
  localparam logic [2:0] STATE_RELOCK  = 3'd5;
  localparam logic [2:0] STATE_FAIL    = 3'd7;

  localparam logic [1:0] CAUSE_NONE    = 2'd0;
  localparam logic [1:0] CAUSE_RATIO   = 2'd1;
  localparam logic [1:0] CAUSE_RANGE   = 2'd2;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd3;

  localparam int NDIV_MIN = 8;
  localparam int NDIV_MAX = 16;

  // Periods are kept in units of the reference period over 2^16 (61 fs at 250 MHz).
  localparam int PERIOD_BITS = 16;

  // Band search: windows open this many cycles after a band or ratio write
  localparam int SETTLE_CYCLES = 3;

  // Start-up wait after enable, for the supply, ring and counter to settle
  localparam int START_CYCLES = 64;

  // Injection without lock for this long ends in FAIL timeout
  localparam int ACQUIRE_LIMIT = 2048;

  // A fine code railed for this many cycles steps the band
  localparam int RAIL_CYCLES_ACQUIRE = 8;
  localparam int RAIL_CYCLES_LOCK = 16;

endpackage
