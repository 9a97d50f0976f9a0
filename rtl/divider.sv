`timescale 1ns/1ps

module divider #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  logic [WIDTH-1:0] remainder, shifted;
  logic [WIDTH-1:0] denominator;
  logic [$clog2(WIDTH+1)-1:0] bits_left;
  logic [WIDTH:0] trial;

  assign shifted = {remainder[WIDTH-2:0], quotient[WIDTH-1]};
  assign trial   = {1'b0, shifted} - {1'b0, denominator};

  // restoring division, one quotient bit a clock; a zero divisor gives all ones
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder   <= '0;
      denominator <= '0;
      quotient    <= '0;
      bits_left   <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder   <= '0;
        denominator <= divisor;
        quotient    <= dividend;
        bits_left   <= WIDTH;
        busy        <= 1'b1;
      end else if (busy) begin
        if (trial[WIDTH]) begin
          remainder <= shifted;
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
