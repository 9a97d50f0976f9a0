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

  // the trial subtraction selects its upper half by the lower half's borrow, so no
  // carry runs through all WIDTH bits in the clock
  localparam int LOW = WIDTH / 2;
  localparam int HIGH = WIDTH - LOW;

  logic [LOW:0]  trial_low;
  logic [HIGH:0] trial_high, trial_high_borrow;

  assign shifted           = {remainder[WIDTH-2:0], quotient[WIDTH-1]};
  assign trial_low         = {1'b0, shifted[LOW-1:0]} - {1'b0, denominator[LOW-1:0]};
  assign trial_high        = {1'b0, shifted[WIDTH-1:LOW]} + {1'b1, ~denominator[WIDTH-1:LOW]} + 1'b1;
  assign trial_high_borrow = {1'b0, shifted[WIDTH-1:LOW]} + {1'b1, ~denominator[WIDTH-1:LOW]};
  assign trial             = {trial_low[LOW] ? trial_high_borrow : trial_high, trial_low[LOW-1:0]};

  // restoring division, one quotient bit a clock; a zero divisor gives all ones
  // The operands are loaded on start, so they need no reset.
  always_ff @(posedge clk) begin
    if (start) begin
      remainder   <= '0;
      denominator <= divisor;
      quotient    <= dividend;
    end else if (busy) begin
      remainder <= trial[WIDTH] ? shifted : trial[WIDTH-1:0];
      quotient  <= {quotient[WIDTH-2:0], !trial[WIDTH]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_left <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        bits_left <= WIDTH;
        busy      <= 1'b1;
      end else if (busy) begin
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
