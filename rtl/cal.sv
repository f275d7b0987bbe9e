// Driver impedance calibration against the reference resistor, with background recalibration.
`timescale 1ps / 1ps

module cal #(
  parameter int unsigned SettleWords = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,          // relock or failure: the search ends, the codes stay
  input  logic        background_i,     // mission mode with recalibration enabled
  input  logic        search_now_i,     // register request for a background search, in mission mode
  input  logic [15:0] interval_i,       // word clocks between background searches
  input  logic [15:0] step_words_i,     // word clocks between one-LSB steps of the driver codes
  input  logic        cmp_i,            // tx_cal comparator, asynchronous
  output logic [5:0]  cal_pu_o,
  output logic [5:0]  cal_pd_o,
  output logic        cal_sel_o,        // 0 pull-up against Rref, 1 pull-down against pull-up copy
  output logic        cal_chop_o,
  output logic        cal_clk_o,
  output logic [5:0]  pu_o,             // driver codes, one LSB a step after the first search
  output logic [5:0]  pd_o,
  output logic        busy_o,
  output logic        done_o,           // pulse at the end of the start-up search
  output logic        pinned_o          // sticky: a search settled on code 0 or 63
);

  typedef enum logic [2:0] {Idle, Settle, Strobe, Decide, Next} state_e;

  state_e      state_q;
  logic [1:0]  search_q;               // 0 pu chop 0, 1 pu chop 1, 2 pd chop 0, 3 pd chop 1
  logic [2:0]  bit_q;
  logic [5:0]  code_q;
  logic [5:0]  first_q;
  logic [5:0]  pu_target_q, pd_target_q;
  logic [7:0]  wait_q;
  logic [1:0]  cmp_sync_q;
  logic        startup_q;
  logic [15:0] timer_q;
  logic [15:0] step_timer_q;
  logic [5:0]  trial;
  logic        keep;
  logic [6:0]  average;

  // Clock crossing: the comparator output is sampled two word clocks after its strobe, through
  // two flops.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) cmp_sync_q <= 2'b00;
    else         cmp_sync_q <= {cmp_sync_q[0], cmp_i};
  end

  assign trial = code_q | (6'd1 << bit_q);

  // A pull-up too strong lifts the node (1: lower pu); a pull-down too weak lifts it (1: raise pd).
  assign keep    = search_q[1] ? cmp_sync_q[1] : !cmp_sync_q[1];
  assign average = {1'b0, first_q} + {1'b0, code_q} + 7'd1;

  // SEARCH
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      search_q    <= 2'd0;
      bit_q       <= 3'd5;
      code_q      <= '0;
      first_q     <= '0;
      pu_target_q <= 6'd32;
      pd_target_q <= 6'd32;
      wait_q      <= '0;
      startup_q   <= 1'b0;
      timer_q     <= '0;
      cal_clk_o   <= 1'b0;
      done_o      <= 1'b0;
      pinned_o    <= 1'b0;
    end else if (abort_i) begin
      done_o    <= 1'b0;
      cal_clk_o <= 1'b0;
      startup_q <= 1'b0;
      timer_q   <= '0;
      search_q  <= 2'd0;
      state_q   <= Idle;
    end else begin
      done_o    <= 1'b0;
      cal_clk_o <= 1'b0;
      case (state_q)
        Idle: begin
          timer_q <= background_i ? timer_q + 16'd1 : 16'd0;
          if (start_i || (background_i && (timer_q >= interval_i || search_now_i))) begin
            startup_q <= start_i;
            timer_q   <= '0;
            search_q  <= 2'd0;
            bit_q     <= 3'd5;
            code_q    <= '0;
            wait_q    <= '0;
            state_q   <= Settle;
          end
        end
        Settle: begin
          wait_q <= wait_q + 8'd1;
          if (wait_q == SettleWords[7:0]) state_q <= Strobe;
        end
        Strobe: begin
          cal_clk_o <= 1'b1;
          wait_q    <= '0;
          state_q   <= Decide;
        end
        Decide: begin
          wait_q <= wait_q + 8'd1;
          if (wait_q == 8'd3) begin
            if (keep) code_q <= trial;
            state_q <= Next;
          end
        end
        default: begin
          wait_q <= '0;
          if (bit_q != 3'd0) begin
            bit_q   <= bit_q - 3'd1;
            state_q <= Settle;
          end else begin
            if (code_q == 6'd0 || code_q == 6'd63) pinned_o <= 1'b1;
            bit_q  <= 3'd5;
            code_q <= '0;
            case (search_q)
              2'd0: first_q <= code_q;
              2'd1: pu_target_q <= average[6:1];
              2'd2: first_q <= code_q;
              default: pd_target_q <= average[6:1];
            endcase
            search_q <= search_q + 2'd1;
            if (search_q == 2'd3) begin
              done_o  <= startup_q;
              state_q <= Idle;
            end else begin
              state_q <= Settle;
            end
          end
        end
      endcase
    end
  end

  // Each search holds one chop polarity, and the two settled codes are averaged, so the comparator
  // offset cancels instead of stalling one chopped search at the offset.
  assign cal_sel_o  = search_q[1];
  assign cal_chop_o = search_q[0];
  assign cal_pu_o   = search_q[1] ? pu_target_q : (state_q == Idle ? pu_target_q : trial);
  assign cal_pd_o   = search_q[1] ? (state_q == Idle ? pd_target_q : trial) : pd_target_q;
  assign busy_o     = (state_q != Idle);

  // DRIVER CODES
  // The start-up result is applied at once; a background result is approached one LSB at a word
  // boundary every step_words_i word clocks, so the link stays up.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pu_o         <= 6'd32;
      pd_o         <= 6'd32;
      step_timer_q <= '0;
    end else if (done_o) begin
      pu_o         <= pu_target_q;
      pd_o         <= pd_target_q;
      step_timer_q <= '0;
    end else if (background_i && step_timer_q >= step_words_i) begin
      step_timer_q <= '0;
      if (pu_o < pu_target_q) pu_o <= pu_o + 6'd1;
      else if (pu_o > pu_target_q) pu_o <= pu_o - 6'd1;
      if (pd_o < pd_target_q) pd_o <= pd_o + 6'd1;
      else if (pd_o > pd_target_q) pd_o <= pd_o - 6'd1;
    end else begin
      step_timer_q <= step_timer_q + 16'd1;
    end
  end

endmodule
