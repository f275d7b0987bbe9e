// Receiver training: sampler offsets at the zero-differential pattern, then the delay sweep.
`timescale 1ps / 1ps

module train #(
  parameter int unsigned OffsetStartWords  = 32,    // first trial: far end's pattern in flight
  parameter int unsigned OffsetSettleWords = 8,
  parameter int unsigned OffsetCountWords  = 16,
  parameter int unsigned SweepStartWords   = 32,    // first code: far end's pattern in flight
  parameter int unsigned SweepSettleWords  = 8,
  parameter int unsigned SweepCheckWords   = 4
) (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         offset_start_i,
  input  logic         recentre_start_i,
  input  logic         sweep_start_i,
  input  logic         abort_i,
  input  logic         raw_valid_i,
  input  logic [79:0]  raw_i,
  input  logic         match_valid_i,
  input  logic [15:0]  match_i,
  input  logic [5:0]   min_run_i,         // narrowest end-touching run that is accepted
  input  logic         code_override_i,   // sweep override_code_i alone, take its first slip
  input  logic [5:0]   override_code_i,
  output logic [139:0] trim_o,            // sampler i at [7i +: 7]
  output logic [5:0]   delay_code_o,
  output logic [3:0]   slip_o,
  output logic         busy_o,
  output logic         done_o,            // pulse: offset, re-centre or sweep ended without a flag
  output logic         failed_o,          // pulse: a trim saturated, or a sweep found nothing
  output logic [19:0]  saturated_o,       // samplers whose decision is the same at trims 0 and 127
  output logic         no_window_o,       // last sweep: word lock somewhere, but no run wide enough
  output logic         no_lock_o,         // last sweep: no slip matched at any code
  output logic         trace_valid_o,     // pulse after each code of a sweep
  output logic [5:0]   trace_code_o,
  output logic [15:0]  trace_pass_o
);

  localparam int unsigned Half = 2 * OffsetCountWords;   // half the 4 * OffsetCountWords decisions

  typedef enum logic [3:0] {
    Idle, OffsetSettle, OffsetCount, OffsetStep, OffsetResult,
    SweepSettle, SweepCheck, SweepUpdate, SweepDecide
  } state_e;
  typedef enum logic [1:0] {AtZero, AtFull, Bisect} offset_step_e;

  state_e       state_q;
  offset_step_e step_q;
  logic         recentre_q;
  logic [7:0]   words_q;
  logic [2:0]   halvings_q;

  logic [6:0]   trim_q [20];
  logic [6:0]   lo_q [20];
  logic [6:0]   hi_q [20];
  logic [6:0]   ones_q [20];
  logic [6:0]   ones_lo_q [20];
  logic [6:0]   ones_hi_q [20];
  logic         zero_q [20];           // majority decision at trim 0
  logic [6:0]   trial [20];
  logic [2:0]   word_ones [20];
  logic         majority [20];
  logic [6:0]   toggle [20];
  logic [6:0]   distance_lo [20];
  logic [6:0]   distance_hi [20];
  logic         offset_trial;

  logic [5:0]   code_q;
  logic [5:0]   first_code, last_code;
  logic [15:0]  pass_q;
  logic         any_pass_q;
  logic [5:0]   run_start_q [16];
  logic [6:0]   run_length_q [16];
  logic [5:0]   interior_start_q, end_start_q;
  logic [6:0]   interior_length_q, end_length_q;
  logic [3:0]   interior_slip_q, end_slip_q;

  logic         closes [16];
  logic [5:0]   close_start [16];
  logic [6:0]   close_length [16];
  logic         close_at_end [16];
  logic         in_valid [31], at_end_valid [31];   // comparison trees, node n over 2n+1 and 2n+2
  logic [5:0]   in_start [31], at_end_start [31];   // leaves 15..30 are slips 0..15
  logic [6:0]   in_length [31], at_end_length [31];
  logic [3:0]   in_slip [31], at_end_slip [31];
  logic [5:0]   interior_start_d, end_start_d;
  logic [6:0]   interior_length_d, end_length_d;
  logic [3:0]   interior_slip_d, end_slip_d;
  logic         first_pass_valid;
  logic [3:0]   first_pass_slip;

  assign first_code = code_override_i ? override_code_i : 6'd0;
  assign last_code  = code_override_i ? override_code_i : 6'd63;

  // OFFSET MEASUREMENT
  for (genvar i = 0; i < 20; i++) begin : g_sampler
    assign trial[i]    = (step_q == AtZero) ? 7'd0 :
                         (step_q == AtFull) ? 7'd127 : 7'((8'(lo_q[i]) + 8'(hi_q[i])) >> 1);
    assign majority[i] = (ones_q[i] > 7'(Half));

    // The final trim is whichever end of the last interval came nearer to half ones.
    assign distance_lo[i] = (ones_lo_q[i] > 7'(Half)) ? ones_lo_q[i] - 7'(Half)
                                                      : 7'(Half) - ones_lo_q[i];
    assign distance_hi[i] = (ones_hi_q[i] > 7'(Half)) ? ones_hi_q[i] - 7'(Half)
                                                      : 7'(Half) - ones_hi_q[i];
    assign toggle[i]      = (distance_lo[i] <= distance_hi[i]) ? lo_q[i] : hi_q[i];

    assign trim_o[7 * i +: 7] = offset_trial ? trial[i] : trim_q[i];
  end

  for (genvar k = 0; k < 5; k++) begin : g_subchannel
    for (genvar j = 0; j < 4; j++) begin : g_phase
      assign word_ones[4 * k + j] = 3'(raw_i[5 * j + k]) + 3'(raw_i[5 * (4 + j) + k])
                                  + 3'(raw_i[5 * (8 + j) + k]) + 3'(raw_i[5 * (12 + j) + k]);
    end
  end

  // RUNS THAT CLOSE AT THIS CODE
  // The longest run that closes at this code, the lowest slip on a tie, comes from a tree of
  // comparisons; a chain over sixteen slips does not settle in one word clock.
  always_comb begin
    for (int s = 0; s < 16; s++) begin
      close_at_end[s] = (code_q == last_code) && pass_q[s];
      closes[s]       = close_at_end[s] || (!pass_q[s] && run_length_q[s] != 7'd0);
      close_start[s]  = (run_length_q[s] == 7'd0) ? code_q : run_start_q[s];
      close_length[s] = run_length_q[s] + 7'(close_at_end[s]);

      in_valid[15 + s]      = closes[s] && !close_at_end[s] && close_start[s] != first_code;
      at_end_valid[15 + s]  = closes[s] && (close_at_end[s] || close_start[s] == first_code);
      in_start[15 + s]      = close_start[s];
      at_end_start[15 + s]  = close_start[s];
      in_length[15 + s]     = close_length[s];
      at_end_length[15 + s] = close_length[s];
      in_slip[15 + s]       = 4'(s);
      at_end_slip[15 + s]   = 4'(s);
    end

    // The right child holds the higher slips, so it wins only when strictly longer.
    for (int n = 14; n >= 0; n--) begin
      if (in_valid[2 * n + 2] && (!in_valid[2 * n + 1] || in_length[2 * n + 2] > in_length[2 * n + 1])) begin
        in_valid[n]  = 1'b1;
        in_start[n]  = in_start[2 * n + 2];
        in_length[n] = in_length[2 * n + 2];
        in_slip[n]   = in_slip[2 * n + 2];
      end else begin
        in_valid[n]  = in_valid[2 * n + 1];
        in_start[n]  = in_start[2 * n + 1];
        in_length[n] = in_length[2 * n + 1];
        in_slip[n]   = in_slip[2 * n + 1];
      end
      if (at_end_valid[2 * n + 2]
          && (!at_end_valid[2 * n + 1] || at_end_length[2 * n + 2] > at_end_length[2 * n + 1])) begin
        at_end_valid[n]  = 1'b1;
        at_end_start[n]  = at_end_start[2 * n + 2];
        at_end_length[n] = at_end_length[2 * n + 2];
        at_end_slip[n]   = at_end_slip[2 * n + 2];
      end else begin
        at_end_valid[n]  = at_end_valid[2 * n + 1];
        at_end_start[n]  = at_end_start[2 * n + 1];
        at_end_length[n] = at_end_length[2 * n + 1];
        at_end_slip[n]   = at_end_slip[2 * n + 1];
      end
    end

    interior_start_d  = interior_start_q;
    interior_length_d = interior_length_q;
    interior_slip_d   = interior_slip_q;
    if (in_valid[0] && in_length[0] > interior_length_q) begin
      interior_start_d  = in_start[0];
      interior_length_d = in_length[0];
      interior_slip_d   = in_slip[0];
    end
    end_start_d  = end_start_q;
    end_length_d = end_length_q;
    end_slip_d   = end_slip_q;
    if (at_end_valid[0] && at_end_length[0] > end_length_q) begin
      end_start_d  = at_end_start[0];
      end_length_d = at_end_length[0];
      end_slip_d   = at_end_slip[0];
    end

    first_pass_valid = 1'b0;
    first_pass_slip  = '0;
    for (int s = 15; s >= 0; s--) begin
      if (pass_q[s]) begin
        first_pass_valid = 1'b1;
        first_pass_slip  = 4'(s);
      end
    end
  end

  // SEQUENCE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= Idle;
      step_q            <= AtZero;
      recentre_q        <= 1'b0;
      words_q           <= '0;
      halvings_q        <= '0;
      code_q            <= '0;
      pass_q            <= '0;
      any_pass_q        <= 1'b0;
      delay_code_o      <= '0;
      slip_o            <= '0;
      done_o            <= 1'b0;
      failed_o          <= 1'b0;
      saturated_o       <= '0;
      no_window_o       <= 1'b0;
      no_lock_o         <= 1'b0;
      interior_start_q  <= '0;
      interior_length_q <= '0;
      interior_slip_q   <= '0;
      end_start_q       <= '0;
      end_length_q      <= '0;
      end_slip_q        <= '0;
      for (int i = 0; i < 20; i++) begin
        trim_q[i]    <= 7'd64;
        lo_q[i]      <= '0;
        hi_q[i]      <= '0;
        ones_q[i]    <= '0;
        ones_lo_q[i] <= '0;
        ones_hi_q[i] <= '0;
        zero_q[i]    <= 1'b0;
      end
      for (int s = 0; s < 16; s++) begin
        run_start_q[s]  <= '0;
        run_length_q[s] <= '0;
      end
    end else begin
      done_o   <= 1'b0;
      failed_o <= 1'b0;
      if (abort_i) begin
        state_q <= Idle;
      end else begin
        case (state_q)
          Idle: begin
            words_q <= '0;
            if (offset_start_i || recentre_start_i) begin
              recentre_q  <= recentre_start_i;
              step_q      <= AtZero;
              saturated_o <= '0;
              state_q     <= OffsetSettle;
            end else if (sweep_start_i) begin
              no_window_o       <= 1'b0;
              no_lock_o         <= 1'b0;
              code_q            <= first_code;
              delay_code_o      <= first_code;
              any_pass_q        <= 1'b0;
              interior_length_q <= '0;
              end_length_q      <= '0;
              for (int s = 0; s < 16; s++) run_length_q[s] <= '0;
              state_q           <= SweepSettle;
            end
          end

          // OFFSET CALIBRATION
          OffsetSettle: if (raw_valid_i) begin
            words_q <= words_q + 8'd1;
            if (words_q == ((step_q == AtZero) ? 8'(OffsetStartWords - 1)
                                               : 8'(OffsetSettleWords - 1))) begin
              words_q <= '0;
              for (int i = 0; i < 20; i++) ones_q[i] <= '0;
              state_q <= OffsetCount;
            end
          end
          OffsetCount: if (raw_valid_i) begin
            words_q <= words_q + 8'd1;
            for (int i = 0; i < 20; i++) ones_q[i] <= ones_q[i] + 7'(word_ones[i]);
            if (words_q == 8'(OffsetCountWords - 1)) state_q <= OffsetStep;
          end
          OffsetStep: begin
            words_q <= '0;
            state_q <= OffsetSettle;
            case (step_q)
              AtZero: begin
                for (int i = 0; i < 20; i++) begin
                  zero_q[i]    <= majority[i];
                  ones_lo_q[i] <= ones_q[i];
                  lo_q[i]      <= 7'd0;
                end
                step_q <= AtFull;
              end
              AtFull: begin
                for (int i = 0; i < 20; i++) begin
                  saturated_o[i] <= (majority[i] == zero_q[i]);
                  ones_hi_q[i]   <= ones_q[i];
                  hi_q[i]        <= 7'd127;
                end
                halvings_q <= '0;
                step_q     <= Bisect;
              end
              default: begin
                for (int i = 0; i < 20; i++) begin
                  if (majority[i] == zero_q[i]) begin
                    lo_q[i]      <= trial[i];
                    ones_lo_q[i] <= ones_q[i];
                  end else begin
                    hi_q[i]      <= trial[i];
                    ones_hi_q[i] <= ones_q[i];
                  end
                end
                halvings_q <= halvings_q + 3'd1;
                if (halvings_q == 3'd6) state_q <= OffsetResult;
              end
            endcase
            if (step_q == AtFull) begin
              for (int i = 0; i < 20; i++)
                if (majority[i] == zero_q[i]) state_q <= OffsetResult;
            end
          end
          OffsetResult: begin
            state_q <= Idle;
            step_q  <= AtZero;
            if (saturated_o != '0) begin
              failed_o <= 1'b1;
            end else begin
              done_o <= 1'b1;
              for (int i = 0; i < 20; i++)
                trim_q[i] <= recentre_q ? 7'((8'(trim_q[i]) + 8'(toggle[i]) + 8'd1) >> 1)
                                        : toggle[i];
            end
          end

          // DELAY SWEEP WITH WORD LOCK AT EVERY CODE
          SweepSettle: if (match_valid_i) begin
            words_q <= words_q + 8'd1;
            if (words_q == ((code_q == first_code) ? 8'(SweepStartWords - 1)
                                                   : 8'(SweepSettleWords - 1))) begin
              words_q <= '0;
              pass_q  <= '1;
              state_q <= SweepCheck;
            end
          end
          SweepCheck: if (match_valid_i) begin
            words_q <= words_q + 8'd1;
            pass_q  <= pass_q & match_i;
            if (words_q == 8'(SweepCheckWords - 1)) state_q <= SweepUpdate;
          end
          SweepUpdate: begin
            words_q           <= '0;
            any_pass_q        <= any_pass_q || (pass_q != '0);
            interior_start_q  <= interior_start_d;
            interior_length_q <= interior_length_d;
            interior_slip_q   <= interior_slip_d;
            end_start_q       <= end_start_d;
            end_length_q      <= end_length_d;
            end_slip_q        <= end_slip_d;
            for (int s = 0; s < 16; s++) begin
              if (pass_q[s]) begin
                if (run_length_q[s] == 7'd0) run_start_q[s] <= code_q;
                run_length_q[s] <= run_length_q[s] + 7'd1;
              end else begin
                run_length_q[s] <= '0;
              end
            end
            if (code_override_i && first_pass_valid) begin
              slip_o      <= first_pass_slip;
              done_o      <= 1'b1;
              no_window_o <= 1'b0;
              no_lock_o   <= 1'b0;
              state_q     <= Idle;
            end else if (code_q == last_code) begin
              state_q <= SweepDecide;
            end else begin
              code_q       <= code_q + 6'd1;
              delay_code_o <= code_q + 6'd1;
              state_q      <= SweepSettle;
            end
          end
          SweepDecide: begin
            if (!code_override_i && interior_length_q != '0) begin
              delay_code_o <= interior_start_q + 6'((interior_length_q - 7'd1) >> 1);
              slip_o       <= interior_slip_q;
              done_o       <= 1'b1;
              no_window_o  <= 1'b0;
              no_lock_o    <= 1'b0;
              state_q      <= Idle;
            end else if (!code_override_i && end_length_q != '0
                         && end_length_q >= 7'(min_run_i)) begin
              delay_code_o <= end_start_q + 6'((end_length_q - 7'd1) >> 1);
              slip_o       <= end_slip_q;
              done_o       <= 1'b1;
              no_window_o  <= 1'b0;
              no_lock_o    <= 1'b0;
              state_q      <= Idle;
            end else begin
              // Nothing usable: flag the cause and sweep again until the sequencer times out, since
              // the far transmitter may not be sending the training word yet.
              no_window_o       <= any_pass_q;
              no_lock_o         <= !any_pass_q;
              failed_o          <= 1'b1;
              code_q            <= first_code;
              delay_code_o      <= first_code;
              any_pass_q        <= 1'b0;
              interior_length_q <= '0;
              end_length_q      <= '0;
              for (int s = 0; s < 16; s++) run_length_q[s] <= '0;
              state_q           <= SweepSettle;
            end
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  assign busy_o        = (state_q != Idle);
  assign trace_valid_o = (state_q == SweepUpdate);
  assign trace_code_o  = code_q;
  assign trace_pass_o  = pass_q;

  assign offset_trial = (state_q == OffsetSettle) || (state_q == OffsetCount)
                     || (state_q == OffsetStep);

endmodule
