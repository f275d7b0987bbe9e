// PRBS7 or PRBS31 word checker, seeded from received subchannel 0 bits, counting errors per sampler.
`timescale 1ps / 1ps

module prbs_chk #(
  parameter int unsigned CountWidth = 24
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic                     enable_i,
  input  logic                     prbs31_i,
  input  logic                     valid_i,
  input  logic [79:0]              word_i,
  input  logic [1:0]               phase_base_i,   // sampler phase of UI 0 of the aligned word
  output logic                     locked_o,
  output logic [31:0]              words_o,
  output logic [20*CountWidth-1:0] errors_o        // sampler i = 4k+j at [CountWidth*i +: CountWidth]
);

  typedef enum logic [1:0] {Idle, Seed, Check} state_e;

  state_e      state_q;
  logic [1:0]  seed_words_q;
  logic        prbs31_q;
  logic [34:0] history_q;
  logic [50:0] sequence_bits;
  logic [79:0] expected;
  logic [79:0] mismatch;
  logic [15:0] subchannel0;
  logic [2:0]  increment [20];
  logic [CountWidth-1:0] count_q [20];

  // PREDICTION
  always_comb begin
    sequence_bits[34:0] = history_q;
    for (int t = 35; t < 51; t++) begin
      if (prbs31_q) sequence_bits[t] = sequence_bits[t - 28] ^ sequence_bits[t - 31];
      else          sequence_bits[t] = sequence_bits[t - 6] ^ sequence_bits[t - 7];
    end
    for (int u = 0; u < 16; u++) begin
      subchannel0[u] = word_i[5 * u];
      for (int k = 0; k < 5; k++) expected[5 * u + k] = sequence_bits[35 + u - k];
    end
    mismatch = expected ^ word_i;
  end

  // ERRORS PER SAMPLER
  always_comb begin
    for (int i = 0; i < 20; i++) increment[i] = 3'd0;
    for (int u = 0; u < 16; u++)
      for (int k = 0; k < 5; k++)
        if (mismatch[5 * u + k])
          increment[4 * k + ((u + phase_base_i) % 4)] = increment[4 * k + ((u + phase_base_i) % 4)] + 3'd1;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      seed_words_q <= 2'd0;
      prbs31_q     <= 1'b0;
      history_q    <= '0;
      words_o      <= '0;
      for (int i = 0; i < 20; i++) count_q[i] <= '0;
    end else if (!enable_i || prbs31_i != prbs31_q) begin
      state_q  <= Idle;
      prbs31_q <= prbs31_i;
    end else if (valid_i) begin
      case (state_q)
        Idle: begin
          words_o      <= '0;
          for (int i = 0; i < 20; i++) count_q[i] <= '0;
          history_q    <= {subchannel0, history_q[34:16]};
          seed_words_q <= 2'd2;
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
          words_o   <= words_o + 32'd1;
          for (int i = 0; i < 20; i++)
            if (count_q[i] <= {CountWidth{1'b1}} - 4) count_q[i] <= count_q[i] + increment[i];
        end
      endcase
    end
  end

  assign locked_o = (state_q == Check);

  always_comb
    for (int i = 0; i < 20; i++) errors_o[CountWidth * i +: CountWidth] = count_q[i];

endmodule
