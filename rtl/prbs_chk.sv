// PRBS7 or PRBS31 word checker, seeded from received SC0 bits, counting errors per sampler.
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
  output logic [20*CountWidth-1:0] errors_o        // sampler i = 4k+j at [CountWidth*i +:]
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
  logic [2:0]  position_errors [5][4];
  logic [CountWidth-1:0] count_q [20];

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

  // ERRORS PER SAMPLER
  // Word position p (UI 4m+p) was taken by phase (p + phase_base_i) mod 4.
  for (genvar k = 0; k < 5; k++) begin : g_count
    for (genvar p = 0; p < 4; p++) begin : g_position
      assign position_errors[k][p] = 3'(mismatch[5 * p + k]) + 3'(mismatch[5 * (4 + p) + k])
                                   + 3'(mismatch[5 * (8 + p) + k]) + 3'(mismatch[5 * (12 + p) + k]);
    end
    for (genvar j = 0; j < 4; j++) begin : g_phase
      assign increment[4 * k + j] = position_errors[k][2'(j) - phase_base_i];
    end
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
            if (count_q[i] <= {CountWidth{1'b1}} - 4)
              count_q[i] <= count_q[i] + CountWidth'(increment[i]);
        end
      endcase
    end
  end

  assign locked_o = (state_q == Check);

  for (genvar i = 0; i < 20; i++) begin : g_errors
    assign errors_o[CountWidth * i +: CountWidth] = count_q[i];
  end

endmodule
