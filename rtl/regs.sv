// Register block on the core word clock: mode, patterns, overrides, sequencer control and status.
`timescale 1ps / 1ps

module regs #(
  parameter int unsigned CountWidth = 24,
  parameter int unsigned Samplers   = 20,
  parameter int unsigned TrainTimeout = 8192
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
  output logic [5:0]               window_o,
  output logic [15:0]              train_timeout_o,
  output logic [15:0]              recal_interval_o,
  output logic [15:0]              recal_step_o,
  output logic                     err_by_subchannel_o,
  output logic [5:0]               err_select_o,
  output logic                     err_clear_o,       // pulse: ERR_SELECT written

  // STATUS
  input  logic [31:0]              status_i,
  input  logic [31:0]              codes_i,
  input  logic [Samplers-1:0]      saturated_i,
  input  logic [31:0]              chk_words_i,
  input  logic [CountWidth-1:0]    errors_i,
  input  logic [CountWidth-1:0]    error_words_i,
  input  logic [7*Samplers-1:0]    trims_i
);

  localparam int unsigned WindowCodes = 26;   // the narrowest window, ss

  // Only the bits that have a field are stored; the others read 0.
  logic [8:0]  control_q;
  logic [12:0] drv_q;
  logic [6:0]  code_q;
  logic [12:0] leg_q;
  logic [27:0] train_q;
  logic [31:0] recal_q;
  logic [6:0]  select_q;
  logic [31:0] control, drv, code, leg, train, recal, select;
  logic [6:0]  trim_words [Samplers];
  logic [$clog2(Samplers)-1:0] trim_index;

  // Reset values: 8 GBd, recalibration on, training word, 12-code minimum end run, 26-code narrowest window,
  // the training time-out, background search every 16384 words, one LSB every 64 words.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q   <= 9'h004;
      drv_q       <= '0;
      code_q      <= '0;
      leg_q       <= '0;
      train_q     <= {16'(TrainTimeout), 6'(WindowCodes), 6'd12};
      recal_q     <= {16'd64, 16'd16384};
      select_q    <= '0;
      step_o      <= 1'b0;
      relock_o    <= 1'b0;
      recal_now_o <= 1'b0;
      err_clear_o <= 1'b0;
    end else begin
      step_o      <= we_i && addr_i == 7'd1 && wdata_i[0];
      relock_o    <= we_i && addr_i == 7'd1 && wdata_i[1];
      recal_now_o <= we_i && addr_i == 7'd1 && wdata_i[2];
      err_clear_o <= we_i && addr_i == 7'd11;
      if (we_i) begin
        case (addr_i)
          7'd0:  control_q <= wdata_i[8:0];
          7'd2:  drv_q     <= {wdata_i[21:16], wdata_i[13:8], wdata_i[0]};
          7'd3:  code_q    <= {wdata_i[13:8], wdata_i[0]};
          7'd4:  leg_q     <= {wdata_i[21:16], wdata_i[13:8], wdata_i[0]};
          7'd5:  train_q   <= {wdata_i[31:16], wdata_i[13:8], wdata_i[5:0]};
          7'd6:  recal_q   <= wdata_i;
          7'd11: select_q  <= {wdata_i[8], wdata_i[5:0]};
          default: ;
        endcase
      end
    end
  end

  assign control = {22'd0, 1'b1, control_q};
  assign drv     = {10'd0, drv_q[12:7], 2'd0, drv_q[6:1], 7'd0, drv_q[0]};
  assign code    = {18'd0, code_q[6:1], 7'd0, code_q[0]};
  assign leg     = {10'd0, leg_q[12:7], 2'd0, leg_q[6:1], 7'd0, leg_q[0]};
  assign train   = {train_q[27:12], 2'd0, train_q[11:6], 2'd0, train_q[5:0]};
  assign recal   = recal_q;
  assign select  = {23'd0, select_q[6], 2'd0, select_q[5:0]};

  assign loopback_o       = control_q[0];
  assign hold_o           = control_q[1];
  assign recal_en_o       = control_q[2];
  assign chk_enable_o     = control_q[3];
  assign chk_prbs31_o     = control_q[4];
  assign tx_source_o      = control_q[7:5];
  assign pattern_force_o  = control_q[8];
  assign drv_override_o   = drv[0];
  assign drv_pu_o         = drv[13:8];
  assign drv_pd_o         = drv[21:16];
  assign code_override_o  = code[0];
  assign code_o           = code[13:8];
  assign leg_override_o   = leg[0];
  assign leg_a_o          = leg[13:8];
  assign leg_b_o          = leg[21:16];
  assign min_run_o        = train[5:0];
  assign window_o         = train[13:8];
  assign train_timeout_o  = train[31:16];
  assign recal_interval_o = recal[15:0];
  assign recal_step_o     = recal[31:16];
  assign err_select_o     = select[5:0];
  assign err_by_subchannel_o = select[8];

  // READ
  for (genvar i = 0; i < Samplers; i++) begin : g_trim
    assign trim_words[i] = trims_i[7 * i +: 7];
  end
  assign trim_index = $clog2(Samplers)'(addr_i - 7'd48);

  always_comb begin
    rdata_o = '0;
    case (addr_i)
      7'd0:  rdata_o = control;
      7'd2:  rdata_o = drv;
      7'd3:  rdata_o = code;
      7'd4:  rdata_o = leg;
      7'd5:  rdata_o = train;
      7'd6:  rdata_o = recal;
      7'd7:  rdata_o = status_i;
      7'd8:  rdata_o = codes_i;
      7'd9:  rdata_o = 32'(saturated_i);
      7'd10: rdata_o = chk_words_i;
      7'd11: rdata_o = select;
      7'd12: rdata_o = 32'(errors_i);
      7'd13: rdata_o = 32'(error_words_i);
      default: if (addr_i >= 7'd48 && 32'(addr_i) < 32'd48 + Samplers) rdata_o = 32'(trim_words[trim_index]);
    endcase
  end

endmodule
