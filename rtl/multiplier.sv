`timescale 1ns/1ps

module multiplier #(
  parameter int A_WIDTH = 6,
  parameter int B_WIDTH = 16
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [A_WIDTH-1:0]         a,
  input  logic [B_WIDTH-1:0]         b,
  output logic                       done,
  output logic [A_WIDTH+B_WIDTH-1:0] product
);

  // shift and add, one bit of a a clock, so each clock holds one adder of B_WIDTH bits;
  // the operands are loaded on start and need no reset
  logic [B_WIDTH-1:0]         operand;
  logic [$clog2(A_WIDTH+1)-1:0] bits_left;
  logic [B_WIDTH:0]           sum;

  assign sum = {1'b0, product[A_WIDTH+B_WIDTH-1:A_WIDTH]} + (product[0] ? {1'b0, operand} : '0);

  always_ff @(posedge clk) begin
    if (start) begin
      operand <= b;
      product <= {{B_WIDTH{1'b0}}, a};
    end else if (bits_left != 0) begin
      product <= {sum, product[A_WIDTH-1:1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_left <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        bits_left <= A_WIDTH;
      end else if (bits_left != 0) begin
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) done <= 1'b1;
      end
    end
  end

endmodule
