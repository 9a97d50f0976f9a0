`timescale 1ns/1ps

module rx_scan (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       enable,
  input  logic       capture,
  input  logic [5:0] index,
  input  logic       pass,
  input  logic [5:0] min_run,
  input  logic       width_known,
  input  logic [5:0] width_median,
  input  logic [5:0] ui_codes,
  output logic       best_valid,
  output logic [5:0] best_width,
  output logic       full_run,
  output logic       choice_valid,
  output logic [4:0] choice_code,
  output logic [5:0] choice_width
);

  // runs of one lane's passing codes, index 32 closes the last run
  // A run ends at the first failing index, so its end is judged a word ahead, on the
  // last passing code, and the verdict is registered.
  logic       in_run, best_found, full_found;
  logic [4:0] run_low, low_now, last_index;
  logic [4:0] best_low, best_high, best_distance;
  logic       low_cut, high_cut;
  logic [4:0] low_cut_end, high_cut_start;
  logic       scan_bit;
  logic [4:0] distance_now, run_distance;
  logic [5:0] width_now;
  logic       full_end, low_end, high_end, best_end;

  assign scan_bit     = index < 32 && pass;
  assign low_now      = in_run ? run_low : index[4:0];
  assign width_now    = 6'(index[4:0] - low_now) + 1'b1;
  assign distance_now = low_now < 5'(31 - index[4:0]) ? low_now : 5'(31 - index[4:0]);

  always_ff @(posedge clk) begin
    last_index   <= index[4:0];
    run_distance <= distance_now;
    full_end     <= low_now == 0 && index == 31;
    low_end      <= low_now == 0 && index != 31;
    high_end     <= low_now != 0 && index == 31;
    best_end     <= low_now != 0 && index != 31 && width_now >= min_run
                    && (!best_found || distance_now > best_distance);
  end

  logic run_start, run_end;

  assign run_start = enable && scan_bit && !in_run;
  assign run_end   = enable && !scan_bit && in_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run     <= 1'b0;
      best_found <= 1'b0;
      low_cut    <= 1'b0;
      high_cut   <= 1'b0;
      full_found <= 1'b0;
    end else if (clear) begin
      in_run     <= 1'b0;
      best_found <= 1'b0;
      low_cut    <= 1'b0;
      high_cut   <= 1'b0;
      full_found <= 1'b0;
    end else begin
      if (run_start) in_run <= 1'b1;
      if (run_end) begin
        in_run <= 1'b0;
        if (full_end) full_found <= 1'b1;
        if (low_end)  low_cut    <= 1'b1;
        if (high_end) high_cut   <= 1'b1;
        if (best_end) best_found <= 1'b1;
      end
    end
  end

  // run ends, kept until the flags above say they are valid
  always_ff @(posedge clk) begin
    if (run_start) run_low <= index[4:0];
    if (run_end && low_end) low_cut_end <= last_index;
    if (run_end && high_end) high_cut_start <= run_low;
    if (run_end && best_end) begin
      best_low      <= run_low;
      best_high     <= last_index;
      best_distance <= run_distance;
    end
  end

  // result of the last scan, held while the next lane is scanned
  logic       result_best, result_full, result_low_cut, result_high_cut;
  logic [4:0] result_low, result_high, result_low_end, result_high_start;

  always_ff @(posedge clk) begin
    if (capture) begin
      result_best       <= best_found;
      result_full       <= full_found;
      result_low_cut    <= low_cut;
      result_high_cut   <= high_cut;
      result_low        <= best_low;
      result_high       <= best_high;
      result_low_end    <= low_cut_end;
      result_high_start <= high_cut_start;
    end
  end

  assign best_valid = result_best;
  assign full_run   = result_full;
  assign best_width = 6'(result_high - result_low) + 1'b1;

  // code choice, registered in three stages and so ready four words after the scan
  // With only cut runs the eye width comes from the other lanes, or failing that
  // from one UI less the failing run, and the code sits half of it in from the
  // cut run's inner edge.
  logic [5:0]        low_width, high_width, fail_width, eye_from, cut_width, eye_width;
  logic signed [7:0] placed;
  logic              use_low;

  assign low_width  = 6'(result_low_end) + 1'b1;
  assign high_width = 6'(6'd32 - result_high_start);

  always_ff @(posedge clk) begin
    fail_width <= result_low_cut && result_high_cut ? 6'(result_high_start - result_low_end - 1'b1) :
                  result_low_cut ? 6'(5'd31 - result_low_end) : 6'(result_high_start);
    use_low    <= result_low_cut && (!result_high_cut || low_width >= high_width);
    cut_width  <= result_low_cut && (!result_high_cut || low_width >= high_width) ? low_width : high_width;
  end

  always_comb begin
    if (width_known)                eye_from = width_median;
    else if (ui_codes > fail_width) eye_from = ui_codes - fail_width;
    else                            eye_from = cut_width;
    if (eye_from < cut_width) eye_from = cut_width;
  end

  always_ff @(posedge clk) eye_width <= eye_from;

  always_comb begin
    if (use_low) placed = $signed({3'b0, result_low_end}) - $signed({2'b0, 6'((eye_width - 1'b1) >> 1)});
    else         placed = $signed({3'b0, result_high_start}) + $signed({2'b0, 6'((eye_width - 1'b1) >> 1)});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      choice_valid <= 1'b0;
      choice_code  <= 5'd16;
      choice_width <= '0;
    end else begin
      choice_valid <= 1'b1;
      choice_width <= eye_width;
      if (best_valid) begin
        choice_code  <= 5'((6'(result_low) + 6'(result_high)) >> 1);
        choice_width <= best_width;
      end else if (full_run) begin
        choice_code  <= 5'd16;
        choice_width <= 6'd32;
      end else if (result_low_cut || result_high_cut) begin
        choice_code  <= placed < 0 ? 5'd0 : placed > 31 ? 5'd31 : 5'(placed);
      end else begin
        choice_valid <= 1'b0;
        choice_code  <= 5'd16;
      end
    end
  end

endmodule
