`timescale 1ns/1ps

module sync_bit #(
  parameter logic RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET;
      q    <= RESET;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

endmodule
