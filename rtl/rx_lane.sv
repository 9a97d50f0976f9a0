`timescale 1ns/1ps

module rx_lane #(
  parameter int ONES_MIN = 112,
  parameter int ONES_MAX = 144
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       raw,
  input  logic [3:0]        align,
  input  logic signed [2:0] slip,
  output logic [15:0]       aligned,

  // dwell at one code, recorded in the bitmap bit that record_mask selects
  input  logic              dwell_clear,
  input  logic              dwell_enable,
  input  logic              dwell_end,
  input  logic [31:0]       record_mask,
  input  logic              bitmap_init,
  output logic              dwell_pass,
  output logic [31:0]       bitmap,

  // marker at the alignment under test
  input  logic [15:0]       marker,
  input  logic              mark_clear,
  input  logic              mark_enable,
  output logic              mark_hit
);

  // word alignment and slip
  // The window starts at bit 16 + align + slip, which lies between 13 and 34, so
  // the shifter only covers those 22 positions.
  logic [63:0] history;
  logic [36:0] reach;
  logic [4:0]  shift;

  assign reach = history[49:13];
  assign shift = 5'(6'd3 + align + 6'(slip));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      aligned <= '0;
    end else begin
      history <= {raw, history[63:16]};
      aligned <= reach[shift +: 16];
    end
  end

  // self-synchronising check
  logic [6:0]  previous;
  logic [22:0] chain;
  logic [15:0] syndrome;
  logic        error_self;
  logic [4:0]  ones;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else        previous <= aligned[15:9];
  end

  assign chain      = {aligned, previous};
  assign syndrome   = chain[22:7] ^ chain[16:1] ^ chain[15:0];
  assign error_self = |syndrome;

  // ones count, a bit-parallel tree
  logic [15:0] pair_sum, nibble_sum;
  logic [15:0] byte_sum;

  assign pair_sum   = (aligned & 16'h5555) + ((aligned >> 1) & 16'h5555);
  assign nibble_sum = (pair_sum & 16'h3333) + ((pair_sum >> 2) & 16'h3333);
  assign byte_sum   = (nibble_sum & 16'h0F0F) + ((nibble_sum >> 4) & 16'h0F0F);
  assign ones       = 5'(byte_sum[7:0] + byte_sum[15:8]);

  // dwell
  logic       dwell_error;
  logic [8:0] dwell_ones;
  logic       pass_now;

  assign pass_now = !dwell_error && dwell_ones >= ONES_MIN && dwell_ones <= ONES_MAX;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dwell_error <= 1'b0;
      dwell_ones  <= '0;
      dwell_pass  <= 1'b0;
      bitmap      <= '0;
    end else begin
      if (bitmap_init) bitmap <= '1;
      else if (dwell_end && !pass_now) bitmap <= bitmap & ~record_mask;

      if (dwell_end) dwell_pass <= pass_now;

      if (dwell_clear) begin
        dwell_error <= 1'b0;
        dwell_ones  <= '0;
      end else if (dwell_enable) begin
        dwell_error <= dwell_error | error_self;
        dwell_ones  <= dwell_ones + ones;
      end
    end
  end

  // marker
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           mark_hit <= 1'b0;
    else if (mark_clear)  mark_hit <= aligned == marker;
    else if (mark_enable) mark_hit <= mark_hit & (aligned == marker);
  end

endmodule
