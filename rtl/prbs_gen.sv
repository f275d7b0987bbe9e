// PRBS7 or PRBS31 word generator with subchannel k carrying the sequence delayed by k UI.
`timescale 1ps / 1ps

module prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs31_i,
  input  logic        restart_i,
  input  logic        advance_i,
  output logic [79:0] word_o      // bit 5u+k = p[n+u-k]
);

  // History p[n-35] (bit 0) to p[n-1] (bit 34). The PRBS7 seed is the periodic continuation of the
  // all-ones state, so that word 0 equals the first 16 UI of the lane's own PRBS7 pattern.
  localparam logic [34:0] SEED_PRBS7  = 35'h7f54cee96;
  localparam logic [34:0] SEED_PRBS31 = {35{1'b1}};

  logic [34:0] history_q;
  logic [50:0] sequence_bits;     // p[n-35] .. p[n+15]

  assign sequence_bits[34:0] = history_q;

  for (genvar t = 35; t < 51; t++) begin : g_next
    assign sequence_bits[t] = prbs31_i ? sequence_bits[t - 28] ^ sequence_bits[t - 31]
                                       : sequence_bits[t - 6] ^ sequence_bits[t - 7];
  end

  for (genvar u = 0; u < 16; u++) begin : g_ui
    for (genvar k = 0; k < 5; k++) begin : g_subchannel
      assign word_o[5 * u + k] = sequence_bits[35 + u - k];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)        history_q <= SEED_PRBS7;
    else if (restart_i) history_q <= prbs31_i ? SEED_PRBS31 : SEED_PRBS7;
    else if (advance_i) history_q <= sequence_bits[50:16];
  end

endmodule
