// Eight-word FIFO from the mesochronous RX word clock to the core word clock, with Gray pointers.
`timescale 1ps / 1ps

module rx_fifo #(
  parameter int unsigned Width = 80
) (
  input  logic             wclk_i,
  input  logic             wrst_ni,
  input  logic [Width-1:0] wdata_i,
  input  logic             rclk_i,
  input  logic             rrst_ni,
  output logic [Width-1:0] rdata_o,
  output logic             rvalid_o,
  output logic             error_o     // sticky: read side found the FIFO empty or full
);

  localparam logic [3:0] StartLevel = 4'd3;

  logic [Width-1:0] memory [8];
  logic [3:0] wbin_q, wgray_q;
  logic [3:0] rbin_q;
  logic [3:0] wgray_sync1_q, wgray_sync2_q;
  logic [3:0] wbin_sync;
  logic [3:0] level;
  logic       running_q;

  function automatic logic [3:0] gray_to_bin(logic [3:0] gray);
    logic [3:0] bin;
    bin[3] = gray[3];
    for (int i = 2; i >= 0; i--) bin[i] = bin[i + 1] ^ gray[i];
    return bin;
  endfunction

  // WRITE SIDE
  always_ff @(posedge wclk_i) memory[wbin_q[2:0]] <= wdata_i;

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
    end else begin
      wbin_q  <= wbin_q + 4'd1;
      wgray_q <= (wbin_q + 4'd1) ^ ((wbin_q + 4'd1) >> 1);
    end
  end

  // Clock crossing: the Gray write pointer is taken into the core domain by two flops; one bit
  // changes a word, so the read side sees the old or the new count, never a mixture.
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      wgray_sync1_q <= '0;
      wgray_sync2_q <= '0;
    end else begin
      wgray_sync1_q <= wgray_q;
      wgray_sync2_q <= wgray_sync1_q;
    end
  end
  assign wbin_sync = gray_to_bin(wgray_sync2_q);
  assign level     = wbin_sync - rbin_q;

  // READ SIDE
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rbin_q    <= '0;
      running_q <= 1'b0;
      rdata_o   <= '0;
      rvalid_o  <= 1'b0;
      error_o   <= 1'b0;
    end else begin
      if (!running_q && level >= StartLevel) running_q <= 1'b1;
      if (running_q) begin
        if (level == 4'd0 || level > 4'd8) error_o <= 1'b1;
        rdata_o  <= memory[rbin_q[2:0]];
        rbin_q   <= rbin_q + 4'd1;
        rvalid_o <= 1'b1;
      end
    end
  end

endmodule
