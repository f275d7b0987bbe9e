// Clocks of the logic bench: word 500 MHz, TX 2 GHz and four RX reference phases 125 ps apart.
`timescale 1ps / 1ps

module tb_clocks #(
  parameter int unsigned P0OffsetPs = 300
) (
  output logic clk_word_o,
  output logic ck0_o,
  output logic ref0_o,
  output logic ref90_o,
  output logic ref180_o,
  output logic ref270_o
);

  initial begin
    clk_word_o = 1'b0;
    ck0_o      = 1'b0;
    ref0_o     = 1'b0;
    ref90_o    = 1'b0;
    ref180_o   = 1'b0;
    ref270_o   = 1'b0;
  end

  always #1000 clk_word_o = ~clk_word_o;
  always #250  ck0_o      = ~ck0_o;

  // The RX phases run at the word clock's rate from their own start, as a mesochronous source.
  initial begin
    #(P0OffsetPs);
    forever begin ref0_o = 1'b1; #250; ref0_o = 1'b0; #250; end
  end
  initial begin
    #(P0OffsetPs + 125);
    forever begin ref90_o = 1'b1; #250; ref90_o = 1'b0; #250; end
  end
  initial begin
    #(P0OffsetPs + 250);
    forever begin ref180_o = 1'b1; #250; ref180_o = 1'b0; #250; end
  end
  initial begin
    #(P0OffsetPs + 375);
    forever begin ref270_o = 1'b1; #250; ref270_o = 1'b0; #250; end
  end

endmodule
