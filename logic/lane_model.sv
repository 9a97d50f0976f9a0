`timescale 1ps/1ps

module lane_model #(
  parameter integer INDEX = 0
) (
  input host_ser,
  input [31:0] host_edges,
  input [7:0] tx_byte,
  input pad_clk,
  input [31:0] pad_index,
  input div_rst_n,
  input [4:0] code,
  input [1023:0] cold_fs,
  input [1023:0] hot_fs,
  input [31:0] drift_ppm,
  input [31:0] ui_fs,
  input signed [31:0] data_fs,
  input signed [31:0] odd_fs,
  input signed [31:0] skew_fs,
  input [31:0] low_ppm,
  input [31:0] high_ppm,
  input stuck_low,
  input stuck_high,
  input dead,
  input clock_stop,
  input [3:0] start_phase,
  input [31:0] demux_ps,
  output reg lane_clk,
  output reg [7:0] lane_q,
  output integer outside
);

  localparam integer DEPTH_BITS = 1024;
  localparam integer IDLE = 32'h8000_0000;

  // bits on the wire, 128 bytes, with byte 0 copied above the top for pairs that wrap
  reg [DEPTH_BITS+7:0] sent;
  reg [33:0] sample;
  reg [7:0] gather;
  reg [31:0] noise;
  integer count;
  reg signed [63:0] cold;
  reg signed [63:0] hot;
  reg signed [63:0] slope;
  reg signed [63:0] even_offset;
  reg signed [63:0] odd_offset;
  reg signed [63:0] low_edge;
  reg signed [63:0] high_edge;
  reg signed [63:0] span;
  reg signed [63:0] delay;
  reg signed [63:0] phase;
  reg signed [63:0] rest;
  integer even_whole;
  integer odd_whole;
  integer delay_ps;
  reg even_right;
  reg odd_right;
  reg even_bit;
  reg odd_bit;
  reg known;
  reg plain;
  reg counted;
  reg even_noise;
  reg odd_noise;

  initial begin
    lane_clk = 1'b0;
    lane_q = 8'd0;
    gather = 8'd0;
    count = IDLE;
    outside = 0;
    noise = 32'h2545F491 ^ (32'd7919 * (INDEX + 1));
  end

  // byte k leaves after host bit clock edge 4k
  always @(negedge host_ser) begin
    sent[8*((host_edges >> 2) & 127) +: 8] = tx_byte;
    if (((host_edges >> 2) & 127) == 0)
      sent[DEPTH_BITS +: 8] = tx_byte;
  end

  // settle once after time 0 too, for inputs set before the processes below first wait
  event settle;

  initial #1 -> settle;

  // Icarus pays for every variable read, so the phase, the window and the lane's faults are
  // settled when an input moves rather than at every edge, and a lane inside its window with
  // no fault takes both bits in one read.  Phases are in fs times one million, so that
  // the ppm drift stays exact.
  always @(settle or code or cold_fs or hot_fs or ui_fs or data_fs or odd_fs or skew_fs or low_ppm
           or high_ppm) begin
    cold = cold_fs[32*code +: 32];
    hot = hot_fs[32*code +: 32];
    slope = hot - cold;
    cold = cold * 1000000;
    span = ui_fs;
    span = span * 1000000;
    even_offset = (skew_fs - data_fs) * 1000000;
    odd_offset = odd_fs * 1000000;
    low_edge = low_ppm * ui_fs;
    high_edge = high_ppm * ui_fs;
    known = (^code) !== 1'bx;
  end

  // Drift moves at pad edge times, where this runs after the edge, so a new drift takes
  // effect from the next edge.
  always @(drift_ppm or cold or slope or span or even_offset or odd_offset or low_edge or high_edge
           or known or dead or stuck_low or stuck_high) begin
    delay = cold + slope * $signed({32'd0, drift_ppm});
    delay_ps = (delay + 500000000) / 1000000000;
    phase = delay + even_offset;
    even_whole = phase / span;
    if (even_whole * span > phase)
      even_whole = even_whole - 1;
    rest = phase - even_whole * span;
    even_right = rest > low_edge && rest < high_edge;
    phase = phase + odd_offset;
    odd_whole = phase / span;
    if (odd_whole * span > phase)
      odd_whole = odd_whole - 1;
    rest = phase - odd_whole * span;
    odd_right = rest > low_edge && rest < high_edge;
    plain = (known && even_right && odd_right && odd_whole == even_whole + 1
             && {dead, stuck_low, stuck_high} === 3'b000);
    counted = !dead && !stuck_low && !stuck_high && !(even_right && odd_right);
    even_noise = dead || !even_right;
    odd_noise = dead || !odd_right;
  end

  // both slicers at each forwarded clock edge, delivered after the clock path
  always @(posedge pad_clk)
    if (plain)
      sample <= #(delay_ps) {pad_index, sent[(2 * pad_index + even_whole) & (DEPTH_BITS - 1) +: 2]};
    else if (known) begin
      if (div_rst_n === 1'b1 && counted)
        outside = outside + 1;
      // xorshift32
      if (even_noise) begin
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        even_bit = noise[0];
      end else begin
        even_bit = sent[(2 * pad_index + even_whole) & (DEPTH_BITS - 1)];
      end
      if (odd_noise) begin
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        odd_bit = noise[0];
      end else begin
        odd_bit = sent[(2 * pad_index + odd_whole) & (DEPTH_BITS - 1)];
      end
      if (stuck_low)
        {odd_bit, even_bit} = 2'b00;
      if (stuck_high)
        {odd_bit, even_bit} = 2'b11;
      sample <= #(delay_ps) {pad_index, odd_bit, even_bit};
    end

  // rxdiv and the demux pair, whose pairs shift in from the top so that slot 0 ends in bits 1:0
  always @(sample)
    if (clock_stop === 1'b1) begin
      // the lane's rxdiv has stopped: no edge and no new byte
    end else if (div_rst_n !== 1'b1) begin
      count = IDLE;
      lane_clk <= #(demux_ps) 1'b0;
    end else begin
      gather = {sample[1:0], gather[7:2]};
      case (count)
        IDLE: count = -start_phase;
        1: lane_clk <= #(demux_ps) 1'b1;
        3: begin
          lane_q <= #(demux_ps) gather;
          lane_clk <= #(demux_ps) 1'b0;
          count = -1;
        end
      endcase
      count = count + 1;
    end

endmodule
