// Link sequencer: bias wait, divider and RX reset release, calibration, training and mission mode.
`timescale 1ps / 1ps

module seq #(
  parameter int unsigned BiasWords       = 16,     // twice rx_bias's settling time at ss
  parameter int unsigned RxResetWords    = 8,      // 32 p0 periods after ck_div leaves reset
  parameter int unsigned FifoWords       = 3,
  parameter int unsigned CalTimeout      = 1024,   // dahchord_top gives twice each duration
  parameter int unsigned OffsetTimeout   = 9216,
  parameter int unsigned SupplyTimeout   = 65535
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        rx_pwr_ok_i,       // RX supply up, asynchronous
  input  logic        hold_i,
  input  logic        step_i,
  input  logic        relock_i,          // restart the divider and RX path, then train again
  input  logic [15:0] train_timeout_i,
  input  logic        cal_done_i,
  input  logic        cal_pinned_i,
  input  logic        train_done_i,
  input  logic        train_failed_i,
  output logic        ck_div_rst_o,
  output logic        rx_rst_no,
  output logic        fifo_rst_no,
  output logic        cal_start_o,
  output logic        offset_start_o,
  output logic        sweep_start_o,
  output logic        recentre_start_o,
  output logic        train_abort_o,    // also ends a driver calibration search
  output logic        mission_o,
  output logic [3:0]  state_o,
  output logic [1:0]  tx_pattern_o,      // 0 zero-differential, 1 training word, 2 mission source
  output logic [4:0]  done_o,            // cal, offset, train, re-centre, mission
  output logic        timeout_o,
  output logic        failed_o,
  output logic [3:0]  fail_state_o
);

  typedef enum logic [3:0] {
    Bias, Release, Cal, Offset, Train, Recentre, Mission, Fail, Hold
  } state_e;

  state_e      state_q, pending_q;
  logic        armed_q;             // held inside Train or Re-centre, its pattern already sent
  logic [1:0]  pwr_sync_q;
  logic [15:0] words_q;
  logic [15:0] supply_words_q;      // words in Bias without the supply
  logic        timed_out;
  logic        advance;
  logic        relock_q;
  logic        centred_q;           // the trims have been re-centred since offset calibration
  logic        failing;
  state_e      target;

  // Clock crossing: the RX supply-good level is taken into the word clock domain by two flops.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) pwr_sync_q <= 2'b00;
    else         pwr_sync_q <= {pwr_sync_q[0], rx_pwr_ok_i};
  end

  // TIME-OUTS
  // The supply count is kept, not cleared, when the supply drops out again, so a chattering supply
  // also ends in Fail.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)              supply_words_q <= '0;
    else if (state_q != Bias) supply_words_q <= '0;
    else if (!pwr_sync_q[1])  supply_words_q <= supply_words_q + 16'd1;
  end

  always_comb begin
    case (state_q)
      Bias:                  timed_out = (supply_words_q >= 16'(SupplyTimeout));
      Cal:                   timed_out = (words_q >= 16'(CalTimeout));
      Offset, Recentre:      timed_out = (words_q >= 16'(OffsetTimeout));
      Train:                 timed_out = (words_q >= train_timeout_i);
      default:               timed_out = 1'b0;
    endcase
  end

  // NEXT STATE
  always_comb begin
    advance = 1'b0;
    failing = 1'b0;
    target  = state_q;
    case (state_q)
      // A relock keeps the driver codes and sampler trims once their calibrations have finished, and
      // goes straight to the delay sweep, and from there to mission mode once the trims have been
      // re-centred; else it goes through them.
      Release: if (words_q == 16'(RxResetWords + FifoWords)) begin
        advance = 1'b1;
        if (!relock_q || !done_o[0]) target = Cal;
        else if (!done_o[1])          target = Offset;
        else                          target = Train;
      end
      Cal: if (cal_done_i) begin
        failing = cal_pinned_i;
        advance = !cal_pinned_i;
        target  = Offset;
      end
      Offset: begin
        failing = train_failed_i;
        advance = train_done_i && !train_failed_i;
        target  = Train;
      end
      // A sweep that finds nothing starts again inside train, so only the time-out ends this state.
      Train: begin
        advance = train_done_i;
        if (relock_q && centred_q) target = Mission;
        else                       target = Recentre;
      end
      Recentre: begin
        failing = train_failed_i;
        advance = train_done_i && !train_failed_i;
        target  = Mission;
      end
      Hold: begin
        advance = step_i;
        target  = pending_q;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Bias;
      pending_q        <= Bias;
      armed_q          <= 1'b0;
      words_q          <= '0;
      ck_div_rst_o     <= 1'b1;
      rx_rst_no        <= 1'b0;
      fifo_rst_no      <= 1'b0;
      cal_start_o      <= 1'b0;
      offset_start_o   <= 1'b0;
      sweep_start_o    <= 1'b0;
      recentre_start_o <= 1'b0;
      train_abort_o    <= 1'b0;
      done_o           <= '0;
      timeout_o        <= 1'b0;
      failed_o         <= 1'b0;
      fail_state_o     <= '0;
      relock_q         <= 1'b0;
      centred_q        <= 1'b0;
    end else if (relock_i && state_q != Bias && state_q != Release) begin
      state_q       <= Bias;
      words_q       <= '0;
      armed_q       <= 1'b0;
      relock_q      <= 1'b1;
      ck_div_rst_o  <= 1'b1;
      rx_rst_no     <= 1'b0;
      fifo_rst_no   <= 1'b0;
      train_abort_o <= 1'b1;
      done_o[2]     <= 1'b0;
      done_o[3]     <= 1'b0;
      done_o[4]     <= 1'b0;
    end else begin
      cal_start_o      <= 1'b0;
      offset_start_o   <= 1'b0;
      sweep_start_o    <= 1'b0;
      recentre_start_o <= 1'b0;
      train_abort_o    <= 1'b0;
      words_q          <= (state_q == Hold) ? 16'd0 : words_q + 16'd1;

      // BIAS WAIT AND RESET RELEASE
      // The bias wait counts from RX supply-up, not from the logic's own reset. The RX reset is
      // released on the word clock because p0 glitches for a few periods after the divider starts,
      // and rx_retime releases it again on p0 through two flops.
      if (state_q == Bias) begin
        if (!pwr_sync_q[1]) begin
          words_q <= '0;
        end else if (words_q == 16'(BiasWords)) begin
          ck_div_rst_o <= 1'b0;
          words_q      <= '0;
          state_q      <= Release;
        end
      end
      if (state_q == Release) begin
        if (words_q == 16'(RxResetWords)) rx_rst_no <= 1'b1;
        if (advance) fifo_rst_no <= 1'b1;
      end
      if (state_q == Mission) done_o[4] <= 1'b1;

      // TRANSITIONS
      if (timed_out || failing) begin
        timeout_o     <= timed_out;
        failed_o      <= 1'b1;
        fail_state_o  <= state_q;
        train_abort_o <= 1'b1;
        state_q       <= Fail;
      end else if (advance) begin
        words_q <= '0;
        if (state_q == Release && target != Train) relock_q <= 1'b0;
        if (target == Recentre) relock_q <= 1'b0;
        if (target == Offset) centred_q <= 1'b0;
        case (state_q)
          Cal:      done_o[0] <= 1'b1;
          Offset:   done_o[1] <= 1'b1;
          Train:    done_o[2] <= 1'b1;
          Recentre: begin
            done_o[3] <= 1'b1;
            centred_q <= 1'b1;
          end
          default: ;
        endcase
        // Held, a die enters Train and Re-centre in two steps: the first sends that state's pattern
        // and holds again, so the far die is sending its own before this one starts measuring.
        if (hold_i && (state_q != Hold
                       || (!armed_q && (pending_q == Train || pending_q == Recentre)))) begin
          armed_q   <= (state_q == Hold);
          pending_q <= target;
          state_q   <= Hold;
        end else begin
          armed_q          <= 1'b0;
          state_q          <= target;
          cal_start_o      <= (target == Cal);
          offset_start_o   <= (target == Offset);
          sweep_start_o    <= (target == Train);
          if (target == Mission) relock_q <= 1'b0;
          recentre_start_o <= (target == Recentre);
        end
      end
    end
  end

  // TRANSMIT PATTERN
  // A held end keeps the pattern of the step it has finished, so the far end can finish that step.
  // After a relock's sweep that step is Train, so the training word is sent until Mission.
  always_comb begin
    if (state_q == Mission)                                        tx_pattern_o = 2'd2;
    else if (state_q == Train)                                     tx_pattern_o = 2'd1;
    else if (state_q == Hold && pending_q == Train && armed_q)      tx_pattern_o = 2'd1;
    else if (state_q == Hold && pending_q == Recentre && !armed_q)  tx_pattern_o = 2'd1;
    else if (state_q == Hold && pending_q == Mission && relock_q)   tx_pattern_o = 2'd1;
    else                                                           tx_pattern_o = 2'd0;
  end

  assign mission_o = (state_q == Mission);
  assign state_o   = state_q;

endmodule
