// Register block on the core word clock: mode, patterns, overrides, sequencer control and status.
`timescale 1ps / 1ps

module regs #(
  parameter int unsigned CountWidth = 24
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic [6:0]               addr_i,            // 32-bit word address
  input  logic [31:0]              wdata_i,
  input  logic                     we_i,
  output logic [31:0]              rdata_o,

  // CONTROL
  output logic                     loopback_o,
  output logic                     hold_o,
  output logic                     step_o,
  output logic                     relock_o,
  output logic                     recal_now_o,
  output logic                     recal_en_o,
  output logic                     chk_enable_o,
  output logic                     chk_prbs31_o,
  output logic [2:0]               tx_source_o,       // 0..4: training, PRBS7, PRBS31, core, +1/3
  output logic                     pattern_force_o,
  output logic                     drv_override_o,
  output logic [5:0]               drv_pu_o,
  output logic [5:0]               drv_pd_o,
  output logic                     code_override_o,
  output logic [5:0]               code_o,
  output logic                     leg_override_o,
  output logic [5:0]               leg_a_o,
  output logic [5:0]               leg_b_o,
  output logic [5:0]               min_run_o,
  output logic [15:0]              train_timeout_o,
  output logic [15:0]              recal_interval_o,
  output logic [15:0]              recal_step_o,

  // STATUS
  input  logic [31:0]              status_i,
  input  logic [31:0]              codes_i,
  input  logic [19:0]              saturated_i,
  input  logic [31:0]              chk_words_i,
  input  logic [20*CountWidth-1:0] errors_i,
  input  logic [139:0]             trims_i
);

  logic [31:0] control_q, drv_q, code_q, leg_q, train_q, recal_q;

  // Reset values: 8 GBd, recalibration on, training word, 12-code minimum end run, 8192-word
  // training time-out, background search every 16384 words, one LSB every 64 words.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q <= 32'h0000_0204;
      drv_q     <= '0;
      code_q    <= '0;
      leg_q     <= '0;
      train_q   <= {16'd8192, 16'd12};
      recal_q   <= {16'd64, 16'd16384};
      step_o      <= 1'b0;
      relock_o    <= 1'b0;
      recal_now_o <= 1'b0;
    end else begin
      step_o      <= we_i && addr_i == 7'd1 && wdata_i[0];
      relock_o    <= we_i && addr_i == 7'd1 && wdata_i[1];
      recal_now_o <= we_i && addr_i == 7'd1 && wdata_i[2];
      if (we_i) begin
        case (addr_i)
          7'd0: control_q <= {22'd0, 1'b1, wdata_i[8:0]};
          7'd2: drv_q     <= wdata_i;
          7'd3: code_q    <= wdata_i;
          7'd4: leg_q     <= wdata_i;
          7'd5: train_q   <= wdata_i;
          7'd6: recal_q   <= wdata_i;
          default: ;
        endcase
      end
    end
  end

  assign loopback_o       = control_q[0];
  assign hold_o           = control_q[1];
  assign recal_en_o       = control_q[2];
  assign chk_enable_o     = control_q[3];
  assign chk_prbs31_o     = control_q[4];
  assign tx_source_o      = control_q[7:5];
  assign pattern_force_o  = control_q[8];
  assign drv_override_o   = drv_q[0];
  assign drv_pu_o         = drv_q[13:8];
  assign drv_pd_o         = drv_q[21:16];
  assign code_override_o  = code_q[0];
  assign code_o           = code_q[13:8];
  assign leg_override_o   = leg_q[0];
  assign leg_a_o          = leg_q[13:8];
  assign leg_b_o          = leg_q[21:16];
  assign min_run_o        = train_q[5:0];
  assign train_timeout_o  = train_q[31:16];
  assign recal_interval_o = recal_q[15:0];
  assign recal_step_o     = recal_q[31:16];

  // READ
  always_comb begin
    rdata_o = '0;
    case (addr_i)
      7'd0:  rdata_o = control_q;
      7'd2:  rdata_o = drv_q;
      7'd3:  rdata_o = code_q;
      7'd4:  rdata_o = leg_q;
      7'd5:  rdata_o = train_q;
      7'd6:  rdata_o = recal_q;
      7'd7:  rdata_o = status_i;
      7'd8:  rdata_o = codes_i;
      7'd9:  rdata_o = {12'd0, saturated_i};
      7'd10: rdata_o = chk_words_i;
      default: begin
        if (addr_i >= 7'd16 && addr_i < 7'd36)
          rdata_o = 32'(errors_i[CountWidth * (32'(addr_i) - 32'd16) +: CountWidth]);
        else if (addr_i >= 7'd48 && addr_i < 7'd68)
          rdata_o = 32'(trims_i[7 * (32'(addr_i) - 32'd48) +: 7]);
      end
    endcase
  end

endmodule
