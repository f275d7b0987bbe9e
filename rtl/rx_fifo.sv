// Four-word FIFO from the mesochronous RX word clock to the core word clock, with Gray pointers.
`timescale 1ps / 1ps

module rx_fifo #(
  parameter int unsigned Width = 80,
  parameter int unsigned Depth = 4,
  localparam int unsigned AddrBits = $clog2(Depth)
) (
  input  logic             wclk_i,
  input  logic             wrst_ni,
  input  logic [Width-1:0] wdata_i,
  input  logic             rclk_i,
  input  logic             rrst_ni,
  output logic [Width-1:0] rdata_o,    // the word at the read pointer, taken while rvalid_o is set
  output logic             rvalid_o,
  output logic             error_o     // sticky: a word overwritten or about to be
);

  // Reading starts at the synchronised write pointer. A word is then read two to three word clocks
  // after its write and overwritten one to two after the read, so the write clock may move by a word
  // clock either way. A synchronised level of 3 or more, where a negative level also wraps, flags a
  // word overwritten or about to be. A level of 0 still leaves a word clock and is not flagged.
  localparam logic [AddrBits:0] FlagLevel = 3;

  logic [Width-1:0]  memory [Depth];
  logic [AddrBits:0] wbin_q, wgray_q;
  logic [AddrBits:0] rbin_q;
  logic [AddrBits:0] wgray_sync1_q, wgray_sync2_q;
  logic [AddrBits:0] wbin_sync;
  logic [AddrBits:0] level;
  logic              running_q;

  function automatic logic [AddrBits:0] gray_to_bin(logic [AddrBits:0] gray);
    logic [AddrBits:0] bin;
    bin[AddrBits] = gray[AddrBits];
    for (int i = AddrBits - 1; i >= 0; i--) bin[i] = bin[i + 1] ^ gray[i];
    return bin;
  endfunction

  // WRITE SIDE
  always_ff @(posedge wclk_i) memory[wbin_q[AddrBits-1:0]] <= wdata_i;

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
    end else begin
      wbin_q  <= wbin_q + 1'b1;
      wgray_q <= (wbin_q + 1'b1) ^ ((wbin_q + 1'b1) >> 1);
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
  // The word is read straight from the memory, so the receiver's next stage registers it.
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rbin_q    <= '0;
      running_q <= 1'b0;
      error_o   <= 1'b0;
    end else begin
      if (!running_q && level != '0) begin
        running_q <= 1'b1;
        rbin_q    <= wbin_sync;
      end
      if (running_q) begin
        if (level >= FlagLevel) error_o <= 1'b1;
        rbin_q <= rbin_q + 1'b1;
      end
    end
  end

  assign rdata_o  = memory[rbin_q[AddrBits-1:0]];
  assign rvalid_o = running_q;

endmodule
