`timescale 1ps/1ps

// Register block on refc. Writes take effect at the refc edge that samples we,
// and rdata is registered, so it shows the addressed register one edge after the
// address. A write to NDIV is checked whole: a value outside 8 to 16 is dropped
// and reported on ratio_error for one cycle, and a valid one on ratio_write.
module regs
  import kolmad_pkg::*;
#(
    parameter logic [15:0] RESET_CTRL     = 16'h0000,
    parameter logic [15:0] RESET_NDIV     = 16'd16,
    parameter logic [15:0] RESET_BAND_OVR = 16'h0000,
    parameter logic [15:0] RESET_FINE_OVR = 16'h0000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        enable,
    output logic        restart,
    output logic        inj_off,
    output logic [1:0]  gear_force,
    output logic        freeze,
    output logic [4:0]  ndiv,
    output logic        band_ovr_en,
    output logic [6:0]  band_ovr,
    output logic        fine_ovr_en,
    output logic [5:0]  fine_ovr,
    output logic        ratio_error,
    output logic        ratio_write,

    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        fail,
    input  logic [1:0]  cause,
    input  logic        gear,
    input  logic        inj_en,
    input  logic [6:0]  band,
    input  logic [5:0]  fine,
    input  logic [15:0] band_period,
    input  logic        calibrated,
    input  logic [5:0]  width
);

  logic ndiv_valid;

  assign ndiv_valid = wdata >= 16'(NDIV_MIN) && wdata <= 16'(NDIV_MAX);

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= RESET_CTRL[CTRL_ENABLE];
      inj_off <= RESET_CTRL[CTRL_INJ_OFF];
      gear_force <= RESET_CTRL[CTRL_GEAR_LSB +: 2];
      freeze <= RESET_CTRL[CTRL_FREEZE];
      restart <= 1'b0;
      ndiv <= RESET_NDIV[4:0];
      band_ovr_en <= RESET_BAND_OVR[OVR_ENABLE];
      band_ovr <= RESET_BAND_OVR[6:0];
      fine_ovr_en <= RESET_FINE_OVR[OVR_ENABLE];
      fine_ovr <= RESET_FINE_OVR[5:0];
      ratio_error <= 1'b0;
      ratio_write <= 1'b0;
    end else begin
      restart <= 1'b0;
      ratio_error <= 1'b0;
      ratio_write <= 1'b0;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            enable <= wdata[CTRL_ENABLE];
            restart <= wdata[CTRL_RESTART];
            inj_off <= wdata[CTRL_INJ_OFF];
            gear_force <= wdata[CTRL_GEAR_LSB +: 2];
            freeze <= wdata[CTRL_FREEZE];
          end
          ADDR_NDIV: begin
            if (ndiv_valid) begin
              ndiv <= wdata[4:0];
              ratio_write <= 1'b1;
            end else
              ratio_error <= 1'b1;
          end
          ADDR_BAND_OVR: begin
            band_ovr_en <= wdata[OVR_ENABLE];
            band_ovr <= wdata[6:0];
          end
          ADDR_FINE_OVR: begin
            fine_ovr_en <= wdata[OVR_ENABLE];
            fine_ovr <= wdata[5:0];
          end
          default: ;
        endcase
      end
    end
  end

  // Reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 16'h0000;
    end else begin
      case (addr)
        ADDR_CTRL:     rdata <= {10'd0, freeze, gear_force, inj_off, 1'b0, enable};
        ADDR_NDIV:     rdata <= {11'd0, ndiv};
        ADDR_BAND_OVR: rdata <= {band_ovr_en, 8'd0, band_ovr};
        ADDR_FINE_OVR: rdata <= {fine_ovr_en, 9'd0, fine_ovr};
        ADDR_STATUS:   rdata <= {7'd0, inj_en, gear, cause, fail, lock, state};
        ADDR_CODES:    rdata <= {2'd0, fine, 1'b0, band};
        ADDR_CAL:      rdata <= band_period;
        ADDR_WIDTH:    rdata <= {calibrated, 9'd0, width};
        default:       rdata <= 16'h0000;
      endcase
    end
  end

endmodule
