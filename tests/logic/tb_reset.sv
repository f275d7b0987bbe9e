// Reset test: every output of dahchord_top known after reset, with the divider released last.
`timescale 1ps / 1ps

module tb_reset;

  logic         clk_word = 1'b0;
  logic         ck0 = 1'b0;
  logic         rst_n = 1'b1;
  logic         rx_pwr_ok = 1'b0;
  logic         p0 = 1'b0, p90 = 1'b0, p180 = 1'b0, p270 = 1'b0;
  logic [19:0]  sampler_q = '0;
  logic         cal_cmp = 1'b0;
  logic [6:0]   reg_addr = 7'd7;

  logic [79:0]  rx_word;
  logic         rx_valid;
  logic [31:0]  reg_rdata;
  logic [31:0]  leg_a, leg_b;
  logic [5:0]   tx_pu, tx_pd, cal_pu, cal_pd, dly_code;
  logic         cal_sel, cal_chop, cal_clk, lb_en, ck_div_rst;
  logic [139:0] trim;

  localparam int MaxRows = 100000;

  int unsigned lfsr = 32'h1;
  int          unknown [16];
  string       names [16];
  longint      release_ps;

  dahchord_top u_dut (
    .clk_word_i   (clk_word),
    .rst_ni       (rst_n),
    .ck0_i        (ck0),
    .p0_i         (p0),
    .p90_i        (p90),
    .p180_i       (p180),
    .p270_i       (p270),
    .rx_pwr_ok_i  (rx_pwr_ok),
    .tx_word_i    (80'h0),
    .rx_word_o    (rx_word),
    .rx_valid_o   (rx_valid),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (32'h0),
    .reg_we_i     (1'b0),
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

  // CORE AND TX CLOCKS
  always #1000 clk_word = ~clk_word;
  always #250  ck0 = ~ck0;

  // SUPPLY AND LOGIC RESET
  initial begin
    #1 rst_n = 1'b0;
    #9999 rx_pwr_ok = 1'b1;
    #10000 rst_n = 1'b1;
  end

  // SAMPLERS AND COMPARATOR
  // Known but changing levels, drawn from a fixed LFSR at each phase edge.
  function automatic int unsigned next_random();
    lfsr = lfsr * 32'd1664525 + 32'd1013904223;
    return lfsr;
  endfunction

  always @(posedge p0)   for (int k = 0; k < 5; k++) sampler_q[4 * k + 0] <= #40 next_random() >> 31;
  always @(posedge p90)  for (int k = 0; k < 5; k++) sampler_q[4 * k + 1] <= #40 next_random() >> 31;
  always @(posedge p180) for (int k = 0; k < 5; k++) sampler_q[4 * k + 2] <= #40 next_random() >> 31;
  always @(posedge p270) for (int k = 0; k < 5; k++) sampler_q[4 * k + 3] <= #40 next_random() >> 31;
  always @(posedge cal_clk) cal_cmp <= #100 next_random() >> 31;

  // PHASES FROM THE POWER-UP CASE
  // Rows before the file's own divider release are played from time 0, while the logic is still in
  // reset, and their last levels are held; the rest are played from the moment ck_div leaves reset.
  // After the last row the phases run on, clean, from its last p0 rising edge.
  longint row_time [MaxRows];
  logic [3:0] row_level [MaxRows];

  initial begin
    int file, rows, status, first;
    longint t_ps, last_p0_rise, start;
    int l0, l90, l180, l270;
    string path;

    if (!$value$plusargs("phases=%s", path)) $fatal(1, "no +phases= file");
    if (!$value$plusargs("release_ps=%d", release_ps)) $fatal(1, "no +release_ps= value");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    rows = 0;
    while (!$feof(file) && rows < MaxRows) begin
      status = $fscanf(file, "%d %d %d %d %d\n", t_ps, l0, l90, l180, l270);
      if (status != 5) break;
      row_time[rows]  = t_ps;
      row_level[rows] = {l270[0], l180[0], l90[0], l0[0]};
      rows++;
    end
    $fclose(file);
    $display("phase_rows = %0d", rows);

    first = 0;
    while (first < rows && row_time[first] < release_ps) begin
      if (row_time[first] > $time) #(row_time[first] - $time);
      {p270, p180, p90, p0} = row_level[first];
      first++;
    end

    wait (rst_n === 1'b1);
    @(negedge ck_div_rst);
    start = $time;
    last_p0_rise = -1;
    for (int r = first; r < rows; r++) begin
      if (start + row_time[r] - release_ps > $time) #(start + row_time[r] - release_ps - $time);
      if (row_level[r][0] && !p0) last_p0_rise = $time;
      {p270, p180, p90, p0} = row_level[r];
    end
    if (last_p0_rise < 0) $fatal(1, "no p0 edge after the release in %s", path);

    // Continue from the last p0 edge, so every phase keeps its quadrature.
    while ($time >= last_p0_rise + 500) last_p0_rise += 500;
    #(last_p0_rise + 500 - $time);
    forever begin
      p0 = 1'b1; p180 = 1'b0;
      #125 p90 = 1'b1; p270 = 1'b0;
      #125 p0 = 1'b0; p180 = 1'b1;
      #125 p90 = 1'b0; p270 = 1'b1;
      #125;
    end
  end

  // CHECKS
  task automatic check_outputs();
    if ($isunknown(rx_word))    unknown[0]++;
    if ($isunknown(rx_valid))   unknown[1]++;
    if ($isunknown(leg_a))      unknown[2]++;
    if ($isunknown(leg_b))      unknown[3]++;
    if ($isunknown(tx_pu))      unknown[4]++;
    if ($isunknown(tx_pd))      unknown[5]++;
    if ($isunknown(cal_pu))     unknown[6]++;
    if ($isunknown(cal_pd))     unknown[7]++;
    if ($isunknown(cal_sel))    unknown[8]++;
    if ($isunknown(cal_chop))   unknown[9]++;
    if ($isunknown(cal_clk))    unknown[10]++;
    if ($isunknown(lb_en))      unknown[11]++;
    if ($isunknown(trim))       unknown[12]++;
    if ($isunknown(dly_code))   unknown[13]++;
    if ($isunknown(ck_div_rst)) unknown[14]++;
    for (int address = 0; address < 128; address++) begin
      reg_addr = 7'(address);
      #1;
      if ($isunknown(reg_rdata)) unknown[15]++;
    end
    reg_addr = 7'd7;
  endtask

  initial begin
    int total;
    names = '{"rx_word_o", "rx_valid_o", "tx_leg_a_o", "tx_leg_b_o", "tx_pu_o", "tx_pd_o", "cal_pu_o",
              "cal_pd_o", "cal_sel_o", "cal_chop_o", "cal_clk_o", "lb_en_o", "trim_o", "dly_code_o",
              "ck_div_rst_o", "reg_rdata_o"};
    for (int i = 0; i < 16; i++) unknown[i] = 0;

    // Reset is complete 200 ns after the divider starts: bias wait, divider, RX reset and FIFO.
    wait (rst_n === 1'b1);
    @(negedge ck_div_rst);
    #200000;
    repeat (20) begin
      check_outputs();
      #50000;
    end

    total = 0;
    for (int i = 0; i < 16; i++) begin
      if (unknown[i] != 0) begin
        $display("unknown %s at %0d of 20 checks", names[i], unknown[i]);
        total++;
      end
    end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

  initial begin
    #5000000;
    $fatal(1, "reset test timed out: the divider never left reset");
  end

endmodule
