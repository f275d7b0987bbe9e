// Logic bench top with two dies, each transmitter sent through the model to the other receiver.
`timescale 1ps / 1ps

module tb_two;

  logic clk_word, ck0, ref0, ref90, ref180, ref270;

  tb_clocks u_clocks (
    .clk_word_o (clk_word),
    .ck0_o      (ck0),
    .ref0_o     (ref0),
    .ref90_o    (ref90),
    .ref180_o   (ref180),
    .ref270_o   (ref270)
  );

  tb_die #(.Seed(1)) die_a (
    .clk_word_i (clk_word),
    .ck0_i      (ck0),
    .ref0_i     (ref0),
    .ref90_i    (ref90),
    .ref180_i   (ref180),
    .ref270_i   (ref270)
  );

  tb_die #(.Seed(2)) die_b (
    .clk_word_i (clk_word),
    .ck0_i      (ck0),
    .ref0_i     (ref0),
    .ref90_i    (ref90),
    .ref180_i   (ref180),
    .ref270_i   (ref270)
  );

endmodule
