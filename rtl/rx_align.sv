// Word alignment: a slip of 0..15 UI over two received words, and a training-word match per slip.
`timescale 1ps / 1ps

module rx_align (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        valid_i,
  input  logic [79:0] raw_i,
  input  logic [3:0]  slip_i,
  output logic        valid_o,
  output logic [79:0] word_o,
  output logic [1:0]  phase_base_o,   // sampler phase of UI 0 of word_o
  output logic [15:0] match_o         // raw words at slip s equal the training word
);

  // Each of its fifteen other rotations by whole UIs differs from it in at least 40 of 80 bits.
  localparam logic [79:0] TrainingWord = 80'hcb0af800774fe5a3517c;

  logic [79:0]  previous_q;
  logic [159:0] window;
  logic [15:0]  match;

  assign window = {raw_i, previous_q};

  for (genvar s = 0; s < 16; s++) begin : g_slip
    assign match[s] = (window[5 * s +: 80] == TrainingWord);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q   <= '0;
      valid_o      <= 1'b0;
      word_o       <= '0;
      phase_base_o <= 2'd0;
      match_o      <= '0;
    end else begin
      valid_o <= valid_i;
      if (valid_i) begin
        previous_q   <= raw_i;
        word_o       <= window[5 * slip_i +: 80];
        phase_base_o <= slip_i[1:0];
        match_o      <= match;
      end
    end
  end

endmodule
