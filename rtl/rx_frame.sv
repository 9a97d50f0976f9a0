`timescale 1ns/1ps

module rx_frame (
  input  logic        clk,
  input  logic [15:0] word,
  input  logic [47:0] window,
  input  logic        clear,
  input  logic        enable,
  output logic [16:0] match,
  output logic [4:0]  first
);

  // the selected lane's word and the reference window, one word late together
  logic [15:0] word_held;
  logic [47:0] window_held;

  always_ff @(posedge clk) begin
    word_held   <= word;
    window_held <= window;
  end

  // bit j of match for offset j - 8, set whole by clear before every search
  always_ff @(posedge clk) begin
    if (clear) begin
      match <= '1;
    end else if (enable) begin
      for (int j = 0; j < 17; j++)
        if (word_held != window_held[24 - j +: 16]) match[j] <= 1'b0;
    end
  end

  always_comb begin
    first = '0;
    for (int j = 16; j >= 0; j--)
      if (match[j]) first = 5'(j);
  end

endmodule
