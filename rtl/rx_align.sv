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
  logic [94:0]  by_cycles;       // the window from the slip's whole RX cycles, 19 UI
  logic [79:0]  aligned;
  logic [15:0]  match;

  assign window = {raw_i, previous_q};

  for (genvar s = 0; s < 16; s++) begin : g_slip
    assign match[s] = (window[5 * s +: 80] == TrainingWord);
  end

  // SLIP IN TWO STEPS
  // Whole RX cycles of four UI first, then single UIs: two 4:1 selections a bit.
  always_comb begin
    case (slip_i[3:2])
      2'd0:    by_cycles = window[94:0];
      2'd1:    by_cycles = window[114:20];
      2'd2:    by_cycles = window[134:40];
      default: by_cycles = window[154:60];
    endcase
    case (slip_i[1:0])
      2'd0:    aligned = by_cycles[79:0];
      2'd1:    aligned = by_cycles[84:5];
      2'd2:    aligned = by_cycles[89:10];
      default: aligned = by_cycles[94:15];
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_o      <= 1'b0;
      phase_base_o <= 2'd0;
    end else begin
      valid_o <= valid_i;
      if (valid_i) phase_base_o <= slip_i[1:0];
    end
  end

  // The data flops load on every word clock, without reset: the FIFO delivers a word on each one
  // once it runs, and nothing reads them before valid_o.
  always_ff @(posedge clk_i) begin
    previous_q <= raw_i;
    word_o     <= aligned;
    match_o    <= match;
  end

endmodule
