// Supply time-out test of the sequencer alone.
`timescale 1ps / 1ps

module tb_seq_supply #(
  parameter int unsigned SupplyTimeout = 40,
  parameter int unsigned BiasWords     = 16
);

  localparam logic [3:0] StateFail = 4'd7;
  localparam int         Never     = -1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pwr_ok = 1'b0;
  logic       relock = 1'b0;
  logic       ck_div_rst, timeout, failed;
  logic [3:0] state, fail_state;

  seq #(
    .BiasWords     (BiasWords),
    .SupplyTimeout (SupplyTimeout)
  ) u_seq (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .rx_pwr_ok_i      (pwr_ok),
    .hold_i           (1'b0),
    .step_i           (1'b0),
    .relock_i         (relock),
    .train_timeout_i  (16'd8192),
    .cal_done_i       (1'b0),
    .cal_pinned_i     (1'b0),
    .train_done_i     (1'b0),
    .train_failed_i   (1'b0),
    .ck_div_rst_o     (ck_div_rst),
    .rx_rst_no        (),
    .fifo_rst_no      (),
    .cal_start_o      (),
    .offset_start_o   (),
    .sweep_start_o    (),
    .recentre_start_o (),
    .train_abort_o    (),
    .mission_o        (),
    .state_o          (state),
    .tx_pattern_o     (),
    .done_o           (),
    .timeout_o        (timeout),
    .failed_o         (failed),
    .fail_state_o     (fail_state)
  );

  always #1000 clk = ~clk;

  // WORD STEPS
  // Inputs change on the falling edge and outputs are read 1 ps after the rising edge. Words are
  // counted from the reset release or the relock edge, the first rising edge after it being word 1.
  task automatic restart();
    @(negedge clk);
    rst_n  = 1'b0;
    pwr_ok = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic relock_pulse(input string name);
    @(negedge clk);
    relock = 1'b1;
    @(posedge clk);
    #1 $display("%s_entry_state = %0d", name, state);
    @(negedge clk);
    relock = 1'b0;
  endtask

  // Runs words, raising the supply before word up_word and dropping it before word down_word (Never
  // for neither), and prints the words at which Fail was entered and ck_div released, and the flags.
  task automatic watch(input string name, input int up_word, input int down_word, input int words);
    int fail_word, release_word;
    fail_word    = Never;
    release_word = Never;
    for (int word = 1; word <= words; word++) begin
      if (word == up_word)   pwr_ok = 1'b1;
      if (word == down_word) pwr_ok = 1'b0;
      @(posedge clk);
      #1;
      if (state == StateFail && fail_word == Never) fail_word = word;
      if (!ck_div_rst && release_word == Never)     release_word = word;
      @(negedge clk);
    end
    $display("%s_fail_word = %0d", name, fail_word);
    $display("%s_release_word = %0d", name, release_word);
    $display("%s_failed = %0d", name, failed);
    $display("%s_timeout = %0d", name, timeout);
    $display("%s_fail_state = %0d", name, fail_state);
    $display("%s_state = %0d", name, state);
  endtask

  // CASES
  initial begin
    int words;
    words = 3 * SupplyTimeout;

    restart();
    watch("never", Never, Never, words);
    relock_pulse("relock_down");
    watch("relock_down", Never, Never, words);
    pwr_ok = 1'b1;
    repeat (4) @(negedge clk);
    relock_pulse("relock_up");
    watch("relock_up", Never, Never, words);

    restart();
    watch("early", 5, Never, words);

    restart();
    watch("in_time", SupplyTimeout - 2, Never, words);

    restart();
    watch("late", SupplyTimeout - 1, Never, words);

    restart();
    watch("dropout", 5, 5 + BiasWords - 6, words);

    $display("cases_done = 1");
    $finish;
  end

endmodule
