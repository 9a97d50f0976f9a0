`timescale 1ns/1ps

module divider #(
  parameter int WIDTH   = 24,
  // every divisor is below 2^DIVISOR, and so is every remainder
  parameter int DIVISOR = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [DIVISOR-1:0] divisor,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  logic [DIVISOR-1:0] remainder, denominator;
  logic [DIVISOR:0]   shifted;
  logic [$clog2(WIDTH+1)-1:0] bits_left;
  logic [DIVISOR+1:0] trial;

  // the trial subtraction selects its upper half by the lower half's borrow, so no
  // carry runs through all its bits in the clock
  localparam int LOW = (DIVISOR + 1) / 2;
  localparam int HIGH = DIVISOR + 1 - LOW;

  logic [LOW:0]  trial_low;
  logic [HIGH:0] trial_high, trial_high_borrow;

  assign shifted           = {remainder, quotient[WIDTH-1]};
  assign trial_low         = {1'b0, shifted[LOW-1:0]} - {1'b0, denominator[LOW-1:0]};
  assign trial_high        = {1'b0, shifted[DIVISOR:LOW]} + {1'b1, ~(HIGH)'({1'b0, denominator} >> LOW)} + 1'b1;
  assign trial_high_borrow = {1'b0, shifted[DIVISOR:LOW]} + {1'b1, ~(HIGH)'({1'b0, denominator} >> LOW)};
  assign trial             = {trial_low[LOW] ? trial_high_borrow : trial_high, trial_low[LOW-1:0]};

  // restoring division, one quotient bit a clock; a zero divisor gives all ones
  // The operands are loaded on start, so they need no reset.
  always_ff @(posedge clk) begin
    if (start) begin
      remainder   <= '0;
      denominator <= divisor;
      quotient    <= dividend;
    end else if (busy) begin
      remainder <= trial[DIVISOR+1] ? shifted[DIVISOR-1:0] : trial[DIVISOR-1:0];
      quotient  <= {quotient[WIDTH-2:0], !trial[DIVISOR+1]};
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
