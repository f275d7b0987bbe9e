// CNRZ-5 encoder: the five bits of one UI to the leg bits of wires w0..w5.
`timescale 1ps / 1ps

module cnrz5_enc (
  input  logic [4:0] bits_i,
  output logic [5:0] leg_a_o,
  output logic [5:0] leg_b_o
);

  logic signed [3:0] s [5];
  logic signed [3:0] w [6];   // wire level in thirds of the outer level

  for (genvar k = 0; k < 5; k++) begin : g_sign
    assign s[k] = bits_i[k] ? 4'sd1 : -4'sd1;
  end

  assign w[0] = s[0] + s[2] + s[4];
  assign w[1] = -s[0] + s[2] + s[4];
  assign w[2] = -(s[2] <<< 1) + s[4];
  assign w[3] = s[1] + s[3] - s[4];
  assign w[4] = -s[1] + s[3] - s[4];
  assign w[5] = -(s[3] <<< 1) - s[4];

  // +1 (1,1), +1/3 (1,0), -1/3 (0,1), -1 (0,0)
  for (genvar n = 0; n < 6; n++) begin : g_wire
    assign leg_a_o[n] = (w[n] > 4'sd0);
    assign leg_b_o[n] = (w[n] == 4'sd3) || (w[n] == -4'sd1);
  end

endmodule
