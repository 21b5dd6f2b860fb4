`timescale 1ps/1ps

// Control logic of the MDLL, clocked by refc. The sequencer brings the loop from
// enable to lock: a band search with injection off, then the fine loop in the
// fast gear from code 0, then the slow gear and the lock flag. Band steps keep the
// fine code inside its range under drift, and a new ratio relocks from a band
// predicted from the last lock. The div domain holds only the band search's Gray
// counter.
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

  // registers
  logic       enable;
  logic       restart;
  logic       inj_off;
  logic [1:0] gear_force;
  logic       freeze;
  logic [4:0] ratio;
  logic       band_ovr_en;
  logic [6:0] band_ovr;
  logic       fine_ovr_en;
  logic [5:0] fine_ovr;
  logic       ratio_error;
  logic       ratio_write;

  // sequencer
  logic [2:0] state;
  logic       start_search;
  logic       start_relock;
  logic       fine_restart;
  logic [1:0] cause;
  logic [4:0] locked_ratio;
  logic       locked_before;

  // band search
  logic [6:0]  search_band;
  logic [4:0]  search_ratio;
  logic        search_busy;
  logic        search_done;
  logic        search_fail;
  logic [15:0] band_period;
  logic        calibrated;
  logic [3:0]  search_moves;

  // band step
  logic       step;
  logic       step_slower;
  logic [5:0] step_code;
  logic       step_fail;
  logic [5:0] width;

  // fine loop and lock
  logic       inj_settled;
  logic       running;
  logic       lock_held;
  logic       flip;
  logic       lost;
  logic       fine_load;
  logic [5:0] fine_start;
  logic       hold;
  logic [6:0] locked_band;
  logic [5:0] locked_fine;

  regs #(
      .RESET_CTRL(RESET_CTRL),
      .RESET_NDIV(RESET_NDIV),
      .RESET_BAND_OVR(RESET_BAND_OVR),
      .RESET_FINE_OVR(RESET_FINE_OVR)
  ) registers (
      .clk, .rst_n, .addr, .wdata, .we, .rdata,
      .enable, .restart, .inj_off, .gear_force, .freeze,
      .ndiv(ratio),
      .band_ovr_en, .band_ovr, .fine_ovr_en, .fine_ovr,
      .ratio_error, .ratio_write,
      .state, .lock, .fail, .cause, .gear, .inj_en, .band, .fine,
      .band_period, .calibrated, .width
  );

  assign hold = freeze || fine_ovr_en;

  sequencer #(
      .RESET_RATIO(RESET_NDIV[4:0])
  ) control (
      .clk, .rst_n,
      .enable, .restart, .inj_off, .band_ovr_en, .hold,
      .ratio, .ratio_write, .ratio_error,
      .search_ratio,
      .search_done, .search_fail,
      .step_fail,
      .lock, .lost,
      .state, .inj_en, .ndiv,
      .start_search, .start_relock, .fine_restart,
      .fail, .cause,
      .locked_ratio, .locked_before
  );

  band_search search (
      .clk, .rst_n, .div,
      .start_search, .start_relock,
      .ratio,
      .locked_ratio, .locked_band, .locked_fine,
      .width,
      .band(search_band),
      .count_ratio(search_ratio),
      .busy(search_busy),
      .done(search_done),
      .fail(search_fail),
      .band_period, .calibrated,
      .moves(search_moves)
  );

  // The reference edge at which inj_en rises is not yet injected, so its
  // decision is skipped and the loop reads decisions from the next edge on.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      inj_settled <= 1'b0;
    else
      inj_settled <= inj_en;
  end

  assign running = inj_en && inj_settled;

  logic stepping;

  assign stepping = running && !band_ovr_en && !hold
                    && (state == STATE_ACQUIRE || state == STATE_TRACK);

  // The relock prediction reads the width on the cycle after a valid NDIV write,
  // so the width is cleared one cycle later than the write.
  logic forget;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      forget <= 1'b0;
    else
      forget <= ratio_write || restart;
  end

  band_step stepper (
      .clk, .rst_n,
      .active(stepping),
      .locked(lock),
      .clear(forget),
      .code(fine),
      .bb,
      .slow(gear),
      .band,
      .step,
      .slower(step_slower),
      .restart_code(step_code),
      .fail(step_fail),
      .width
  );

  // Band
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band <= RESET_BAND;
    else if (band_ovr_en)
      band <= band_ovr;
    else if (search_busy || search_done)
      band <= search_band;
    else if (step)
      band <= step_slower ? band + 1'b1 : band - 1'b1;
  end

  // Fine loop: a load restarts the fast gear from the given code
  always_comb begin
    fine_load = 1'b1;
    fine_start = 6'd0;
    if (fine_ovr_en)
      fine_start = fine_ovr;
    else if (state == STATE_IDLE || state == STATE_SEARCH || state == STATE_RELOCK || fine_restart)
      fine_start = 6'd0;
    else if (step)
      fine_start = step_code;
    else if (lost)
      fine_start = fine;
    else
      fine_load = 1'b0;
  end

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

  lock_detect detect (
      .clk, .rst_n,
      .running,
      .slow(gear),
      .capt,
      .flip,
      .hold,
      .clear(fine_load),
      .code(fine),
      .lock(lock_held),
      .lost
  );

  // never shown while freeze or FINE_OVR is set, from the edge that sets them
  assign lock = lock_held && !hold;

  // last lock, for the relock prediction
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked_band <= 7'd0;
      locked_fine <= 6'd0;
    end else if (lock) begin
      locked_band <= band;
      locked_fine <= fine;
    end
  end

endmodule
