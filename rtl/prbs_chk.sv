// PRBS7 or PRBS31 word checker, seeded from received SC0 bits, counting errors on a selection and errored words.
`timescale 1ps / 1ps

module prbs_chk #(
  parameter int unsigned CountWidth = 24
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic                  prbs31_i,
  input  logic                  valid_i,
  input  logic [79:0]           word_i,
  input  logic [1:0]            phase_base_i,   // sampler phase of UI 0 of the aligned word
  input  logic                  by_subchannel_i,
  input  logic [4:0]            select_i,       // sampler 4k+j, or subchannel k
  input  logic                  clear_i,        // the selection changed
  output logic                  locked_o,
  output logic [31:0]           words_o,
  output logic [CountWidth-1:0] errors_o,       // errors on the selection
  output logic [CountWidth-1:0] error_words_o,  // words with an error in any bit
  output logic                  full_o          // the counts have stopped together
);

  typedef enum logic [1:0] {Idle, Seed, Check} state_e;

  state_e                state_q;
  logic [1:0]            seed_words_q;
  logic                  prbs31_q;
  logic [34:0]           history_q;
  logic [50:0]           sequence_bits;
  logic [79:0]           expected;
  logic [79:0]           mismatch;
  logic [15:0]           subchannel0;
  logic [15:0]           selected;         // the selected subchannel's 16 UI
  logic [2:0]            subchannel;
  logic [1:0]            position;         // word position of the selected sampler's first UI
  logic [4:0]            increment;
  logic                  errored;
  logic                  full;

  // PREDICTION
  assign sequence_bits[34:0] = history_q;

  for (genvar t = 35; t < 51; t++) begin : g_next
    assign sequence_bits[t] = prbs31_q ? sequence_bits[t - 28] ^ sequence_bits[t - 31]
                                       : sequence_bits[t - 6] ^ sequence_bits[t - 7];
  end

  for (genvar u = 0; u < 16; u++) begin : g_ui
    assign subchannel0[u] = word_i[5 * u];
    for (genvar k = 0; k < 5; k++) begin : g_subchannel
      assign expected[5 * u + k] = sequence_bits[35 + u - k];
    end
  end

  assign mismatch = expected ^ word_i;
  assign errored  = |mismatch;

  // The three counts stop together when one of them could not take another word, so an error rate
  // read back is never taken over a wrapped or saturated count.
  assign full = words_o == '1 || error_words_o == '1 || errors_o > {CountWidth{1'b1}} - 16;

  // ERRORS ON THE SELECTION
  // Word position p (UI 4m+p) was taken by phase (p + phase_base_i) mod 4.
  assign subchannel = by_subchannel_i ? select_i[2:0] : select_i[4:2];
  assign position   = select_i[1:0] - phase_base_i;

  always_comb begin
    selected = '0;
    for (int u = 0; u < 16; u++)
      for (int k = 0; k < 5; k++)
        if (subchannel == 3'(k)) selected[u] = mismatch[5 * u + k];

    increment = '0;
    for (int u = 0; u < 16; u++)
      if (by_subchannel_i || 2'(u) == position) increment = increment + 5'(selected[u]);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Idle;
      seed_words_q  <= 2'd0;
      prbs31_q      <= 1'b0;
      history_q     <= '0;
      words_o       <= '0;
      errors_o      <= '0;
      error_words_o <= '0;
    end else begin
      if (!enable_i || prbs31_i != prbs31_q) begin
        state_q  <= Idle;
        prbs31_q <= prbs31_i;
      end else if (valid_i) begin
        case (state_q)
          Idle: begin
            words_o       <= '0;
            errors_o      <= '0;
            error_words_o <= '0;
            history_q     <= {subchannel0, history_q[34:16]};
            seed_words_q  <= 2'd2;
            if (prbs31_q) state_q <= Seed;
            else          state_q <= Check;
          end
          Seed: begin
            history_q    <= {subchannel0, history_q[34:16]};
            seed_words_q <= seed_words_q - 2'd1;
            if (seed_words_q == 2'd1) state_q <= Check;
          end
          default: begin
            // The prediction, not the received word, is carried on, so an error is counted once.
            history_q <= sequence_bits[50:16];
            if (!full) begin
              words_o       <= words_o + 32'd1;
              errors_o      <= errors_o + CountWidth'(increment);
              error_words_o <= error_words_o + CountWidth'(errored);
            end
          end
        endcase
      end
      if (clear_i) errors_o <= '0;
    end
  end

  assign locked_o = (state_q == Check);
  assign full_o   = full;

endmodule
