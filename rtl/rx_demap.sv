`timescale 1ns/1ps

module rx_demap (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [271:0] aligned,
  input  logic         active,
  input  logic [3:0]   lane,
  input  logic [143:0] reference,
  input  logic         valid,
  output logic [15:0]  nonzero,
  output logic [255:0] payload,
  output logic         payload_valid
);

  localparam logic [15:0] FOLD = 16'h00FF;

  // the descrambled word serves both the payload and VERIFY, where SEEDED must
  // descramble to zero on every logical lane
  logic [15:0] demapped [16];
  logic [15:0] descrambled [16];

  for (genvar k = 0; k < 16; k++) begin : logical
    assign demapped[k]    = (active && lane == k) ? aligned[256 +: 16] : aligned[16*k +: 16];
    assign descrambled[k] = demapped[k] ^ reference[128 - 7*(k + 1) +: 16] ^ FOLD;
    assign nonzero[k]     = descrambled[k] != 0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      payload       <= '0;
      payload_valid <= 1'b0;
    end else begin
      payload_valid <= valid;
      for (int k = 0; k < 16; k++) payload[16*k +: 16] <= valid ? descrambled[k] : '0;
    end
  end

endmodule
