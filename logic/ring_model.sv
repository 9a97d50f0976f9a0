`timescale 1ns/1ps

module ring_model (
  input en,
  input [4:0] code,
  input [1023:0] cold_fs,
  input [1023:0] hot_fs,
  input [31:0] drift_ppm,
  input [7:0] divide,
  output reg ring_clk
);

  real drift;
  real loop_ps;

  initial ring_clk = 1'b0;

  // the divided output toggles once every divide passes of an edge round the loop
  always begin
    if (en !== 1'b1 || (^code) === 1'bx) begin
      ring_clk = 1'b0;
      @(en or code);
    end else begin
      drift = drift_ppm / 1.0e6;
      loop_ps = ((1.0 - drift) * cold_fs[32*code +: 32] + drift * hot_fs[32*code +: 32]) / 1000.0;
      // an unset table must not toggle in zero time
      #(loop_ps > 1.0 ? divide * loop_ps / 1000.0 : 1.0) ring_clk = ~ring_clk;
    end
  end

endmodule
