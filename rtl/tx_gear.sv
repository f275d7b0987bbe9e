// Transmit gearbox: one word of leg bits at 500 MHz to a nibble per leg at 2 GHz, launched on ck0.
`timescale 1ps / 1ps

module tx_gear (
  input  logic         clk_word_i,
  input  logic         rst_ni,
  input  logic [191:0] legs_i,     // UI u: leg A of w0..w5 at [12u +: 6], leg B at [12u+6 +: 6]
  input  logic         ck0_i,
  output logic [31:0]  leg_a_o,    // driver d (w0..w5, ckp, ckn) at [4d +: 4], bit 0 sent first
  output logic [31:0]  leg_b_o
);

  localparam logic [3:0] CLOCK_P = 4'b0101;
  localparam logic [3:0] CLOCK_N = 4'b1010;

  // A transmitter in reset sends +1/3 on all six wires, so the far die can calibrate its offsets.
  localparam logic [191:0] ZERO_DIFF = {16{6'b000000, 6'b111111}};

  logic [191:0] word_q;
  logic         toggle_q;

  logic         rst_ck0_n;
  logic [1:0]   rst_sync_q;
  logic [2:0]   toggle_sync_q;
  logic [191:0] hold_q;
  logic [1:0]   quarter_q;
  logic         load;
  logic [47:0]  quarter_legs;
  logic [23:0]  data_a_d, data_a_q;
  logic [23:0]  data_b_d, data_b_q;

  // WORD DOMAIN
  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= ZERO_DIFF;
      toggle_q <= 1'b0;
    end else begin
      word_q   <= legs_i;
      toggle_q <= ~toggle_q;
    end
  end

  // CK0 RESET
  always_ff @(posedge ck0_i or negedge rst_ni) begin
    if (!rst_ni) rst_sync_q <= 2'b00;
    else         rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ck0_n = rst_sync_q[1];

  // Clock crossing: word_q is taken into the ck0 domain two ck0 cycles after a synchronised
  // change of toggle_q, half a word after it was written and half a word before it changes again.
  always_ff @(posedge ck0_i or negedge rst_ck0_n) begin
    if (!rst_ck0_n) toggle_sync_q <= 3'b000;
    else            toggle_sync_q <= {toggle_sync_q[1:0], toggle_q};
  end
  assign load = toggle_sync_q[2] ^ toggle_sync_q[1];

  // QUARTER SELECT
  always_comb begin
    if (load) begin
      quarter_legs = word_q[47:0];
    end else begin
      case (quarter_q)
        2'd0:    quarter_legs = hold_q[47:0];
        2'd1:    quarter_legs = hold_q[95:48];
        2'd2:    quarter_legs = hold_q[143:96];
        default: quarter_legs = hold_q[191:144];
      endcase
    end
  end

  for (genvar d = 0; d < 6; d++) begin : g_driver
    for (genvar n = 0; n < 4; n++) begin : g_ui
      assign data_a_d[4 * d + n] = quarter_legs[12 * n + d];
      assign data_b_d[4 * d + n] = quarter_legs[12 * n + 6 + d];
    end
  end

  // LAUNCH ON CK0
  always_ff @(posedge ck0_i or negedge rst_ck0_n) begin
    if (!rst_ck0_n) begin
      hold_q    <= ZERO_DIFF;
      quarter_q <= 2'd0;
      data_a_q  <= {24{1'b1}};
      data_b_q  <= {24{1'b0}};
    end else begin
      if (load) begin
        hold_q    <= word_q;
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
