`timescale 1ps/1ps

// Logic of the first closed loop, clocked by refc. Once enabled, the sequencer
// raises inj_en and the fine loop acquires in the fast gear from its start code
// (0, or FINE_OVR while that override is set), then tracks in the slow gear. The
// band comes from BAND_OVR, and NDIV writes are checked whole and reach the
// counter only while inj_en is low.
// Not built yet: band_search, band_step and lock_detect. The sequencer here is a
// minimal one with no band search or width learning, and the lock flag is a
// simple one (64 slow-gear cycles with 16 sign changes and every capture flag
// set) with no loss-of-lock rules.
module kolmad_ctrl
  import kolmad_pkg::*;
#(
    parameter logic [15:0] RESET_CTRL     = 16'h0000,
    parameter logic [15:0] RESET_NDIV     = 16'd16,
    parameter logic [15:0] RESET_BAND_OVR = 16'h0000,
    parameter logic [15:0] RESET_FINE_OVR = 16'h0000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        capt,
    input  logic        div,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [6:0]  band,
    output logic [5:0]  fine,
    output logic [4:0]  ndiv,
    output logic        inj_en,
    output logic        gear,
    output logic        lock,
    output logic        fail
);

  localparam logic [6:0] RESET_BAND = RESET_BAND_OVR[OVR_ENABLE] ? RESET_BAND_OVR[6:0] : 7'd0;
  localparam logic [5:0] RESET_FINE = RESET_FINE_OVR[OVR_ENABLE] ? RESET_FINE_OVR[5:0] : 6'd0;

  logic       enable;
  logic       restart;
  logic       inj_off;
  logic [1:0] gear_force;
  logic       freeze;
  logic [4:0] checked_ndiv;
  logic       band_ovr_en;
  logic [6:0] band_ovr;
  logic       fine_ovr_en;
  logic [5:0] fine_ovr;
  logic       ratio_error;

  logic [2:0] state;
  logic [2:0] next_state;
  logic       next_inj_en;
  logic       inj_settled;
  logic       running;
  logic       ndiv_pending;
  logic [1:0] cause;
  logic       fail_flag;
  logic       flip;
  logic       lock_flag;
  logic [5:0] lock_cycles;
  logic [4:0] lock_flips;
  logic [4:0] flips_now;
  logic       qualified;
  logic       fine_load;
  logic [5:0] fine_start;

  regs #(
      .RESET_CTRL(RESET_CTRL),
      .RESET_NDIV(RESET_NDIV),
      .RESET_BAND_OVR(RESET_BAND_OVR),
      .RESET_FINE_OVR(RESET_FINE_OVR)
  ) registers (
      .clk, .rst_n, .addr, .wdata, .we, .rdata,
      .enable, .restart, .inj_off, .gear_force, .freeze,
      .ndiv(checked_ndiv),
      .band_ovr_en, .band_ovr, .fine_ovr_en, .fine_ovr,
      .ratio_error,
      .state, .lock, .fail, .cause, .gear, .inj_en, .band, .fine
  );

  // Sequencer
  assign ndiv_pending = ndiv != checked_ndiv;

  always_comb begin
    next_state = state;
    case (state)
      STATE_IDLE: if (enable && !restart && !ndiv_pending) next_state = STATE_RUN;
      default:    if (!enable || restart || ndiv_pending) next_state = STATE_IDLE;
    endcase
  end

  assign next_inj_en = next_state == STATE_RUN && !inj_off;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      inj_en <= 1'b0;
      inj_settled <= 1'b0;
      ndiv <= RESET_NDIV[4:0];
    end else begin
      state <= next_state;
      inj_en <= next_inj_en;
      inj_settled <= inj_en;
      // The counter must never see a new ratio with injection on.
      if (!inj_en && !next_inj_en)
        ndiv <= checked_ndiv;
    end
  end

  // The reference edge at which inj_en rises is not yet injected, so its
  // decision is skipped and the loop reads decisions from the next edge on.
  assign running = inj_en && inj_settled;

  // Failure flag, held until restart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fail_flag <= 1'b0;
      cause <= CAUSE_NONE;
    end else if (restart) begin
      fail_flag <= 1'b0;
      cause <= CAUSE_NONE;
    end else if (ratio_error && !fail_flag) begin
      fail_flag <= 1'b1;
      cause <= CAUSE_RATIO;
    end
  end

  assign fail = fail_flag;

  // Band
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band <= RESET_BAND;
    else if (band_ovr_en)
      band <= band_ovr;
  end

  // Fine loop
  assign fine_load = fine_ovr_en || state == STATE_IDLE;
  assign fine_start = fine_ovr_en ? fine_ovr : 6'd0;

  fine_loop #(
      .RESET_CODE(RESET_FINE)
  ) integrator (
      .clk, .rst_n, .bb,
      .load(fine_load),
      .load_code(fine_start),
      .freeze(freeze || !running),
      .gear_force,
      .code(fine),
      .slow(gear),
      .flip
  );

  // Lock flag
  assign qualified = running && gear && capt && !freeze && !fine_ovr_en;
  assign flips_now = lock_flips == 5'd31 ? lock_flips : lock_flips + {4'd0, flip};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_cycles <= 6'd0;
      lock_flips <= 5'd0;
      lock_flag <= 1'b0;
    end else if (!qualified) begin
      lock_cycles <= 6'd0;
      lock_flips <= 5'd0;
      lock_flag <= 1'b0;
    end else begin
      lock_cycles <= lock_cycles + 6'd1;
      if (lock_cycles == 6'd63) begin
        lock_flag <= flips_now >= 5'd16;
        lock_flips <= 5'd0;
      end else begin
        lock_flips <= flips_now;
      end
    end
  end

  assign lock = lock_flag && !freeze && !fine_ovr_en;

  // The divided clock feeds the band search, which is not built yet.
  logic unused_div;
  assign unused_div = div;

endmodule
