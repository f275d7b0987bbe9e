// Loopback register test: CONTROL bit 0 written set and clear through dahchord_top, lb_en_o read back.
`timescale 1ps / 1ps

module loopback_regs;

  logic         clk_word = 1'b0;
  logic         ck0 = 1'b0;
  logic         rst_n = 1'b1;
  logic [6:0]   reg_addr = 7'd0;
  logic [31:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [31:0]  control;

  logic [79:0]  rx_word;
  logic         rx_valid;
  logic [31:0]  reg_rdata;
  logic [31:0]  leg_a, leg_b;
  logic [5:0]   tx_pu, tx_pd, cal_pu, cal_pd, dly_code;
  logic         cal_sel, cal_chop, cal_clk, lb_en, ck_div_rst;
  logic [139:0] trim;

  dahchord_top u_dut (
    .clk_word_i   (clk_word),
    .rst_ni       (rst_n),
    .ck0_i        (ck0),
    .p0_i         (1'b0),
    .p90_i        (1'b0),
    .p180_i       (1'b0),
    .p270_i       (1'b0),
    .rx_pwr_ok_i  (1'b0),
    .tx_word_i    (80'h0),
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
    .cal_cmp_i    (1'b0),
    .lb_en_o      (lb_en),
    .sampler_q_i  (20'h0),
    .trim_o       (trim),
    .dly_code_o   (dly_code),
    .ck_div_rst_o (ck_div_rst)
  );

  // CLOCKS
  always #1000 clk_word = ~clk_word;
  always #250  ck0 = ~ck0;

  // REGISTER ACCESS
  task automatic write_reg(input logic [6:0] address, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we    = 1'b0;
    repeat (2) @(negedge clk_word);
  endtask

  task automatic read_reg(input logic [6:0] address, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (2) @(negedge clk_word);
    read_reg(7'd0, control);
    $display("control_reset = %h", control);
    $display("lb_en_reset = %b", lb_en);

    write_reg(7'd0, control | 32'h1);
    read_reg(7'd0, control);
    $display("control_set = %h", control);
    $display("lb_en_set = %b", lb_en);

    write_reg(7'd0, control & ~32'h1);
    read_reg(7'd0, control);
    $display("control_clear = %h", control);
    $display("lb_en_clear = %b", lb_en);
    $finish;
  end

endmodule
