// Logic of one dahchord slice: transmit path, receive path, calibration, training and registers.
`timescale 1ps / 1ps

module dahchord_top (
  // CLOCKS AND RESET
  input  logic         clk_word_i,      // core word clock, 500 MHz
  input  logic         rst_ni,
  input  logic         ck0_i,           // TX 2 GHz
  input  logic         p0_i,            // RX 2 GHz phases from ck_div
  input  logic         p90_i,
  input  logic         p180_i,
  input  logic         p270_i,
  input  logic         rx_pwr_ok_i,

  // CORE DATA AND REGISTERS
  input  logic [79:0]  tx_word_i,
  output logic [79:0]  rx_word_o,
  output logic         rx_valid_o,
  input  logic [6:0]   reg_addr_i,
  input  logic [31:0]  reg_wdata_i,
  input  logic         reg_we_i,
  output logic [31:0]  reg_rdata_o,

  // TRANSMITTER
  output logic [31:0]  tx_leg_a_o,      // tx_mux4 d0..d3 of leg A, driver d at [4d +: 4]
  output logic [31:0]  tx_leg_b_o,
  output logic [5:0]   tx_pu_o,
  output logic [5:0]   tx_pd_o,
  output logic [5:0]   cal_pu_o,
  output logic [5:0]   cal_pd_o,
  output logic         cal_sel_o,
  output logic         cal_chop_o,
  output logic         cal_clk_o,
  input  logic         cal_cmp_i,
  output logic         lb_en_o,

  // RECEIVER
  input  logic [19:0]  sampler_q_i,     // sampler 4k+j
  output logic [139:0] trim_o,
  output logic [5:0]   dly_code_o,
  output logic         ck_div_rst_o
);

  localparam int unsigned CountWidth = 24;
  localparam int unsigned Samplers   = 20;

  // DURATIONS AND TIME-OUTS IN WORD CLOCKS
  // A pass of the offset search is nine trials a group of samplers (each a word to write the trim,
  // then settling, counting and a step) and a word to store the result; the driver calibration is
  // four six-bit searches. Each time-out is twice its state's duration; Train's, a register, resets
  // to eight sweeps, since a sweep restarts while the far end is not yet sending the training word.
  localparam int unsigned CalSettleWords    = 8;
  localparam int unsigned OffsetStartWords  = 32;
  localparam int unsigned OffsetSettleWords = 8;
  localparam int unsigned OffsetCountWords  = 16;
  localparam int unsigned Groups            = Samplers / ((Samplers + 19) / 20);
  localparam int unsigned SweepStartWords   = 32;
  localparam int unsigned SweepSettleWords  = 8;
  localparam int unsigned SweepCheckWords   = 4;
  localparam int unsigned CalWords          = 1 + 4 * 6 * (CalSettleWords + 7);
  localparam int unsigned SweepWords        = SweepStartWords - SweepSettleWords + 2
                                            + 64 * (SweepSettleWords + SweepCheckWords + 1);
  localparam int unsigned OffsetWords       = OffsetStartWords - OffsetSettleWords
                                            + Groups * (9 * (OffsetSettleWords + OffsetCountWords + 2) + 1);
  localparam logic [79:0]  TrainingWord = 80'hcb0af800774fe5a3517c;

  // REGISTER FIELDS
  logic        loopback, hold, step, relock, recal_now, recal_en;
  logic        chk_enable, chk_prbs31, pattern_force;
  logic [2:0]  tx_source;
  logic        drv_override, code_override, leg_override;
  logic [5:0]  drv_pu, drv_pd, override_code, leg_a, leg_b, min_run, window;
  logic        err_by_subchannel, err_clear;
  logic [5:0]  err_select;
  logic [15:0] train_timeout, recal_interval, recal_step;

  // SEQUENCER
  logic        ck_div_rst, rx_rst_n, fifo_rst_n, mission, seq_failed, seq_timeout;
  logic        cal_start, offset_start, sweep_start, recentre_start, train_abort;
  logic [3:0]  state, fail_state;
  logic [4:0]  done_flags;
  logic [1:0]  tx_pattern;

  // CALIBRATION AND TRAINING
  logic [5:0]  cal_pu_code, cal_pd_code, cal_pu_applied, cal_pd_applied;
  logic        cal_busy, cal_done, cal_pinned;
  logic [5:0]  delay_code;
  logic [3:0]  slip;
  logic        train_busy, train_done, train_failed, no_window, no_lock;
  logic [19:0] saturated;

  // DATA PATH
  logic [2:0]   source;
  logic [2:0]   source_q;
  logic [79:0]  prbs_word, tx_bits;
  logic [191:0] encoded;
  logic         legs_held;
  logic [11:0]  held_legs;
  logic         rst_p0_n, rx_word_clk;
  logic [79:0]  raw, fifo_word;
  logic         fifo_valid, fifo_error;
  logic         aligned_valid;
  logic [79:0]  aligned_word;
  logic [1:0]   phase_base;
  logic [15:0]  match;
  logic         chk_locked, chk_full;
  logic [31:0]  chk_words;
  logic [CountWidth-1:0] errors, error_words;

  regs #(
    .CountWidth   (CountWidth),
    .Samplers     (Samplers),
    .TrainTimeout (8 * SweepWords)
  ) u_regs (
    .clk_i            (clk_word_i),
    .rst_ni           (rst_ni),
    .addr_i           (reg_addr_i),
    .wdata_i          (reg_wdata_i),
    .we_i             (reg_we_i),
    .rdata_o          (reg_rdata_o),
    .loopback_o       (loopback),
    .hold_o           (hold),
    .step_o           (step),
    .relock_o         (relock),
    .recal_now_o      (recal_now),
    .recal_en_o       (recal_en),
    .chk_enable_o     (chk_enable),
    .chk_prbs31_o     (chk_prbs31),
    .tx_source_o      (tx_source),
    .pattern_force_o  (pattern_force),
    .drv_override_o   (drv_override),
    .drv_pu_o         (drv_pu),
    .drv_pd_o         (drv_pd),
    .code_override_o  (code_override),
    .code_o           (override_code),
    .leg_override_o   (leg_override),
    .leg_a_o          (leg_a),
    .leg_b_o          (leg_b),
    .min_run_o        (min_run),
    .window_o         (window),
    .train_timeout_o  (train_timeout),
    .recal_interval_o (recal_interval),
    .recal_step_o     (recal_step),
    .err_by_subchannel_o (err_by_subchannel),
    .err_select_o     (err_select),
    .err_clear_o      (err_clear),
    .status_i         ({8'd0, chk_full, train_busy, cal_busy, chk_locked, fail_state, fifo_error, no_lock,
                        no_window,
                        |saturated, cal_pinned, seq_timeout, seq_failed, done_flags, state}),
    .codes_i          ({4'd0, slip, 2'd0, delay_code, 2'd0, tx_pd_o, 2'd0, tx_pu_o}),
    .saturated_i      (saturated),
    .chk_words_i      (chk_words),
    .errors_i         (errors),
    .error_words_i    (error_words),
    .trims_i          (trim_o)
  );

  seq #(
    .CalTimeout    (2 * CalWords),
    .OffsetTimeout (2 * OffsetWords)
  ) u_seq (
    .clk_i            (clk_word_i),
    .rst_ni           (rst_ni),
    .rx_pwr_ok_i      (rx_pwr_ok_i),
    .hold_i           (hold),
    .step_i           (step),
    .relock_i         (relock),
    .train_timeout_i  (train_timeout),
    .cal_done_i       (cal_done),
    .cal_pinned_i     (cal_pinned),
    .train_done_i     (train_done),
    .train_failed_i   (train_failed),
    .ck_div_rst_o     (ck_div_rst),
    .rx_rst_no        (rx_rst_n),
    .fifo_rst_no      (fifo_rst_n),
    .cal_start_o      (cal_start),
    .offset_start_o   (offset_start),
    .sweep_start_o    (sweep_start),
    .recentre_start_o (recentre_start),
    .train_abort_o    (train_abort),
    .mission_o        (mission),
    .state_o          (state),
    .tx_pattern_o     (tx_pattern),
    .done_o           (done_flags),
    .timeout_o        (seq_timeout),
    .failed_o         (seq_failed),
    .fail_state_o     (fail_state)
  );

  // TRANSMIT PATTERN
  always_comb begin
    if (pattern_force)          source = tx_source;
    else if (tx_pattern == 2'd2) source = tx_source;
    else if (tx_pattern == 2'd1) source = 3'd0;
    else                        source = 3'd4;
  end

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) source_q <= 3'd4;
    else         source_q <= source;
  end

  prbs_gen u_prbs_gen (
    .clk_i     (clk_word_i),
    .rst_ni    (rst_ni),
    .prbs31_i  (source == 3'd2),
    .restart_i (source != source_q),
    .advance_i (1'b1),
    .word_o    (prbs_word)
  );

  always_comb begin
    case (source)
      3'd0:    tx_bits = TrainingWord;
      3'd1,
      3'd2:    tx_bits = prbs_word;
      default: tx_bits = tx_word_i;
    endcase
  end

  for (genvar u = 0; u < 16; u++) begin : g_enc
    cnrz5_enc u_enc (
      .bits_i  (tx_bits[5 * u +: 5]),
      .leg_a_o (encoded[12 * u +: 6]),
      .leg_b_o (encoded[12 * u + 6 +: 6])
    );
  end

  // Constant legs, an override or +1/3, are put in by the gearbox in every UI of the word.
  assign legs_held = leg_override || source == 3'd4;
  assign held_legs = leg_override ? {leg_b, leg_a} : {6'b000000, 6'b111111};

  tx_gear u_tx_gear (
    .clk_word_i (clk_word_i),
    .rst_ni     (rst_ni),
    .legs_i     (encoded),
    .held_i     (legs_held),
    .held_legs_i (held_legs),
    .ck0_i      (ck0_i),
    .leg_a_o    (tx_leg_a_o),
    .leg_b_o    (tx_leg_b_o)
  );

  // DRIVER CALIBRATION
  cal #(.SettleWords(CalSettleWords)) u_cal (
    .clk_i        (clk_word_i),
    .rst_ni       (rst_ni),
    .start_i      (cal_start),
    .abort_i      (train_abort),
    .background_i (mission && recal_en),
    .search_now_i (recal_now),
    .interval_i   (recal_interval),
    .step_words_i (recal_step),
    .cmp_i        (cal_cmp_i),
    .cal_pu_o     (cal_pu_code),
    .cal_pd_o     (cal_pd_code),
    .cal_sel_o    (cal_sel_o),
    .cal_chop_o   (cal_chop_o),
    .cal_clk_o    (cal_clk_o),
    .pu_o         (cal_pu_applied),
    .pd_o         (cal_pd_applied),
    .busy_o       (cal_busy),
    .done_o       (cal_done),
    .pinned_o     (cal_pinned)
  );
  assign cal_pu_o = cal_pu_code;
  assign cal_pd_o = cal_pd_code;
  assign tx_pu_o  = drv_override ? drv_pu : cal_pu_applied;
  assign tx_pd_o  = drv_override ? drv_pd : cal_pd_applied;

  // RECEIVE PATH
  rx_retime u_rx_retime (
    .p0_i        (p0_i),
    .p90_i       (p90_i),
    .p180_i      (p180_i),
    .p270_i      (p270_i),
    .rst_ni      (rx_rst_n),
    .sampler_q_i (sampler_q_i),
    .rst_p0_no   (rst_p0_n),
    .word_clk_o  (rx_word_clk),
    .raw_o       (raw)
  );

  rx_fifo #(.Width(80), .Depth(4)) u_rx_fifo (
    .wclk_i   (rx_word_clk),
    .wrst_ni  (rst_p0_n),
    .wdata_i  (raw),
    .rclk_i   (clk_word_i),
    .rrst_ni  (fifo_rst_n),
    .rdata_o  (fifo_word),
    .rvalid_o (fifo_valid),
    .error_o  (fifo_error)
  );

  rx_align u_rx_align (
    .clk_i        (clk_word_i),
    .rst_ni       (fifo_rst_n),
    .valid_i      (fifo_valid),
    .raw_i        (fifo_word),
    .slip_i       (slip),
    .valid_o      (aligned_valid),
    .word_o       (aligned_word),
    .phase_base_o (phase_base),
    .match_o      (match)
  );

  train #(
    .Samplers          (Samplers),
    .OffsetStartWords  (OffsetStartWords),
    .OffsetSettleWords (OffsetSettleWords),
    .OffsetCountWords  (OffsetCountWords),
    .SweepStartWords   (SweepStartWords),
    .SweepSettleWords  (SweepSettleWords),
    .SweepCheckWords   (SweepCheckWords)
  ) u_train (
    .clk_i            (clk_word_i),
    .rst_ni           (rst_ni),
    .offset_start_i   (offset_start),
    .recentre_start_i (recentre_start),
    .sweep_start_i    (sweep_start),
    .abort_i          (train_abort),
    .code_reset_i     (ck_div_rst),
    .raw_valid_i      (fifo_valid),
    .raw_i            (fifo_word),
    .match_valid_i    (aligned_valid),
    .match_i          (match),
    .min_run_i        (min_run),
    .window_i         (window),
    .code_override_i  (code_override),
    .override_code_i  (override_code),
    .trim_o           (trim_o),
    .delay_code_o     (delay_code),
    .slip_o           (slip),
    .busy_o           (train_busy),
    .done_o           (train_done),
    .failed_o         (train_failed),
    .saturated_o      (saturated),
    .no_window_o      (no_window),
    .no_lock_o        (no_lock),
    .trace_valid_o    (),
    .trace_code_o     (),
    .trace_pass_o     ()
  );

  prbs_chk #(.CountWidth(CountWidth)) u_prbs_chk (
    .clk_i        (clk_word_i),
    .rst_ni       (fifo_rst_n),
    .enable_i     (chk_enable && mission),
    .prbs31_i     (chk_prbs31),
    .valid_i      (aligned_valid),
    .word_i       (aligned_word),
    .phase_base_i (phase_base),
    .by_subchannel_i (err_by_subchannel),
    .select_i     (err_select[4:0]),
    .clear_i      (err_clear),
    .locked_o     (chk_locked),
    .words_o      (chk_words),
    .errors_o     (errors),
    .error_words_o (error_words),
    .full_o       (chk_full)
  );

  // OUTPUTS
  // The delay code is held at 0 while ck_div is in reset, so the divider starts on a quiet line,
  // and train keeps it there until the sweep, so the FIFO starts at the sweep's first phase.
  assign dly_code_o   = ck_div_rst ? 6'd0 : delay_code;
  assign ck_div_rst_o = ck_div_rst;
  assign lb_en_o      = loopback;
  assign rx_word_o    = aligned_word;
  assign rx_valid_o   = aligned_valid && mission;

endmodule
