`timescale 1ns/1ps

module prbs7_word (
  input  logic [6:0]  state,
  output logic [15:0] word
);

  // state[6] is the newest bit; d[n] = d[n-6] ^ d[n-7]
  logic [22:0] chain;

  assign chain[6:0] = state;

  for (genvar i = 0; i < 16; i++) begin : step
    assign chain[7 + i] = chain[i + 1] ^ chain[i];
  end

  assign word = chain[22:7];

endmodule
