// Sampler retiming into the p0 domain, four-cycle deserialiser and the RX word clock.
`timescale 1ps / 1ps

module rx_retime (
  input  logic        p0_i,
  input  logic        p90_i,
  input  logic        p180_i,
  input  logic        p270_i,
  input  logic        rst_ni,       // asserts asynchronously, released here on p0
  input  logic [19:0] sampler_q_i,  // sampler i = 4k+j: subchannel k on phase j
  output logic        rst_p0_no,
  output logic        word_clk_o,   // RX word clock, p0 divided by four
  output logic [79:0] raw_o         // 16 UI in arrival order, bit 5u+k; UI u taken by phase u mod 4
);

  logic [1:0]  rst_sync_q;
  logic [4:0]  first_p0_q, first_p90_q, first_p180_q, first_p270_q;
  logic [4:0]  second_p0_q, second_p90_q;
  logic [19:0] cycle_q;             // one p0 cycle in UI order, bit 5j+k
  logic [59:0] collect_q;
  logic [1:0]  count_q;
  logic [4:0]  on_phase [4];

  // RESET SYNCHRONISER
  always_ff @(posedge p0_i or negedge rst_ni) begin
    if (!rst_ni) rst_sync_q <= 2'b00;
    else         rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_p0_no = rst_sync_q[1];

  for (genvar j = 0; j < 4; j++) begin : g_phase
    for (genvar k = 0; k < 5; k++) begin : g_subchannel
      assign on_phase[j][k] = sampler_q_i[4 * k + j];
    end
  end

  // FIRST CAPTURE ON THE OPPOSITE PHASE
  // The captures hold sampler data only and have no reset: a reset released on p0 would reach the
  // p90 flops 125 ps later, too soon for their recovery time.
  always_ff @(posedge p180_i) first_p180_q <= on_phase[0];
  always_ff @(posedge p270_i) first_p270_q <= on_phase[1];
  always_ff @(posedge p0_i)   first_p0_q   <= on_phase[2];
  always_ff @(posedge p90_i)  first_p90_q  <= on_phase[3];

  // HAND-OFFS OF 250 PS OR MORE
  // p180 -> p0 (250 ps), p270 -> p90 (250 ps), then p90 -> p0 (375 ps) for phases 1 and 3.
  always_ff @(posedge p90_i) second_p90_q <= first_p270_q;
  always_ff @(posedge p0_i)  second_p0_q  <= first_p180_q;

  // ONE CYCLE IN THE P0 DOMAIN
  always_ff @(posedge p0_i) cycle_q <= {first_p90_q, first_p0_q, second_p90_q, second_p0_q};

  // DESERIALISER AND WORD CLOCK
  // raw_o is loaded as count_q wraps and word_clk_o rises two p0 cycles later, in the middle of
  // the four cycles for which raw_o holds.
  // The data flops have no reset: the FIFO holds its read side in reset until they are written.
  always_ff @(posedge p0_i or negedge rst_p0_no) begin
    if (!rst_p0_no) count_q <= 2'd0;
    else            count_q <= count_q + 2'd1;
  end

  always_ff @(posedge p0_i) begin
    collect_q <= {cycle_q, collect_q[59:20]};
    if (count_q == 2'd3) raw_o <= {cycle_q, collect_q};
  end
  assign word_clk_o = count_q[1];

endmodule
