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

  // checkers
  output logic              error_self,

  // dwell at one code
  input  logic              dwell_clear,
  input  logic              dwell_enable,
  input  logic              dwell_end,
  input  logic              dwell_record,
  input  logic [4:0]        dwell_code,
  input  logic              bitmap_init,
  output logic              dwell_pass,
  output logic [31:0]       bitmap,

  // run scan
  input  logic              scan_clear,
  input  logic              scan_enable,
  input  logic [5:0]        scan_index,
  input  logic [5:0]        min_run,
  output logic              best_valid,
  output logic [5:0]        best_width,
  output logic              choice_valid,
  output logic [4:0]        choice_code,
  output logic [5:0]        choice_width,
  input  logic              width_known,
  input  logic [5:0]        width_median,
  input  logic [5:0]        ui_codes,

  // prbs offset, bit j of frame_match for offset j - 8
  input  logic [15:0]       ref_word,
  input  logic              frame_clear,
  input  logic              frame_enable,
  input  logic [4:0]        frame_index,
  output logic [16:0]       frame_match,

  // marker
  input  logic [15:0]       marker,
  input  logic              mark_clear,
  input  logic              mark_enable,
  input  logic [3:0]        mark_index,
  output logic [15:0]       mark_match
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
  logic [4:0] dwell_at;
  logic       pass_now;

  assign pass_now = !dwell_error && dwell_ones >= ONES_MIN && dwell_ones <= ONES_MAX;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dwell_error <= 1'b0;
      dwell_ones  <= '0;
      dwell_at    <= '0;
      dwell_pass  <= 1'b0;
      bitmap      <= '0;
    end else begin
      if (bitmap_init) bitmap <= '1;

      if (dwell_end) begin
        dwell_pass <= pass_now;
        if (dwell_record) bitmap[dwell_at] <= bitmap[dwell_at] & pass_now;
      end

      if (dwell_clear) begin
        dwell_error <= 1'b0;
        dwell_ones  <= '0;
        dwell_at    <= dwell_code;
      end else if (dwell_enable) begin
        dwell_error <= dwell_error | error_self;
        dwell_ones  <= dwell_ones + ones;
      end
    end
  end

  // run scan over codes 0 to 31, index 32 closes the last run
  logic       in_run;
  logic [4:0] run_low;
  logic [4:0] best_low, best_high, best_distance;
  logic       low_cut, high_cut, full_run;
  logic [4:0] low_cut_end, high_cut_start;
  logic       scan_bit;
  logic [4:0] run_high, run_distance;
  logic [5:0] run_width;

  assign scan_bit     = scan_index < 32 && bitmap[scan_index[4:0]];
  assign run_high     = 5'(scan_index - 1'b1);
  assign run_width    = 6'(run_high - run_low) + 1'b1;
  assign run_distance = run_low < 5'(31 - run_high) ? run_low : 5'(31 - run_high);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run         <= 1'b0;
      run_low        <= '0;
      best_valid     <= 1'b0;
      best_low       <= '0;
      best_high      <= '0;
      best_distance  <= '0;
      low_cut        <= 1'b0;
      high_cut       <= 1'b0;
      full_run       <= 1'b0;
      low_cut_end    <= '0;
      high_cut_start <= '0;
    end else if (scan_clear) begin
      in_run     <= 1'b0;
      best_valid <= 1'b0;
      low_cut    <= 1'b0;
      high_cut   <= 1'b0;
      full_run   <= 1'b0;
    end else if (scan_enable) begin
      if (scan_bit && !in_run) begin
        in_run  <= 1'b1;
        run_low <= scan_index[4:0];
      end else if (!scan_bit && in_run) begin
        in_run <= 1'b0;
        if (run_low == 0 && run_high == 31) begin
          full_run <= 1'b1;
        end else if (run_low == 0) begin
          low_cut     <= 1'b1;
          low_cut_end <= run_high;
        end else if (run_high == 31) begin
          high_cut       <= 1'b1;
          high_cut_start <= run_low;
        end else if (run_width >= min_run && (!best_valid || run_distance > best_distance)) begin
          best_valid    <= 1'b1;
          best_low      <= run_low;
          best_high     <= run_high;
          best_distance <= run_distance;
        end
      end
    end
  end

  assign best_width = 6'(best_high - best_low) + 1'b1;

  // code choice
  // With only cut runs the eye width comes from the other lanes, or failing that
  // from one UI less the failing run, and the code sits half of it in from the
  // cut run's inner edge.
  logic [5:0]        low_width, high_width, fail_width, eye_width, cut_width;
  logic signed [7:0] placed;
  logic              use_low;

  assign low_width  = 6'(low_cut_end) + 1'b1;
  assign high_width = 6'(6'd32 - high_cut_start);
  assign fail_width = low_cut && high_cut ? 6'(high_cut_start - low_cut_end - 1'b1) :
                      low_cut ? 6'(5'd31 - low_cut_end) : 6'(high_cut_start);
  assign use_low    = low_cut && (!high_cut || low_width >= high_width);
  assign cut_width  = use_low ? low_width : high_width;

  always_comb begin
    if (width_known)              eye_width = width_median;
    else if (ui_codes > fail_width) eye_width = ui_codes - fail_width;
    else                          eye_width = cut_width;
    if (eye_width < cut_width) eye_width = cut_width;

    if (use_low) placed = $signed({3'b0, low_cut_end}) - $signed({2'b0, 6'((eye_width - 1'b1) >> 1)});
    else         placed = $signed({3'b0, high_cut_start}) + $signed({2'b0, 6'((eye_width - 1'b1) >> 1)});

    choice_valid = 1'b1;
    choice_width = eye_width;
    if (best_valid) begin
      choice_code  = 5'((6'(best_low) + 6'(best_high)) >> 1);
      choice_width = best_width;
    end else if (full_run) begin
      choice_code  = 5'd16;
      choice_width = 6'd32;
    end else if (low_cut || high_cut) begin
      choice_code  = placed < 0 ? 5'd0 : placed > 31 ? 5'd31 : 5'(placed);
    end else begin
      choice_valid = 1'b0;
      choice_code  = 5'd16;
    end
  end

  // offsets -8 to +8 UI against the reference, one offset a word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                frame_match <= '0;
    else if (frame_clear)                      frame_match <= '1;
    else if (frame_enable && aligned != ref_word) frame_match[frame_index] <= 1'b0;
  end

  // marker at the alignment under test
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           mark_match <= '0;
    else if (mark_clear)  mark_match <= '1;
    else if (mark_enable) mark_match[mark_index] <= mark_match[mark_index] & (aligned == marker);
  end

endmodule
