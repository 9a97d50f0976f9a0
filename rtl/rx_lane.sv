`timescale 1ns/1ps

module rx_lane (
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
  output logic              mark_hit,

  // wire activity over a window, and the lane clock seen through the fifo
  input  logic              clock_phase,
  input  logic              window_end,
  output logic              stuck
);

  // word alignment and slip
  // The window starts 16 + align + slip bits above the oldest of the three words held,
  // between bits 13 and 34, so one shifter by align + slip + 3 covers those 22 positions,
  // its largest step first. The shift is registered, so a new alignment or slip reaches
  // the aligned word two words after it is written. The window's top two bits come from
  // the word arriving now, which holds the older byte that clk_core launched half a word
  // ago, so those two bits join only at the last multiplexer of bits 14 and 15.
  logic [47:0] history;
  logic [34:0] reach, by_16, by_8, by_4, by_2;
  logic [4:0]  start;
  logic [15:0] shifted;

  assign reach   = history[47:13];
  assign by_16   = start[4] ? 35'(reach >> 16) : reach;
  assign by_8    = start[3] ? 35'(by_16 >> 8) : by_16;
  assign by_4    = start[2] ? 35'(by_8 >> 4) : by_8;
  assign by_2    = start[1] ? 35'(by_4 >> 2) : by_4;
  assign shifted = start[0] ? 16'(by_2 >> 1) : by_2[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start   <= 5'd3;
      history <= '0;
      aligned <= '0;
    end else begin
      start   <= 5'(align) + 5'(3 + slip);
      history <= {raw, history[47:16]};
      aligned[13:0] <= shifted[13:0];
      aligned[14]   <= start == 21 ? raw[0] : shifted[14];
      aligned[15]   <= start == 20 ? raw[0] : start == 21 ? raw[1] : shifted[15];
    end
  end

  // self-synchronising check
  logic [6:0]  previous;
  logic [22:0] chain;
  logic [15:0] syndrome;
  logic        error_self;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else        previous <= aligned[15:9];
  end

  assign chain      = {aligned, previous};
  assign syndrome   = chain[22:7] ^ chain[16:1] ^ chain[15:0];
  assign error_self = |syndrome;

  // dwell
  // A window with no checker error obeys the PRBS7 recurrence throughout, so it is either
  // a stretch of PRBS7, with 128 to 130 ones in 256 bits, or all zeros. One 1 in the
  // dwell therefore tells a lane stuck at 0 from a good one as a ones count would.
  logic dwell_error, dwell_one, pass_now, word_one;

  assign word_one = |aligned;
  assign pass_now = !dwell_error && dwell_one;

  // activity
  // A window fails when the wire showed no 1, no 0, or no edge of the lane clock. The
  // verdict is read on window_end from flops alone, so it covers the 16 words before that
  // word, which opens the next window. The lane clock's phase comes from a core clock
  // flop and is taken into a word clock flop before the compare.
  logic saw_one, saw_zero, saw_edge, phase_now, phase_last, word_zero, word_edge;

  assign word_zero = !(&aligned);
  assign word_edge = phase_now != phase_last;
  assign stuck     = !(saw_one && saw_zero && saw_edge);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dwell_error <= 1'b0;
      dwell_one   <= 1'b0;
      dwell_pass  <= 1'b0;
      saw_one     <= 1'b0;
      saw_zero    <= 1'b0;
      saw_edge    <= 1'b0;
      phase_now   <= 1'b0;
      phase_last  <= 1'b0;
    end else begin
      phase_now  <= clock_phase;
      phase_last <= phase_now;
      saw_one    <= word_one | (!window_end && saw_one);
      saw_zero   <= word_zero | (!window_end && saw_zero);
      saw_edge   <= word_edge | (!window_end && saw_edge);

      if (dwell_end) dwell_pass <= pass_now;

      if (dwell_clear) begin
        dwell_error <= 1'b0;
        dwell_one   <= 1'b0;
      end else if (dwell_enable) begin
        dwell_error <= dwell_error | error_self;
        dwell_one   <= dwell_one | word_one;
      end
    end
  end

  // pass map, set whole at the start of SWEEP and so left without a reset
  always_ff @(posedge clk) begin
    if (bitmap_init) bitmap <= '1;
    else if (dwell_end && !pass_now) bitmap <= bitmap & ~record_mask;
  end

  // marker
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           mark_hit <= 1'b0;
    else if (mark_clear)  mark_hit <= aligned == marker;
    else if (mark_enable) mark_hit <= mark_hit & (aligned == marker);
  end

endmodule
