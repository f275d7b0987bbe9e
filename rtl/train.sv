// Receiver training: sampler offsets one group at a time at the zero-differential pattern, then the delay sweep.
`timescale 1ps / 1ps

module train #(
  parameter int unsigned Samplers          = 20,
  parameter int unsigned Group             = (Samplers + 19) / 20,   // samplers searched at once
  parameter int unsigned OffsetStartWords  = 32,    // first trial of a pass: far end's pattern in flight
  parameter int unsigned OffsetSettleWords = 8,
  parameter int unsigned OffsetCountWords  = 16,
  parameter int unsigned SweepStartWords   = 32,    // first code: far end's pattern in flight
  parameter int unsigned SweepSettleWords  = 8,
  parameter int unsigned SweepCheckWords   = 4,
  localparam int unsigned Phases           = Samplers / 5,
  localparam int unsigned Ui               = 4 * Phases,             // UI a word, four decisions a sampler
  localparam int unsigned Slips            = Ui,
  localparam int unsigned SlipBits         = $clog2(Slips),
  localparam int unsigned Groups           = Samplers / Group,
  localparam int unsigned GroupBits        = (Groups > 1) ? $clog2(Groups) : 1,
  localparam int unsigned SamplerBits      = $clog2(Samplers)
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  offset_start_i,
  input  logic                  recentre_start_i,
  input  logic                  sweep_start_i,
  input  logic                  abort_i,
  input  logic                  code_reset_i,      // delay code to 0 until the next sweep
  input  logic                  raw_valid_i,
  input  logic [5*Ui-1:0]       raw_i,
  input  logic                  match_valid_i,
  input  logic [Slips-1:0]      match_i,
  input  logic [5:0]            min_run_i,         // narrowest end-touching run that is accepted
  input  logic [5:0]            window_i,          // narrowest window in codes, for end-touching runs
  input  logic                  code_override_i,   // sweep override_code_i alone, take its first slip
  input  logic [5:0]            override_code_i,
  output logic [7*Samplers-1:0] trim_o,            // sampler i at [7i +: 7]
  output logic [5:0]            delay_code_o,
  output logic [SlipBits-1:0]   slip_o,
  output logic                  busy_o,
  output logic                  done_o,            // pulse: offset, re-centre or sweep ended without a flag
  output logic                  failed_o,          // pulse: a trim saturated, or a sweep found nothing
  output logic [Samplers-1:0]   saturated_o,       // samplers whose decision is the same at trims 0 and 127
  output logic                  no_window_o,       // last sweep: word lock somewhere, but no run wide enough
  output logic                  no_lock_o,         // last sweep: no slip matched at any code
  output logic                  trace_valid_o,     // pulse after each code of a sweep
  output logic [5:0]            trace_code_o,
  output logic [Slips-1:0]      trace_pass_o
);

  localparam int unsigned Half = 2 * OffsetCountWords;   // half the 4 * OffsetCountWords decisions

  // A group that does not divide the sampler count would leave the last samplers unsearched.
  if (Samplers % Group != 0) begin : g_group_check
    $error("train: Group does not divide Samplers");
  end

  typedef enum logic [3:0] {
    Idle, OffsetSettle, OffsetCount, OffsetStep, OffsetNext,
    SweepStart, SweepSettle, SweepCheck, SweepUpdate, SweepDecide
  } state_e;
  typedef enum logic [1:0] {AtZero, AtFull, Bisect} offset_step_e;

  state_e                 state_q;
  offset_step_e           step_q;
  logic                   recentre_q;
  logic                   first_trial_q;
  logic                   applied_q;        // this trial's trim is written
  logic                   restore;          // an abort puts the group's trims back
  logic [7:0]             words_q;
  logic [2:0]             halvings_q;
  logic [GroupBits-1:0]   index_q;          // group of samplers under search

  // SEARCH STATE, ONE SET A SAMPLER OF THE GROUP
  logic [6:0]   trim_q [Samplers];
  logic [6:0]   lo_q [Group];
  logic [6:0]   hi_q [Group];
  logic [6:0]   ones_q [Group];
  logic [6:0]   ones_lo_q [Group];
  logic [6:0]   ones_hi_q [Group];
  logic         zero_q [Group];             // majority decision at trim 0
  logic         lane_saturated_q [Group];
  logic [6:0]   trial [Group];
  logic [2:0]   word_ones [Group];
  logic         majority [Group];
  logic [6:0]   toggle [Group];
  logic [6:0]   distance_lo [Group];
  logic [6:0]   distance_hi [Group];
  logic [6:0]   before_q [Group];         // the trim when the group's search started
  logic [6:0]   current [Group];
  logic [6:0]   result [Group];
  logic         group_saturated;          // every sampler of the group: the search ends early
  logic         lanes_saturated;

  // SWEEP STATE: THE RUN IN PROGRESS AND THE BEST OF EACH KIND
  logic [5:0]          code_q;
  logic [5:0]          first_code, last_code;
  logic [Slips-1:0]    pass_q;
  logic                any_pass_q;
  logic                seen_q;              // the training word has passed at some code of this Train
  logic [5:0]          run_start_q;
  logic [6:0]          run_length_q;
  logic [SlipBits-1:0] run_slip_q;
  logic [5:0]          interior_start_q, end_start_q;
  logic [6:0]          interior_length_q, end_length_q;
  logic [SlipBits-1:0] interior_slip_q, end_slip_q;

  logic                passes;
  logic [SlipBits-1:0] pass_slip;
  logic                continues;
  logic                closing, closing_at_start;
  logic [5:0]          next_start;
  logic [6:0]          next_length;
  logic                next_at_end;
  logic [5:0]          interior_start_d, end_start_d;
  logic [6:0]          interior_length_d, end_length_d;
  logic [SlipBits-1:0] interior_slip_d, end_slip_d;
  logic [6:0]          width_q;             // the last interior run trained on, 0 before one
  logic [6:0]          width;
  logic [6:0]          reach;               // from the known edge to the window's centre
  logic [7:0]          upper;
  logic [5:0]          end_centre;

  assign first_code = code_override_i ? override_code_i : 6'd0;
  assign last_code  = code_override_i ? override_code_i : 6'd63;

  // OFFSET MEASUREMENT
  // Sampler s = Phases * k + j decides subchannel k in UIs j, j + Phases, ... of the word.
  for (genvar g = 0; g < Group; g++) begin : g_lane
    logic [SamplerBits-1:0] sampler;
    logic [3:0]             decisions;

    assign sampler = SamplerBits'(int'(index_q) * Group + g);
    for (genvar m = 0; m < 4; m++) begin : g_decision
      logic [Samplers-1:0] by_sampler;
      for (genvar s = 0; s < Samplers; s++) begin : g_sampler
        assign by_sampler[s] = raw_i[5 * (Phases * m + s % Phases) + s / Phases];
      end
      assign decisions[m] = by_sampler[sampler];
    end
    assign word_ones[g] = 3'(decisions[0]) + 3'(decisions[1]) + 3'(decisions[2]) + 3'(decisions[3]);

    assign trial[g]    = (step_q == AtZero) ? 7'd0 :
                         (step_q == AtFull) ? 7'd127 : 7'((8'(lo_q[g]) + 8'(hi_q[g])) >> 1);
    assign majority[g] = (ones_q[g] > 7'(Half));

    // The final trim is whichever end of the last interval came nearer to half ones.
    assign distance_lo[g] = (ones_lo_q[g] > 7'(Half)) ? ones_lo_q[g] - 7'(Half)
                                                      : 7'(Half) - ones_lo_q[g];
    assign distance_hi[g] = (ones_hi_q[g] > 7'(Half)) ? ones_hi_q[g] - 7'(Half)
                                                      : 7'(Half) - ones_hi_q[g];
    assign toggle[g]      = (distance_lo[g] <= distance_hi[g]) ? lo_q[g] : hi_q[g];

    assign current[g] = trim_q[sampler];
    assign result[g]  = lane_saturated_q[g] ? before_q[g]
                      : recentre_q          ? 7'((8'(before_q[g]) + 8'(toggle[g]) + 8'd1) >> 1)
                                            : toggle[g];
  end

  always_comb begin
    group_saturated = 1'b1;
    lanes_saturated = 1'b0;
    for (int g = 0; g < Group; g++) begin
      if (majority[g] != zero_q[g]) group_saturated = 1'b0;
      if (lane_saturated_q[g]) lanes_saturated = 1'b1;
    end
  end

  // Each trial is written into the sampler's own trim, so the trim DACs are driven from the trims
  // alone; the trim before the search is kept for re-centring, for a saturated sampler and for an
  // abort. The group's first write is the only one before that trim is kept, so an abort there
  // leaves the trims as they are.
  assign restore = abort_i
                && (state_q == OffsetCount || state_q == OffsetStep || state_q == OffsetNext
                    || (state_q == OffsetSettle && (applied_q || step_q != AtZero)));

  for (genvar i = 0; i < Samplers; i++) begin : g_trim
    logic mine;
    logic write;
    assign mine  = (index_q == GroupBits'(i / Group));
    assign write = mine && ((state_q == OffsetSettle && !applied_q) || state_q == OffsetNext);
    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni)                trim_q[i] <= 7'd64;
      else if (abort_i)           trim_q[i] <= (mine && restore) ? before_q[i % Group] : trim_q[i];
      else if (write)             trim_q[i] <= (state_q == OffsetNext) ? result[i % Group] : trial[i % Group];
    end
    assign trim_o[7 * i +: 7] = trim_q[i];
  end

  // RUNS OF PASSING CODES
  // A code passes at one slip at most, since every other rotation of the training word differs from
  // it, so one run in progress is kept; it closes when its slip stops passing or the range ends.
  always_comb begin
    passes    = (pass_q != '0);
    pass_slip = '0;
    for (int s = Slips - 1; s >= 0; s--)
      if (pass_q[s]) pass_slip = SlipBits'(s);

    continues        = passes && run_length_q != '0 && pass_slip == run_slip_q;
    closing          = run_length_q != '0 && !continues;
    closing_at_start = (run_start_q == first_code);
    next_start       = continues ? run_start_q : code_q;
    next_length      = continues ? run_length_q + 7'd1 : 7'(passes);
    next_at_end      = passes && code_q == last_code;

    interior_start_d  = interior_start_q;
    interior_length_d = interior_length_q;
    interior_slip_d   = interior_slip_q;
    end_start_d       = end_start_q;
    end_length_d      = end_length_q;
    end_slip_d        = end_slip_q;
    if (closing && !closing_at_start && run_length_q > interior_length_q) begin
      interior_start_d  = run_start_q;
      interior_length_d = run_length_q;
      interior_slip_d   = run_slip_q;
    end
    if (closing && closing_at_start && run_length_q > end_length_q) begin
      end_start_d  = run_start_q;
      end_length_d = run_length_q;
      end_slip_d   = run_slip_q;
    end
    if (next_at_end && next_length > end_length_d) begin
      end_start_d  = next_start;
      end_length_d = next_length;
      end_slip_d   = pass_slip;
    end
  end

  // An end-touching run is centred half a window from its one known edge. The window is the last
  // interior run trained on, or TRAIN_CFG's narrowest window before one, and never narrower than the
  // visible run; with the visible run's own width this is the centre of the visible run.
  always_comb begin
    width = (width_q != '0) ? width_q : 7'(window_i);
    if (width < end_length_q) width = end_length_q;
    reach = (width - 7'd1) >> 1;
    upper = 8'(end_start_q) + 8'(reach);
    if (end_length_q == 7'd64)
      end_centre = end_start_q + 6'((end_length_q - 7'd1) >> 1);
    else if (end_start_q == first_code)
      end_centre = (end_length_q - 7'd1 > width - 7'd1 - reach)
                 ? 6'(7'(end_start_q) + end_length_q - 7'd1 - (width - 7'd1 - reach)) : end_start_q;
    else if (upper > 8'(last_code))
      end_centre = last_code;
    else
      end_centre = 6'(upper);
  end

  // SEQUENCE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= Idle;
      step_q            <= AtZero;
      recentre_q        <= 1'b0;
      first_trial_q     <= 1'b0;
      applied_q         <= 1'b0;
      words_q           <= '0;
      halvings_q        <= '0;
      index_q           <= '0;
      code_q            <= '0;
      pass_q            <= '0;
      any_pass_q        <= 1'b0;
      seen_q            <= 1'b0;
      delay_code_o      <= '0;
      slip_o            <= '0;
      done_o            <= 1'b0;
      failed_o          <= 1'b0;
      saturated_o       <= '0;
      no_window_o       <= 1'b0;
      no_lock_o         <= 1'b0;
      run_start_q       <= '0;
      run_length_q      <= '0;
      run_slip_q        <= '0;
      interior_start_q  <= '0;
      interior_length_q <= '0;
      interior_slip_q   <= '0;
      end_start_q       <= '0;
      end_length_q      <= '0;
      end_slip_q        <= '0;
      width_q           <= '0;
      for (int g = 0; g < Group; g++) begin
        before_q[g]         <= 7'd64;
        lo_q[g]             <= '0;
        hi_q[g]             <= '0;
        ones_q[g]           <= '0;
        ones_lo_q[g]        <= '0;
        ones_hi_q[g]        <= '0;
        zero_q[g]           <= 1'b0;
        lane_saturated_q[g] <= 1'b0;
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
              recentre_q    <= recentre_start_i;
              step_q        <= AtZero;
              first_trial_q <= 1'b1;
              applied_q     <= 1'b0;
              index_q       <= '0;
              saturated_o   <= '0;
              state_q       <= OffsetSettle;
            end else if (sweep_start_i) begin
              no_window_o <= 1'b0;
              no_lock_o   <= 1'b0;
              seen_q      <= 1'b0;
              state_q     <= SweepStart;
            end
          end

          // OFFSET CALIBRATION, ONE GROUP AT A TIME
          // The trial's trim is written in the first word clock, and the settling counted after it.
          OffsetSettle: begin
            applied_q <= 1'b1;
            if (!applied_q && step_q == AtZero)
              for (int g = 0; g < Group; g++) before_q[g] <= current[g];
            if (applied_q && raw_valid_i) begin
              words_q <= words_q + 8'd1;
              if (words_q == (first_trial_q ? 8'(OffsetStartWords - 1) : 8'(OffsetSettleWords - 1))) begin
                words_q       <= '0;
                first_trial_q <= 1'b0;
                for (int g = 0; g < Group; g++) ones_q[g] <= '0;
                state_q       <= OffsetCount;
              end
            end
          end
          OffsetCount: if (raw_valid_i) begin
            words_q <= words_q + 8'd1;
            for (int g = 0; g < Group; g++) ones_q[g] <= ones_q[g] + 7'(word_ones[g]);
            if (words_q == 8'(OffsetCountWords - 1)) state_q <= OffsetStep;
          end
          OffsetStep: begin
            words_q   <= '0;
            applied_q <= 1'b0;
            state_q   <= OffsetSettle;
            case (step_q)
              AtZero: begin
                for (int g = 0; g < Group; g++) begin
                  zero_q[g]    <= majority[g];
                  ones_lo_q[g] <= ones_q[g];
                  lo_q[g]      <= 7'd0;
                end
                step_q <= AtFull;
              end
              AtFull: begin
                for (int g = 0; g < Group; g++) begin
                  lane_saturated_q[g] <= (majority[g] == zero_q[g]);
                  ones_hi_q[g]        <= ones_q[g];
                  hi_q[g]             <= 7'd127;
                end
                halvings_q <= '0;
                step_q     <= Bisect;
                if (group_saturated) state_q <= OffsetNext;
              end
              default: begin
                for (int g = 0; g < Group; g++) begin
                  if (majority[g] == zero_q[g]) begin
                    lo_q[g]      <= trial[g];
                    ones_lo_q[g] <= ones_q[g];
                  end else begin
                    hi_q[g]      <= trial[g];
                    ones_hi_q[g] <= ones_q[g];
                  end
                end
                halvings_q <= halvings_q + 3'd1;
                if (halvings_q == 3'd6) state_q <= OffsetNext;
              end
            endcase
          end
          OffsetNext: begin
            step_q    <= AtZero;
            applied_q <= 1'b0;
            for (int g = 0; g < Group; g++)
              if (lane_saturated_q[g]) saturated_o[int'(index_q) * Group + g] <= 1'b1;
            if (index_q == GroupBits'(Groups - 1)) begin
              state_q <= Idle;
              if (saturated_o != '0 || lanes_saturated) failed_o <= 1'b1;
              else                                      done_o   <= 1'b1;
            end else begin
              index_q <= index_q + 1'b1;
              state_q <= OffsetSettle;
            end
          end

          // DELAY SWEEP WITH WORD LOCK AT EVERY CODE
          SweepStart: begin
            code_q            <= first_code;
            delay_code_o      <= first_code;
            any_pass_q        <= 1'b0;
            run_length_q      <= '0;
            interior_length_q <= '0;
            end_length_q      <= '0;
            state_q           <= SweepSettle;
          end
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
            words_q <= '0;
            if (passes && !seen_q && code_q != first_code) begin
              // The first pass of this Train after failing codes from the first: the training word
              // may have arrived in the middle of the sweep, so the sweep starts again.
              seen_q  <= 1'b1;
              state_q <= SweepStart;
            end else begin
              seen_q            <= seen_q || passes;
              any_pass_q        <= any_pass_q || passes;
              run_start_q       <= next_start;
              run_length_q      <= next_length;
              run_slip_q        <= passes ? pass_slip : run_slip_q;
              interior_start_q  <= interior_start_d;
              interior_length_q <= interior_length_d;
              interior_slip_q   <= interior_slip_d;
              end_start_q       <= end_start_d;
              end_length_q      <= end_length_d;
              end_slip_q        <= end_slip_d;
              if (code_override_i && passes) begin
                slip_o      <= pass_slip;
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
          end
          SweepDecide: begin
            if (!code_override_i && interior_length_q != '0) begin
              delay_code_o <= interior_start_q + 6'((interior_length_q - 7'd1) >> 1);
              width_q      <= interior_length_q;
              slip_o       <= interior_slip_q;
              done_o       <= 1'b1;
              no_window_o  <= 1'b0;
              no_lock_o    <= 1'b0;
              state_q      <= Idle;
            end else if (!code_override_i && end_length_q != '0
                         && end_length_q >= 7'(min_run_i)) begin
              delay_code_o <= end_centre;
              slip_o       <= end_slip_q;
              done_o       <= 1'b1;
              no_window_o  <= 1'b0;
              no_lock_o    <= 1'b0;
              state_q      <= Idle;
            end else begin
              // Nothing usable: flag the cause and sweep again until the sequencer times out, since
              // the far transmitter may not be sending the training word yet.
              no_window_o <= any_pass_q;
              no_lock_o   <= !any_pass_q;
              failed_o    <= 1'b1;
              state_q     <= SweepStart;
            end
          end
          default: state_q <= Idle;
        endcase
      end
      if (code_reset_i) delay_code_o <= '0;
    end
  end

  assign busy_o        = (state_q != Idle);
  assign trace_valid_o = (state_q == SweepUpdate);
  assign trace_code_o  = code_q;
  assign trace_pass_o  = pass_q;

endmodule
