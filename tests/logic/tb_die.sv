// One die of the logic bench: dahchord_top, RX phases gated by ck_div, behavioural samplers.
`timescale 1ps / 1ps

module tb_die #(
  parameter int unsigned Seed = 1
) (
  input logic clk_word_i,
  input logic ck0_i,
  input logic ref0_i,
  input logic ref90_i,
  input logic ref180_i,
  input logic ref270_i
);

  // DRIVEN FROM COCOTB
  logic        rst_n;
  logic        rx_pwr_ok = 1'b0;
  logic [79:0] decisions = '0;        // four RX cycles of 20 sampler decisions, for the next word
  logic        cal_cmp = 1'b0;
  logic [1:0]  divider_start = 2'd0;  // extra p0 cycles before the divider runs after its reset
  logic [6:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [79:0] tx_word = '0;

  // OBSERVED FROM COCOTB
  logic [255:0] tx_history = '0;
  logic [255:0] tx_ui_wire;
  logic [255:0] tx_ui = '0;           // last word's 16 UI: legs A at [16u +: 8], B at [16u+8 +: 8]
  logic [31:0]  reg_rdata;
  logic [79:0]  rx_word;
  logic         rx_valid;
  logic [31:0]  leg_a, leg_b;
  logic [5:0]   tx_pu, tx_pd, cal_pu, cal_pd;
  logic         cal_sel, cal_chop, cal_clk, lb_en;
  logic [139:0] trim;
  logic [5:0]   dly_code;
  logic         ck_div_rst;

  logic [79:0] decisions_q;
  logic [19:0] cycle_decisions;
  logic [1:0]  slot = 2'd0;
  logic [1:0]  cycle_slot;
  int unsigned word_count = 0;
  int unsigned last_word_count = 0;
  logic [1:0]  start_count;
  logic        run_request;
  logic        run0, run90, run180, run270;
  logic        p0, p90, p180, p270;
  logic [19:0] sampler_q;
  int unsigned random_state;

  dahchord_top u_dut (
    .clk_word_i   (clk_word_i),
    .rst_ni       (rst_n),
    .ck0_i        (ck0_i),
    .p0_i         (p0),
    .p90_i        (p90),
    .p180_i       (p180),
    .p270_i       (p270),
    .rx_pwr_ok_i  (rx_pwr_ok),
    .tx_word_i    (tx_word),
    .rx_word_o    (rx_word),
    .rx_valid_o   (rx_valid),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_we_i     (reg_we),
    .reg_rdata_o  (reg_rdata),
    .tx_leg_a_o   (leg_a),
    .tx_leg_b_o   (leg_b),
    .tx_pu_o      (tx_pu),
    .tx_pd_o      (tx_pd),
    .cal_pu_o     (cal_pu),
    .cal_pd_o     (cal_pd),
    .cal_sel_o    (cal_sel),
    .cal_chop_o   (cal_chop),
    .cal_clk_o    (cal_clk),
    .cal_cmp_i    (cal_cmp),
    .lb_en_o      (lb_en),
    .sampler_q_i  (sampler_q),
    .trim_o       (trim),
    .dly_code_o   (dly_code),
    .ck_div_rst_o (ck_div_rst)
  );

  // TX LEGS AS LAUNCHED
  always @(posedge ck0_i) tx_history <= {leg_b, leg_a, tx_history[255:64]};

  for (genvar c = 0; c < 4; c++) begin : g_cycle
    for (genvar n = 0; n < 4; n++) begin : g_ui
      for (genvar d = 0; d < 8; d++) begin : g_driver
        assign tx_ui_wire[16 * (4 * c + n) + d]     = tx_history[64 * c + 4 * d + n];
        assign tx_ui_wire[16 * (4 * c + n) + 8 + d] = tx_history[64 * c + 32 + 4 * d + n];
      end
    end
  end

  always @(posedge clk_word_i) tx_ui <= tx_ui_wire;

  // DECISIONS, ONE RX CYCLE AT EACH REFERENCE P0 EDGE
  always @(posedge clk_word_i) decisions_q <= decisions;

  // The first reference edge after each word clock edge takes slot 0.
  always @(posedge clk_word_i) word_count <= word_count + 1;

  always @(posedge ref0_i) begin
    cycle_slot = (word_count != last_word_count) ? 2'd0 : slot + 2'd1;
    cycle_decisions <= decisions_q[20 * cycle_slot +: 20];
    slot            <= cycle_slot;
    last_word_count <= word_count;
  end

  // DIVIDER: HELD IN RESET, THEN STARTED
  // Each phase is gated at its own rising edge, so starting and stopping leave no runt pulse here;
  // the reset test drives the glitches of a real start.
  always @(posedge ref0_i) begin
    if (ck_div_rst) begin
      run_request <= 1'b0;
      start_count <= divider_start;
    end else if (start_count != 2'd0) begin
      start_count <= start_count - 2'd1;
    end else begin
      run_request <= 1'b1;
    end
  end
  always @(posedge ref0_i)   run0   <= run_request;
  always @(posedge ref90_i)  run90  <= run0;
  always @(posedge ref180_i) run180 <= run0;
  always @(posedge ref270_i) run270 <= run0;

  assign p0   = ref0_i & run0;
  assign p90  = ref90_i & run90;
  assign p180 = ref180_i & run180;
  assign p270 = ref270_i & run270;

  // SAMPLERS
  // Clock-to-q is drawn from 20 to 130 ps at every decision, the range of rx_sa at ff to beyond ss.
  // A falling reset edge at 1 ps, so the asynchronous resets act from the start.
  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
  end

  initial begin
    random_state = Seed;
    sampler_q    = '0;
    run_request  = 1'b0;
    start_count  = 2'd0;
    run0 = 1'b0; run90 = 1'b0; run180 = 1'b0; run270 = 1'b0;
  end

  function automatic int unsigned clock_to_q_ps();
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return 19 + (random_state >> 8) % 111;
  endfunction

  // Each decision is read 1 ps after its clock edge, once the cycle's decisions have been loaded
  // at the same reference edge.
  always @(posedge p0)   begin #1; for (int k = 0; k < 5; k++) sampler_q[4 * k + 0] <= #(clock_to_q_ps()) cycle_decisions[4 * k + 0]; end
  always @(posedge p90)  begin #1; for (int k = 0; k < 5; k++) sampler_q[4 * k + 1] <= #(clock_to_q_ps()) cycle_decisions[4 * k + 1]; end
  always @(posedge p180) begin #1; for (int k = 0; k < 5; k++) sampler_q[4 * k + 2] <= #(clock_to_q_ps()) cycle_decisions[4 * k + 2]; end
  always @(posedge p270) begin #1; for (int k = 0; k < 5; k++) sampler_q[4 * k + 3] <= #(clock_to_q_ps()) cycle_decisions[4 * k + 3]; end

endmodule
