// Transmit gearbox: one word of leg bits at 500 MHz to a nibble per leg at 2 GHz, launched on ck0.
`timescale 1ps / 1ps

module tx_gear (
  input  logic         clk_word_i,
  input  logic         rst_ni,
  input  logic [191:0] legs_i,     // word domain, UI u: leg A of w0..w5 at [12u +: 6], leg B at [12u+6 +: 6]
  input  logic         held_i,     // word domain: send held_legs_i in every UI instead
  input  logic [11:0]  held_legs_i,
  input  logic         ck0_i,
  output logic [31:0]  leg_a_o,    // driver d (w0..w5, ckp, ckn) at [4d +: 4], bit 0 sent first
  output logic [31:0]  leg_b_o
);

  localparam logic [3:0] CLOCK_P = 4'b0101;
  localparam logic [3:0] CLOCK_N = 4'b1010;

  // A transmitter in reset sends +1/3 on all six wires, so the far die can calibrate its offsets.
  localparam logic [191:0] ZERO_DIFF = {16{6'b000000, 6'b111111}};

  logic         toggle_q;

  logic         rst_ck0_n;
  logic [1:0]   rst_sync_q;
  logic [2:0]   toggle_sync_q;
  logic [143:0] hold_q;          // quarters still to send, the next in the lowest 48 bits
  logic [1:0]   quarter_q;
  logic         loaded_q;
  logic         held_q;
  logic [11:0]  held_legs_q;
  logic         load;
  logic [47:0]  quarter_legs;
  logic [23:0]  data_a_d, data_a_q;
  logic [23:0]  data_b_d, data_b_q;

  // WORD DOMAIN
  // The legs come from word-clock flops through the encoders; a toggle marks each new word.
  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) toggle_q <= 1'b0;
    else         toggle_q <= ~toggle_q;
  end

  // CK0 RESET
  always_ff @(posedge ck0_i or negedge rst_ni) begin
    if (!rst_ni) rst_sync_q <= 2'b00;
    else         rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ck0_n = rst_sync_q[1];

  // Clock crossing: the legs are taken into the ck0 domain two ck0 cycles after a synchronised
  // change of toggle_q, half a word after they changed and half a word before they change again.
  always_ff @(posedge ck0_i or negedge rst_ck0_n) begin
    if (!rst_ck0_n) toggle_sync_q <= 3'b000;
    else            toggle_sync_q <= {toggle_sync_q[1:0], toggle_q};
  end
  assign load = toggle_sync_q[2] ^ toggle_sync_q[1];

  // QUARTER SELECT
  // Quarter 0 leaves at the load and the others are shifted down one a ck0 cycle.
  always_comb begin
    if (load && held_i)                   quarter_legs = {4{held_legs_i}};
    else if (load)                        quarter_legs = legs_i[47:0];
    else if (!loaded_q || quarter_q == 0) quarter_legs = ZERO_DIFF[47:0];
    else if (held_q)                      quarter_legs = {4{held_legs_q}};
    else                                  quarter_legs = hold_q[47:0];
  end

  for (genvar d = 0; d < 6; d++) begin : g_driver
    for (genvar n = 0; n < 4; n++) begin : g_ui
      assign data_a_d[4 * d + n] = quarter_legs[12 * n + d];
      assign data_b_d[4 * d + n] = quarter_legs[12 * n + 6 + d];
    end
  end

  // LAUNCH ON CK0
  always_ff @(posedge ck0_i) begin
    hold_q <= load ? legs_i[191:48] : {ZERO_DIFF[47:0], hold_q[143:48]};
    if (load) held_legs_q <= held_legs_i;
  end

  always_ff @(posedge ck0_i or negedge rst_ck0_n) begin
    if (!rst_ck0_n) begin
      loaded_q  <= 1'b0;
      held_q    <= 1'b0;
      quarter_q <= 2'd0;
      data_a_q  <= {24{1'b1}};
      data_b_q  <= {24{1'b0}};
    end else begin
      if (load) begin
        loaded_q  <= 1'b1;
        held_q    <= held_i;
        quarter_q <= 2'd1;
      end else begin
        quarter_q <= quarter_q + 2'd1;
      end
      data_a_q <= data_a_d;
      data_b_q <= data_b_d;
    end
  end

  // FORWARDED CLOCK
  assign leg_a_o = {CLOCK_N, CLOCK_P, data_a_q};
  assign leg_b_o = {CLOCK_N, CLOCK_P, data_b_q};

endmodule
