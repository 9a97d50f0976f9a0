`timescale 1ns/1ps

module rx_sequencer #(
  parameter int SETTLE         = 4,
  parameter int DWELL          = 16,
  // word clocks from a code step to the first checked word that holds no earlier bit
  // (logic notes, SWEEP latency)
  parameter int PIPE           = 5,
  parameter int SHADOW_WORDS   = 16,
  parameter int TRACK_INTERVAL = 4096,
  parameter int RING_DIV       = 4,
  parameter int RING_WINDOW    = 200,
  parameter int REFCLK_PS      = 20000,
  parameter int UI_PS          = 500,
  parameter int LSB_DEFAULT    = 1408
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [271:0] pairs,
  input  logic [16:0]  lane_phase,
  input  logic         wait_level,
  input  logic         run_level,
  input  logic [48:0]  from_refclk,
  output logic         ring_measure,
  output logic         div_run,
  output logic [84:0]  lane_code,
  output logic         host_req,
  output logic [7:0]   host_addr,
  output logic [15:0]  host_wdata,
  input  logic         host_ack,
  output logic [255:0] payload,
  output logic         payload_valid,
  output logic         link_up,
  output logic         clock_flag,
  output logic [320:0] status
);

  localparam logic [3:0] IDLE = 4'd0, DIV_SYNC = 4'd2, SWEEP = 4'd3, FRAME = 4'd4, MARK = 4'd5,
                         REPAIR = 4'd6, VERIFY = 4'd7, TRACK = 4'd8, LINK_FAIL = 4'd9;
  localparam logic [3:0] NONE = 4'd0, DESKEW = 4'd1, SKEW = 4'd2, MARKED = 4'd3, VERIFIED = 4'd4,
                         DRIFT = 4'd5, SHADOWED = 4'd6, STUCK = 4'd7;
  localparam int CAUSE_DESKEW = 1, CAUSE_SKEW = 2, CAUSE_MARK = 3, CAUSE_REPAIR = 4,
                 CAUSE_VERIFY = 5, CAUSE_HOST = 6, CAUSE_DRIFT = 7, CAUSE_SHADOW = 8, CAUSE_STUCK = 9;
  localparam logic [15:0] MARKER = 16'hED14;
  localparam int RING_PASSES = 2;
  localparam int RING_NUMERATOR = 4 * RING_WINDOW * REFCLK_PS / RING_PASSES;
  localparam int CODE_STEP_WORDS = SETTLE + DWELL;

  // levels from refclk
  logic wait_seen, wait_last, run_seen;

  sync_bit wait_sync (.clk(clk), .rst_n(rst_n), .d(wait_level), .q(wait_seen));
  sync_bit run_sync (.clk(clk), .rst_n(rst_n), .d(run_level), .q(run_seen));

  logic        ring_toggle, ring_toggle_last, ring_ready, ring_fresh;
  logic [15:0] ring_high, ring_low;
  logic [5:0]  min_run_in;

  assign {ring_toggle, ring_high, ring_low, min_run_in} = from_refclk;
  assign ring_ready = ring_toggle != ring_toggle_last;

  // clock flag for the refclk watchdog, word clock over 8
  logic [2:0] flag_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_count <= '0;
      clock_flag <= 1'b0;
    end else begin
      flag_count <= flag_count + 1'b1;
      if (flag_count == 3'd7) clock_flag <= !clock_flag;
    end
  end


  // state
  logic [3:0]  state;
  logic [5:0]  step;
  logic [7:0]  count;
  logic [12:0] interval;
  logic [9:0]  cause;
  logic [16:0] failed;
  logic [3:0]  lane_cause [17];
  logic [4:0]  code [17];
  logic [4:0]  code_next [17];
  logic [4:0]  target [17];
  logic [16:0] near_edge, out_of_range, home;
  logic        settled, spare_settled;

  // Target and edge flag writes land a word after the sequencer decides them. Until then
  // every reader takes the pending write in place of the array, so the code steps and the
  // waits see a target in the word after its decision, as if it had been written then.
  logic        target_pending, near_pending, range_pending, near_pending_wd, range_pending_wd;
  logic [4:0]  target_pending_at, target_pending_wd, flag_pending_at;
  logic [4:0]  target_now [17];
  logic [16:0] near_now, range_now;

  always_comb begin
    for (int p = 0; p < 17; p++) begin
      target_now[p] = target_pending && target_pending_at == p ? target_pending_wd : target[p];
      near_now[p]   = near_pending && flag_pending_at == p ? near_pending_wd : near_edge[p];
      range_now[p]  = range_pending && flag_pending_at == p ? range_pending_wd : out_of_range[p];
    end
  end
  logic [16:0] cause_pending;
  logic [3:0]  cause_pending_wd;
  logic signed [2:0] slip [17];
  logic [3:0]  align;
  logic [5:0]  min_run;
  logic        demap_active;
  logic [3:0]  demap_lane;
  logic [6:0]  spare_mode;
  logic [15:0] bringup_words, track_count, recentred;
  logic        counting;

  // lanes
  logic [15:0]  aligned [17];
  logic [271:0] aligned_bus;
  logic [16:0]  dwell_pass, mark_hit, stuck;
  logic         window_end;
  logic [31:0]  bitmap [17];
  logic         dwell_clear, dwell_enable, dwell_end, bitmap_init;
  logic [4:0]   dwell_code, dwell_at;
  logic [31:0]  record_mask;
  logic         scan_clear, scan_enable;
  logic [5:0]   scan_index;
  logic [4:0]   scan_stage;
  logic [4:0]   scan_lane;
  logic         width_known;
  logic [5:0]   width_median, ui_codes;
  logic [47:0]  ref_window;
  logic         mark_clear, mark_enable;

  for (genvar p = 0; p < 17; p++) begin : lane
    rx_lane data (
      .clk          (clk),
      .rst_n        (rst_n),
      .raw          (pairs[16*p +: 16]),
      .align        (align),
      .slip         (slip[p]),
      .aligned      (aligned[p]),
      .dwell_clear  (dwell_clear),
      .dwell_enable (dwell_enable),
      .dwell_end    (dwell_end),
      .record_mask  (record_mask),
      .bitmap_init  (bitmap_init),
      .dwell_pass   (dwell_pass[p]),
      .bitmap       (bitmap[p]),
      .marker       (MARKER),
      .mark_clear   (mark_clear),
      .mark_enable  (mark_enable),
      .mark_hit     (mark_hit[p]),
      .clock_phase  (lane_phase[p]),
      .window_end   (window_end),
      .stuck        (stuck[p])
    );
    assign lane_code[5*p +: 5]    = code[p];
    assign aligned_bus[16*p +: 16] = aligned[p];
  end

  // reference prbs7
  logic [6:0]   ref_state;
  logic [15:0]  ref_now, ref_next, ref_last;
  logic [127:0] ref_history;
  logic [143:0] ref_stream;
  logic         ref_lock;
  logic [4:0]   ref_lane;

  prbs7_word reference (.state(ref_state), .word(ref_now));
  prbs7_word lookahead (.state(ref_now[15:9]), .word(ref_next));

  assign ref_window  = {ref_next, ref_now, ref_last};
  assign ref_stream = {ref_now, ref_history};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_state   <= 7'h7F;
      ref_last    <= '0;
      ref_history <= '0;
    end else begin
      ref_state   <= ref_lock ? aligned[ref_lane][15:9] : ref_now[15:9];
      ref_last    <= ref_now;
      ref_history <= {ref_now, ref_history[127:16]};
    end
  end

  // de-map and descrambler
  logic        data_valid;
  logic [15:0] nonzero;

  rx_demap demap (
    .clk           (clk),
    .rst_n         (rst_n),
    .aligned       (aligned_bus),
    .active        (demap_active),
    .lane          (demap_lane),
    .reference     (ref_stream),
    .valid         (data_valid),
    .nonzero       (nonzero),
    .payload       (payload),
    .payload_valid (payload_valid)
  );

  // management path
  logic        host_start, host_done, host_timeout, host_waiting;
  logic [7:0]  host_address;
  logic [15:0] host_value;

  rx_host host (
    .clk        (clk),
    .rst_n      (rst_n),
    .abort      (!run_seen),
    .start      (host_start),
    .address    (host_address),
    .value      (host_value),
    .host_req   (host_req),
    .host_addr  (host_addr),
    .host_wdata (host_wdata),
    .host_ack   (host_ack),
    .done       (host_done),
    .timeout    (host_timeout)
  );

  // divider
  logic        divide_start, divide_busy, divide_done, dividing;
  // a count of at most 16 bits times RING_DIV is the widest divisor
  localparam int DIVISOR = 16 + $clog2(RING_DIV);

  logic [23:0] divide_dividend, quotient;
  logic [DIVISOR-1:0] divide_divisor;

  divider #(.WIDTH(24), .DIVISOR(DIVISOR)) division (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (divide_dividend),
    .divisor  (divide_divisor),
    .busy     (divide_busy),
    .done     (divide_done),
    .quotient (quotient)
  );

  // sweep schedule, measured PIPE words after the code moves
  logic [5:0]  sweep_index;
  logic [4:0]  sweep_word;
  logic [4:0]  sweep_code;
  logic        sweep_running;
  logic [7:0]  sweep_tag;
  logic [7:0]  sweep_pipe [PIPE];

  assign sweep_code = sweep_index <= 16 ? 5'(16 - sweep_index) : 5'(sweep_index - 16);

  always_comb begin
    sweep_tag = '0;
    if (sweep_running) begin
      sweep_tag[7:3] = sweep_code;
      sweep_tag[0]   = sweep_word == 0 && sweep_index < 48;
      sweep_tag[1]   = sweep_word >= SETTLE && sweep_index < 48;
      sweep_tag[2]   = sweep_word == 0 && sweep_index != 0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < PIPE; i++) sweep_pipe[i] <= '0;
    end else begin
      sweep_pipe[0] <= sweep_tag;
      for (int i = 1; i < PIPE; i++) sweep_pipe[i] <= sweep_pipe[i - 1];
    end
  end

  // dwell at one code for the spare's search
  logic       search_dwell;
  logic [5:0] search_count;
  logic       search_clear, search_enable, search_end;

  assign search_clear  = search_dwell && search_count == SETTLE + PIPE - 1;
  assign search_enable = search_dwell && search_count >= SETTLE + PIPE && search_count < SETTLE + PIPE + DWELL;
  assign search_end    = search_dwell && search_count == SETTLE + PIPE + DWELL;

  // dwell on a lane that a shadow comparison found wrong, now sending prbs7 again
  logic confirm_clear, confirm_enable, confirm_end, confirming;

  assign confirm_clear  = confirming && count == SETTLE + PIPE - 1;
  assign confirm_enable = confirming && count >= SETTLE + PIPE && count < SETTLE + PIPE + DWELL;
  assign confirm_end    = confirming && count == SETTLE + PIPE + DWELL;

  assign dwell_clear  = sweep_pipe[PIPE-1][0] | search_clear | confirm_clear;
  assign dwell_enable = sweep_pipe[PIPE-1][1] | search_enable | confirm_enable;
  assign dwell_end    = sweep_pipe[PIPE-1][2] | search_end | confirm_end;
  assign dwell_code   = sweep_pipe[PIPE-1][7:3];
  assign record_mask  = state == SWEEP ? 32'(1) << dwell_at : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           dwell_at <= '0;
    else if (dwell_clear) dwell_at <= dwell_code;
  end

  // staged lane visits
  // lane_index selects the lane to fetch. Its state reaches the fetch registers one word
  // later, the sequencer computes on them in that word and writes the lane back at its
  // end, so lane i - 1 is written while lane i is fetched. A write to the lane being
  // fetched is forwarded into the fetch registers, so a lane in flight never reads a
  // value that a write of the previous word has replaced. The code is fetched as it
  // stands and trails a walking code by a step.
  logic [4:0]  lane_index;
  logic [4:0]  fetch_lane, fetch_code, fetch_target, fetch_offset;
  logic signed [2:0] fetch_slip;
  logic [17:0] fetch_position;
  logic        fetch_matched, fetch_range, fetch_skip;
  logic [31:0] fetch_map;
  logic [15:0] lane_word;

  assign lane_word = aligned[lane_index];

  // one code step a word clock
  assign settled = &home;

  always_comb begin
    for (int p = 0; p < 17; p++) begin
      if (code[p] < target_now[p])      code_next[p] = code[p] + 1'b1;
      else if (code[p] > target_now[p]) code_next[p] = code[p] - 1'b1;
      else                          code_next[p] = code[p];
    end
  end

  // the selected lane against the spare, one word late
  logic mismatch;

  always_ff @(posedge clk) mismatch <= lane_word != aligned[16];

  // run scan of the fetched pass map
  logic       best_valid, full_run, choice_valid;
  logic [5:0] best_width, choice_width;
  logic [4:0] choice_code;

  rx_scan scan (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (scan_clear),
    .enable       (scan_enable),
    .capture      (scan_stage[0]),
    .index        (scan_index),
    .pass         (fetch_map[scan_index[4:0]]),
    .min_run      (min_run),
    .width_known  (width_known),
    .width_median (width_median),
    .ui_codes     (ui_codes),
    .best_valid   (best_valid),
    .best_width   (best_width),
    .full_run     (full_run),
    .choice_valid (choice_valid),
    .choice_code  (choice_code),
    .choice_width (choice_width)
  );

  // frame search of one lane
  logic [16:0] frame_match;
  logic        frame_clear, frame_enable;
  logic [4:0]  frame_first;

  rx_frame frame (
    .clk    (clk),
    .word   (lane_word),
    .window (ref_window),
    .clear  (frame_clear),
    .enable (frame_enable),
    .match  (frame_match),
    .first  (frame_first)
  );

  // per-lane results, and the counts and medians over them
  // run widths in SWEEP and frame offsets in FRAME share one field a lane, and so do
  // the flags of complete runs and matched lanes
  logic [16:0]  counted, decided;
  logic [5:0]   lane_value [17];
  logic         value_pending;
  logic [4:0]   value_pending_at;
  logic [5:0]   value_pending_wd;
  logic [16:0]  median_valid;
  logic [101:0] median_value;
  logic [5:0]   median_at;
  logic         median_found, median_known;
  logic [4:0]   mark_count, mapped_good, failed_data, first_good;
  logic [3:0]   first_failed;
  logic         any_good;

  assign median_valid = counted;

  for (genvar p = 0; p < 17; p++) begin : median
    assign median_value[6*p +: 6] = lane_value[p];
  end

  // written a word after the sequencer decides, and never read in that word
  always_ff @(posedge clk) begin
    if (value_pending) lane_value[value_pending_at] <= value_pending_wd;
  end

  rx_counts counts (
    .clk          (clk),
    .rst_n        (rst_n),
    .failed       (failed),
    .mark_hit     (mark_hit[15:0]),
    .median_valid (median_valid),
    .median_value (median_value),
    .median_index (scan_index),
    .any_good     (any_good),
    .first_good   (first_good),
    .first_failed (first_failed),
    .mapped_good  (mapped_good),
    .failed_data  (failed_data),
    .mark_count   (mark_count),
    .median_found (median_found),
    .median_known (median_known),
    .median_at    (median_at)
  );

  // timing model in quarter picoseconds, code size in 1/64 ps
  // The products of a code and of the spare's centre with the code size come from a
  // shift-and-add multiplier over six words, because a whole product is too deep for a word.
  logic [17:0] ring_delay_low, ring_delay_high, delay_now;
  logic [15:0] lsb;
  logic        ring_valid, anchored;
  logic [17:0] position [17];
  logic        position_pending;
  logic [4:0]  position_pending_at;
  logic [17:0] position_pending_wd;
  logic [17:0] spare_anchor;
  logic [5:0]  spare_width;
  logic [5:0]  centre2;
  logic        centre_valid;
  logic [15:0] verify_failed;
  logic [17:0] centre_delay, anchor_sum;
  logic [18:0] anchor_less;
  logic        anchor_write;
  logic signed [18:0] distance, moved_distance;
  logic [4:0]  distance_lane, work_lane;
  logic        distance_fresh;
  logic [23:0] rounded_distance, rounded_moved;
  logic [4:0]  rounded_lane;
  logic        rounded_fresh, rounded_negative, rounded_ready;
  logic [17:0] anchor_start, spare_moved, moved_position;
  logic [4:0]  quotient_code;
  logic        quotient_near, quotient_over, code_ready;
  logic [10:0] distance_low;
  logic [7:0]  position_high, delay_high;
  logic [4:0]  low_lane;
  logic        low_fresh;
  logic        spare_idle;

  // sampling points are written a word after the sequencer decides, and the fetch takes
  // both that word's write and the one still pending, so no lane reads a stale point
  always_ff @(posedge clk) begin
    if (position_pending) position[position_pending_at] <= position_pending_wd;
  end

  assign spare_idle     = !failed[16] && !demap_active && spare_mode == 0;
  assign rounded_ready = rounded_fresh && rounded_lane == lane_index;

  logic        multiply_start, multiply_done, multiplying;
  logic [5:0]  multiply_a;
  logic [21:0] product;

  multiplier #(.A_WIDTH(6), .B_WIDTH(16)) multiply (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (multiply_start),
    .a       (multiply_a),
    .b       (lsb),
    .done    (multiply_done),
    .product (product)
  );

  // activity check of the lanes that feed the de-map, and of the spare while it carries
  // a lane, one window every 16 words
  // A free spare is good and carries no lane that has failed. A stuck lane waits in
  // repair_pending for the spare, and a stuck spare that held a sound lane in
  // release_pending for REMAP = 0, until the sequencer reaches a step where no request is
  // out and no divide runs.
  logic [16:0] watched, stuck_now;
  logic [15:0] stuck_data;
  logic        spare_free, carrying_failed, repair_pending, release_pending, divert, stuck_any, stuck_many;
  logic [3:0]  stuck_lane, stuck_first;
  logic [5:0]  resume;

  // the word where the interval's low four bits are all ones, a word ahead
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) window_end <= 1'b0;
    else        window_end <= interval[3:0] == 4'hE;
  end
  // carrying_failed is registered, so like the verdict it reads the de-map and the
  // failures of the window's last word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) carrying_failed <= 1'b0;
    else        carrying_failed <= demap_active && failed[demap_lane];
  end

  assign spare_free      = !failed[16] && !spare_mode[5] && !carrying_failed;
  assign divert     = repair_pending || release_pending;

  for (genvar p = 0; p < 16; p++) begin : watch
    assign watched[p] = !failed[p] && !(demap_active && demap_lane == p);
  end

  assign watched[16] = !failed[16] && (demap_active || spare_mode[6]);
  assign stuck_data  = stuck_now[15:0];

  // the window's verdict on the watched lanes, acted on in the next word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stuck_now <= '0;
    else        stuck_now <= state == TRACK && window_end ? stuck & watched : '0;
  end

  // one and two or more stuck data lanes, by a tree of pairs
  function automatic logic [1:0] one_and_two(input logic [15:0] lanes);
    logic [15:0] one, two;

    one = lanes;
    two = '0;
    for (int level = 0; level < 4; level++)
      for (int i = 0; i < (8 >> level); i++) begin
        two[i] = two[2*i] | two[2*i+1] | (one[2*i] & one[2*i+1]);
        one[i] = one[2*i] | one[2*i+1];
      end
    return {two[0], one[0]};
  endfunction

  assign {stuck_many, stuck_any} = one_and_two(stuck_data);

  always_comb begin
    stuck_first = '0;
    for (int p = 15; p >= 0; p--)
      if (stuck_data[p]) stuck_first = 4'(p);
  end

  // spare search
  logic [4:0] probe, search_home, search_low, search_high, probe_down, probe_up, home_up;
  logic       search_up, search_lost, cut_low, cut_high;

  // re-centring, on the fetched lane
  logic [4:0]  recentre_lane, near_first;
  logic        recentre_up, recentre_slip, recentre_room;
  logic signed [3:0] slip_next;

  assign slip_next = recentre_up ? 4'(fetch_slip) - 1 : 4'(fetch_slip) + 1;

  // the ends of the line and the room for a move of one UI, from UI_CODES: two codes at
  // each end while the line spans one UI and five codes, fewer on a shorter line, so that
  // a lane moved from one end lands clear of the other
  logic [4:0] near_low, near_high, room_top;
  logic [6:0] room_bottom;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      near_low    <= 5'd2;
      near_high   <= 5'd29;
      room_top    <= 5'd28;
      room_bottom <= 7'd26;
    end else if (ui_codes <= 26) begin
      near_low    <= 5'd2;
      near_high   <= 5'd29;
      room_top    <= 5'd28;
      room_bottom <= 7'(ui_codes) + 7'd3;
    end else if (ui_codes <= 28) begin
      near_low    <= 5'd1;
      near_high   <= 5'd30;
      room_top    <= 5'd29;
      room_bottom <= 7'(ui_codes) + 7'd2;
    end else begin
      near_low    <= 5'd0;
      near_high   <= 5'd31;
      room_top    <= 5'd30;
      room_bottom <= 7'(ui_codes) + 7'd1;
    end
  end

  always_comb begin
    near_first = '0;
    for (int p = 16; p >= 0; p--)
      if (near_now[p]) near_first = 5'(p);
  end

  // FRAME's slip decision on the fetched lane, against the median offset in scan_index
  logic [6:0]  frame_up, frame_down;  // fetched with the code
  logic        frame_within, frame_up_ok, frame_down_ok;
  logic        frame_write, frame_move, frame_skew;
  logic [4:0]  frame_lane, frame_code;
  logic [2:0]  frame_slip;

  assign frame_within  = fetch_offset + 1 >= scan_index[4:0] && fetch_offset <= scan_index[4:0] + 1;
  assign frame_up_ok   = fetch_offset == scan_index[4:0] + 2 && frame_up <= 31 && fetch_map[frame_up[4:0]];
  assign frame_down_ok = fetch_offset + 2 == scan_index[4:0] && fetch_code >= ui_codes && fetch_map[frame_down[4:0]];

  logic [4:0]  best_align;
  logic [4:0]  best_count, mark_top;
  logic        mark_better;
  logic        mark_final, mark_last, mark_pending, width_pass;
  logic        shadowing;
  logic [3:0]  shadow_lane;

  // sequencer
  // Each lane field has one write port, gathered here and applied after the state
  // machine with its own enable. The activity check only sets failed bits and causes,
  // which are written as masks, so it never overwrites a lane in flight.
  always_ff @(posedge clk or negedge rst_n) begin : machine
    logic        target_we, slip_we, position_we, near_we, near_wd, range_we, range_wd, delay_we, value_we;
    logic [4:0]  target_at, target_wd, slip_at, position_at, flag_at, value_at;
    logic [5:0]  value_wd;
    logic [2:0]  slip_wd;
    logic [17:0] position_wd;
    logic [16:0] fail_mask, cause_mask;
    logic [3:0]  cause_wd;

    {target_we, target_at, target_wd}       = '0;
    {slip_we, slip_at, slip_wd}             = '0;
    {position_we, position_at, position_wd} = '0;
    {value_we, value_at, value_wd}          = '0;
    {near_we, near_wd, range_we, range_wd}  = '0;
    flag_at    = lane_index;
    delay_we   = 1'b0;
    fail_mask  = '0;
    cause_mask = '0;
    cause_wd   = NONE;

    if (!rst_n) begin
      state         <= IDLE;
      step          <= '0;
      count         <= '0;
      interval      <= '0;
      cause         <= '0;
      failed        <= '0;
      align         <= '0;
      min_run       <= 6'd4;
      demap_active  <= 1'b0;
      demap_lane    <= '0;
      spare_mode    <= '0;
      bringup_words <= '0;
      track_count   <= '0;
      recentred     <= '0;
      counting      <= 1'b0;
      wait_last     <= 1'b0;
      div_run       <= 1'b0;
      data_valid    <= 1'b0;
      link_up       <= 1'b0;
      ring_measure  <= 1'b0;
      ring_toggle_last <= 1'b0;
      ring_fresh    <= 1'b0;
      ref_lock      <= 1'b0;
      ref_lane      <= '0;
      host_start    <= 1'b0;
      host_address  <= '0;
      host_value    <= '0;
      host_waiting  <= 1'b0;
      divide_start  <= 1'b0;
      dividing      <= 1'b0;
      sweep_index   <= '0;
      sweep_word    <= '0;
      sweep_running <= 1'b0;
      bitmap_init   <= 1'b0;
      scan_clear    <= 1'b0;
      scan_enable   <= 1'b0;
      scan_index    <= '0;
      scan_stage    <= '0;
      scan_lane     <= '0;
      width_known   <= 1'b0;
      width_median  <= '0;
      ui_codes      <= 6'd23;
      frame_clear   <= 1'b0;
      frame_enable  <= 1'b0;
      mark_clear    <= 1'b0;
      mark_enable   <= 1'b0;
      mark_final    <= 1'b0;
      mark_last     <= 1'b0;
      mark_pending  <= 1'b0;
      width_pass    <= 1'b0;
      shadowing     <= 1'b0;
      shadow_lane   <= '0;
      confirming    <= 1'b0;
      counted       <= '0;
      decided       <= '0;
      best_align    <= '0;
      best_count    <= '0;
      mark_top      <= '0;
      mark_better   <= 1'b0;
      ring_delay_low  <= '0;
      ring_delay_high <= '0;
      delay_now     <= '0;
      lsb           <= 16'(LSB_DEFAULT);
      ring_valid    <= 1'b0;
      anchored      <= 1'b0;
      spare_anchor  <= '0;
      spare_width   <= '0;
      centre2       <= '0;
      centre_valid  <= 1'b0;
      near_edge     <= '0;
      verify_failed <= '0;
      out_of_range  <= '0;
      lane_index    <= '0;
      work_lane     <= '0;
      search_dwell  <= 1'b0;
      search_count  <= '0;
      probe         <= '0;
      probe_down    <= '0;
      probe_up      <= '0;
      home_up       <= '0;
      search_home   <= '0;
      search_low    <= '0;
      search_high   <= '0;
      search_up     <= 1'b0;
      search_lost   <= 1'b0;
      cut_low       <= 1'b0;
      cut_high      <= 1'b0;
      recentre_lane <= '0;
      recentre_up   <= 1'b0;
      recentre_slip <= 1'b0;
      recentre_room <= 1'b0;
      repair_pending  <= 1'b0;
      release_pending <= 1'b0;
      stuck_lane    <= '0;
      resume        <= '0;
      divide_dividend <= '0;
      divide_divisor  <= '0;
      fetch_lane     <= '0;
      fetch_code     <= 5'd16;
      frame_up       <= '0;
      frame_down     <= '0;
      fetch_target   <= 5'd16;
      fetch_slip     <= '0;
      fetch_position <= '0;
      fetch_range    <= 1'b0;
      fetch_offset   <= '0;
      fetch_matched  <= 1'b0;
      position_pending    <= 1'b0;
      home                <= '0;
      spare_settled       <= 1'b0;
      target_pending      <= 1'b0;
      target_pending_at   <= '0;
      target_pending_wd   <= '0;
      near_pending        <= 1'b0;
      near_pending_wd     <= 1'b0;
      range_pending       <= 1'b0;
      range_pending_wd    <= 1'b0;
      flag_pending_at     <= '0;
      cause_pending       <= '0;
      cause_pending_wd    <= '0;
      position_pending_at <= '0;
      position_pending_wd <= '0;
      value_pending       <= 1'b0;
      value_pending_at    <= '0;
      value_pending_wd    <= '0;
      fetch_skip     <= 1'b0;
      fetch_map      <= '0;
      centre_delay   <= '0;
      anchor_less    <= '0;
      anchor_sum     <= '0;
      anchor_write   <= 1'b0;
      multiply_start <= 1'b0;
      multiply_a     <= '0;
      multiplying    <= 1'b0;
      distance       <= '0;
      moved_distance <= '0;
      distance_lane  <= '0;
      distance_fresh <= 1'b0;
      rounded_distance <= '0;
      rounded_moved    <= '0;
      rounded_lane     <= '0;
      rounded_fresh    <= 1'b0;
      rounded_negative <= 1'b0;
      anchor_start     <= '0;
      spare_moved      <= '0;
      moved_position   <= '0;
      quotient_code    <= '0;
      quotient_near    <= 1'b0;
      quotient_over    <= 1'b0;
      code_ready       <= 1'b0;
      distance_low   <= '0;
      position_high  <= '0;
      delay_high     <= '0;
      low_lane       <= '0;
      low_fresh      <= 1'b0;
      frame_write    <= 1'b0;
      frame_move     <= 1'b0;
      frame_skew     <= 1'b0;
      frame_lane     <= '0;
      frame_code     <= '0;
      frame_slip     <= '0;
      for (int p = 0; p < 17; p++) begin
        lane_cause[p] <= NONE;
        code[p]       <= 5'd16;
        target[p]     <= 5'd16;
        slip[p]       <= '0;
      end
    end else begin
      host_start     <= 1'b0;
      divide_start   <= 1'b0;
      multiply_start <= 1'b0;
      frame_write    <= 1'b0;
      ref_lock     <= 1'b0;
      bitmap_init  <= 1'b0;
      scan_clear   <= 1'b0;
      frame_clear  <= 1'b0;
      mark_clear   <= 1'b0;
      count        <= count + 1'b1;
      interval     <= interval + 1'b1;
      scan_stage   <= {scan_stage[3:0], 1'b0};
      if (ring_ready) begin
        ring_toggle_last <= ring_toggle;
        ring_fresh       <= 1'b1;
      end

      for (int p = 0; p < 17; p++) code[p] <= code_next[p];

      // pending lane writes; the broadcasts below override a pending target
      if (target_pending) target[target_pending_at] <= target_pending_wd;
      if (near_pending) near_edge[flag_pending_at] <= near_pending_wd;
      if (range_pending) out_of_range[flag_pending_at] <= range_pending_wd;
      for (int p = 0; p < 17; p++) if (cause_pending[p]) lane_cause[p] <= cause_pending_wd;

      // bring-up word count
      wait_last <= wait_seen;
      if (wait_seen && !wait_last) begin
        bringup_words <= '0;
        counting      <= 1'b1;
      end else if (counting) begin
        if (state == TRACK || state == LINK_FAIL) counting <= 1'b0;
        else if (bringup_words != 16'hFFFF) bringup_words <= bringup_words + 1'b1;
      end

      // spare search dwell
      if (search_dwell) begin
        if (search_count == 0 && code[16] != probe) search_count <= '0;
        else search_count <= search_count + 1'b1;
      end

      if (!run_seen) begin
        state         <= IDLE;
        step          <= '0;
        div_run       <= div_run;
        data_valid    <= 1'b0;
        link_up       <= 1'b0;
        sweep_running <= 1'b0;
        search_dwell  <= 1'b0;
        host_waiting  <= 1'b0;
        dividing      <= 1'b0;
        multiplying   <= 1'b0;
        anchor_write  <= 1'b0;
        scan_enable   <= 1'b0;
        frame_enable  <= 1'b0;
        mark_enable   <= 1'b0;
        mark_final    <= 1'b0;
        shadowing     <= 1'b0;
        confirming    <= 1'b0;
        for (int p = 0; p < 17; p++) target[p] <= 5'd16;
      end else if (host_timeout) begin
        cause[CAUSE_HOST] <= 1'b1;
        state             <= LINK_FAIL;
        host_waiting      <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            cause         <= '0;
            failed        <= '0;
            align         <= '0;
            demap_active  <= 1'b0;
            spare_mode    <= '0;
            track_count   <= '0;
            recentred     <= '0;
            anchored      <= 1'b0;
            repair_pending  <= 1'b0;
            release_pending <= 1'b0;
            min_run       <= min_run_in;
            cause_mask = '1;
            for (int p = 0; p < 17; p++) slip[p] <= '0;
            state <= DIV_SYNC;
            step  <= '0;
          end

          // train, identity remap, then one release of every divider with all codes at 16
          DIV_SYNC: begin
            case (step)
              0: begin
                host_start   <= 1'b1;
                host_address <= 8'h00;
                host_value   <= 16'd0;
                step         <= 1;
              end
              1: if (host_done) begin
                host_start   <= 1'b1;
                host_address <= 8'h01;
                host_value   <= 16'd0;
                step         <= 2;
              end
              2: if (host_done) begin
                count <= '0;
                step  <= 3;
              end
              3: begin
                div_run <= 1'b0;
                if (!settled) count <= '0;
                if (count == 3) begin
                  div_run <= 1'b1;
                  count   <= '0;
                  step    <= 4;
                end
              end
              4: if (count == 7) begin
                state         <= SWEEP;
                step          <= '0;
                sweep_index   <= '0;
                sweep_word    <= '0;
                sweep_running <= 1'b1;
                bitmap_init   <= 1'b1;
                ring_measure  <= !ring_measure;
                ring_fresh    <= 1'b0;
              end
              default: step <= '0;
            endcase
          end

          SWEEP: begin
            case (step)
              // 48 codes of SETTLE + DWELL words, then drain the pipeline
              0: begin
                if (sweep_index < 48) for (int p = 0; p < 17; p++) target[p] <= sweep_code;
                if (sweep_word == CODE_STEP_WORDS - 1) begin
                  sweep_word  <= '0;
                  sweep_index <= sweep_index + 1'b1;
                end else begin
                  sweep_word <= sweep_word + 1'b1;
                end
                if (sweep_index == 48) begin
                  count <= '0;
                  step  <= 1;
                end
              end
              // the first scan runs while dlyring is still counting
              1: if (count == PIPE + 1) begin
                sweep_running <= 1'b0;
                lane_index    <= '0;
                width_pass    <= 1'b0;
                counted       <= '0;
                decided       <= '0;
                step          <= 12;
              end
              2: if (ring_fresh) step <= 3;
              // ring delays, code size and codes per UI
              3: if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'(RING_NUMERATOR);
                divide_divisor  <= DIVISOR'(ring_low * RING_DIV);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                ring_delay_low <= 18'(quotient);
                dividing       <= 1'b0;
                step           <= 4;
              end
              4: if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'(RING_NUMERATOR);
                divide_divisor  <= DIVISOR'(ring_high * RING_DIV);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                ring_delay_high <= 18'(quotient);
                ring_valid      <= ring_low > ring_high && ring_high != 0;
                dividing        <= 1'b0;
                step            <= 5;
              end
              5: if (!ring_valid) begin
                lsb  <= 16'(LSB_DEFAULT);
                step <= 6;
              end else if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'((ring_delay_high - ring_delay_low) * 16);
                divide_divisor  <= DIVISOR'(31);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                lsb      <= quotient == 0 ? 16'd1 : 16'(quotient);
                dividing <= 1'b0;
                step     <= 6;
              end
              6: if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'(UI_PS * 64 + lsb / 2);
                divide_divisor  <= DIVISOR'(lsb);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                ui_codes   <= quotient > 63 ? 6'd63 : 6'(quotient);
                dividing   <= 1'b0;
                scan_index <= '0;
                count      <= '0;
                step       <= decided == '1 ? 13 : 16;
              end
              // runs of passing codes, one lane at a time
              // A lane with a complete run, or a run over all 32 codes, is placed on the first
              // pass. The others wait for the median complete-run width and UI_CODES, and are
              // placed on a second pass. A lane's result is written four words after its
              // scan, while the next lane is scanned.
              7: begin
                scan_enable <= 1'b1;
                step        <= 8;
              end
              8: begin
                if (scan_index == 32) begin
                  scan_enable <= 1'b0;
                  scan_lane   <= lane_index;
                  scan_stage  <= 5'b00001;
                  step        <= 11;
                end else begin
                  scan_index <= scan_index + 1'b1;
                end
              end
              // median complete-run width, from counts registered two words after scan_index
              16: step <= 17;
              17: step <= 10;
              10: begin
                width_known <= median_known;
                if (median_found) begin
                  width_median <= median_at;
                  width_pass   <= 1'b1;
                  lane_index   <= '0;
                  step         <= 12;
                end else begin
                  scan_index <= scan_index + 1'b1;
                end
              end
              11: begin
                if (lane_index != 16) begin
                  lane_index <= lane_index + 1'b1;
                  step       <= 12;
                end else if (scan_stage != 0) begin
                  step <= 11;
                end else if (!width_pass) begin
                  step <= 2;
                end else begin
                  count <= '0;
                  step  <= 13;
                end
              end
              // the pass map is fetched while the scanner clears
              12: begin
                if (decided[lane_index]) begin
                  step <= 11;
                end else begin
                  scan_clear <= 1'b1;
                  scan_index <= '0;
                  step       <= 7;
                end
              end
              13: begin
                if (!settled) count <= '0;
                if (count == 3) begin
                  state <= FRAME;
                  step  <= '0;
                end
              end
              default: step <= '0;
            endcase

            // scan results
            if (scan_stage[4]) begin
              if (!width_pass) begin
                counted[scan_lane] <= best_valid;
                {value_we, value_at, value_wd} = {1'b1, scan_lane, best_width};
              end
              if (best_valid || full_run || width_pass) begin
                decided[scan_lane] <= 1'b1;
                if (scan_lane == 16) spare_width <= choice_width;
                if (choice_valid) begin
                  {target_we, target_at, target_wd} = {1'b1, scan_lane, choice_code};
                end else begin
                  fail_mask[scan_lane] = 1'b1;
                  cause_mask[scan_lane] = 1'b1;
                  cause_wd = DESKEW;
                  cause[CAUSE_DESKEW]    <= 1'b1;
                  {target_we, target_at, target_wd} = {1'b1, scan_lane, 5'd16};
                end
              end
            end
          end

          FRAME: begin
            case (step)
              0: begin
                if (!any_good) begin
                  state <= LINK_FAIL;
                end else begin
                  ref_lane <= first_good;
                  ref_lock <= 1'b1;
                  counted  <= '0;
                  count    <= '0;
                  step     <= 1;
                end
              end
              1: if (count == 2) begin
                lane_index <= '0;
                step       <= 2;
              end
              // every offset of one lane on two words
              2: begin
                if (failed[lane_index]) begin
                  step <= 6;
                end else begin
                  frame_clear <= 1'b1;
                  step        <= 3;
                end
              end
              3: begin
                frame_enable <= 1'b1;
                count        <= '0;
                step         <= 4;
              end
              4: if (count == 1) begin
                frame_enable <= 1'b0;
                step         <= 5;
              end
              5: begin
                counted[lane_index] <= |frame_match;
                {value_we, value_at, value_wd} = {1'b1, lane_index, 6'(frame_first)};
                step                <= 6;
              end
              6: begin
                if (lane_index == 16) begin
                  scan_index <= '0;
                  step       <= 11;
                end else begin
                  lane_index <= lane_index + 1'b1;
                  step       <= 2;
                end
              end
              // median offset, from counts registered two words after scan_index
              11: step <= 13;
              13: step <= 7;
              7: begin
                if (median_found) begin
                  scan_index <= median_at;
                  lane_index <= '0;
                  step       <= 12;
                end else begin
                  scan_index <= scan_index + 1'b1;
                end
              end
              // lane 0 is fetched, then one lane a word
              12: begin
                lane_index <= 5'd1;
                step       <= 8;
              end
              // slip to the median, re-centre a lane two UI out, else a skew failure
              // The verdict on the fetched lane is registered and written a word later.
              8: begin
                frame_write <= !failed[fetch_lane];
                frame_lane  <= fetch_lane;
                frame_code  <= frame_up_ok ? frame_up[4:0] : frame_down[4:0];
                frame_slip  <= frame_within ? 3'(signed'({1'b0, fetch_offset}) - signed'({1'b0, scan_index[4:0]}))
                                            : frame_up_ok ? 3'sd1 : -3'sd1;
                frame_move  <= fetch_matched && !frame_within && (frame_up_ok || frame_down_ok);
                frame_skew  <= !fetch_matched || !(frame_within || frame_up_ok || frame_down_ok);
                if (lane_index != 16) lane_index <= lane_index + 1'b1;
                if (fetch_lane == 16) begin
                  count <= '0;
                  step  <= 9;
                end
              end
              9: begin
                if (!settled) count <= '0;
                if (count == 3 && !frame_write) begin
                  state <= MARK;
                  step  <= '0;
                end
              end
              default: step <= '0;
            endcase

            // frame verdicts
            if (frame_write) begin
              if (frame_skew) begin
                fail_mask[frame_lane] = 1'b1;
                cause_mask[frame_lane] = 1'b1;
                cause_wd = SKEW;
                cause[CAUSE_SKEW]      <= 1'b1;
              end else begin
                {slip_we, slip_at, slip_wd} = {1'b1, frame_lane, frame_slip};
                if (frame_move) {target_we, target_at, target_wd} = {1'b1, frame_lane, frame_code};
              end
            end
          end

          MARK: begin
            case (step)
              0: begin
                host_start   <= 1'b1;
                host_address <= 8'h00;
                host_value   <= 16'd2;
                step         <= 1;
              end
              1: if (host_done) begin
                align        <= '0;
                best_align   <= '0;
                best_count   <= '0;
                mark_pending <= 1'b0;
                step         <= 2;
              end
              // The lanes register their shift, so the next alignment is set a word before
              // the last comparison of this one and reaches the lanes with step 2.
              9: step <= 2;
              // one word for the shifter, then the marker on three words
              2: begin
                mark_clear <= 1'b1;
                step       <= 3;
              end
              // the previous alignment's count, registered while the shifter moved
              3: begin
                mark_enable  <= 1'b1;
                count        <= '0;
                step         <= 4;
                mark_pending <= 1'b0;
                if (mark_pending && mark_count > best_count) begin
                  best_count <= mark_count;
                  best_align <= 5'(align - 1'b1);
                end
              end
              4: begin
                if (count == 0) begin
                  mark_last <= mark_final || align == 15;
                  if (!mark_final && align != 15) align <= align + 1'b1;
                end else begin
                  mark_enable <= 1'b0;
                  if (mark_last) begin
                    step <= 7;
                  end else begin
                    mark_pending <= 1'b1;
                    step         <= 2;
                  end
                end
              end
              7: step <= mark_final ? 6 : 8;
              // the last alignment's count against the best, registered
              8: begin
                mark_better <= mark_count > best_count;
                mark_top    <= mark_count > best_count ? mark_count : best_count;
                step        <= 5;
              end
              5: begin
                if (mark_better) begin
                  best_count <= mark_count;
                  best_align <= 5'(align);
                end
                if (align == 15) begin
                  if (mapped_good != 0 && 2 * mark_top > mapped_good) begin
                    align      <= mark_better ? align : best_align[3:0];
                    mark_final <= 1'b1;
                    step       <= 9;
                  end else begin
                    cause[CAUSE_MARK] <= 1'b1;
                    state             <= LINK_FAIL;
                  end
                end else begin
                  align <= align + 1'b1;
                  step  <= 9;
                end
              end
              // the lanes that miss the marker at the chosen alignment
              6: begin
                for (int p = 0; p < 16; p++)
                  if (!failed[p] && !mark_hit[p]) begin
                    fail_mask[p] = 1'b1;
                    cause_mask[p] = 1'b1;
                    cause_wd = MARKED;
                    cause[CAUSE_MARK] <= 1'b1;
                  end
                mark_final <= 1'b0;
                state      <= REPAIR;
                step       <= '0;
              end
              default: step <= '0;
            endcase
          end

          REPAIR: begin
            case (step)
              0: begin
                host_start   <= 1'b1;
                host_address <= 8'h00;
                host_value   <= 16'd0;
                step         <= 1;
              end
              1: if (host_done) begin
                if (failed_data == 0) begin
                  step <= 3;
                end else if (failed_data == 1 && !failed[16]) begin
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= {9'b0, 2'b01, 1'b0, first_failed};
                  step         <= 2;
                end else begin
                  cause[CAUSE_REPAIR] <= 1'b1;
                  state <= LINK_FAIL;
                end
              end
              2: if (host_done) begin
                demap_active <= 1'b1;
                demap_lane   <= first_failed;
                spare_mode   <= {2'b01, 1'b0, first_failed};
                step         <= 3;
              end
              3: begin
                ref_lane <= first_good;
                ref_lock <= 1'b1;
                count    <= '0;
                step     <= 4;
              end
              4: if (count == 2) begin
                host_start   <= 1'b1;
                host_address <= 8'h00;
                host_value   <= 16'd1;
                state        <= VERIFY;
                step         <= '0;
              end
              default: step <= '0;
            endcase
          end

          VERIFY: begin
            case (step)
              0: if (host_done) begin
                count         <= '0;
                step          <= 1;
                verify_failed <= '0;
              end
              1: begin
                verify_failed <= verify_failed | nonzero;
                if (count == 255) step <= 2;
              end
              2: begin
                if (verify_failed != 0) begin
                  for (int k = 0; k < 16; k++)
                    if (verify_failed[k]) begin
                      if (demap_active && demap_lane == k) begin
                        fail_mask[16] = 1'b1;
                        cause_mask[16] = 1'b1;
                        cause_wd = VERIFIED;
                      end else begin
                        fail_mask[k] = 1'b1;
                        cause_mask[k] = 1'b1;
                        cause_wd = VERIFIED;
                      end
                    end
                  cause[CAUSE_VERIFY] <= 1'b1;
                  state <= LINK_FAIL;
                end else begin
                  host_start   <= 1'b1;
                  host_address <= 8'h00;
                  host_value   <= 16'd3;
                  link_up      <= 1'b1;
                  state        <= TRACK;
                  step         <= '0;
                end
              end
              default: step <= '0;
            endcase
          end

          TRACK: begin
            case (step)
              0: if (host_done) begin
                data_valid    <= 1'b1;
                step          <= 1;
              end
              // ring counts at codes 0 and 31
              // the low bits run on, so the activity windows keep their length
              1: begin
                interval     <= 13'(interval[3:0] + 1'b1);
                ring_measure <= !ring_measure;
                ring_fresh   <= 1'b0;
                step         <= 2;
              end
              2: begin
                if (divert) begin
                  resume <= step;
                  step   <= 40;
                end else if (ring_fresh) begin
                  step <= 3;
                end
              end
              3: if (divert && !dividing) begin
                resume <= step;
                step   <= 40;
              end else if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'(RING_NUMERATOR);
                divide_divisor  <= DIVISOR'(ring_low * RING_DIV);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                ring_delay_low <= 18'(quotient);
                dividing       <= 1'b0;
                step           <= 4;
              end
              4: if (divert && !dividing) begin
                resume <= step;
                step   <= 40;
              end else if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'(RING_NUMERATOR);
                divide_divisor  <= DIVISOR'(ring_high * RING_DIV);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                ring_delay_high <= 18'(quotient);
                ring_valid      <= ring_low > ring_high && ring_high != 0;
                dividing        <= 1'b0;
                step            <= 5;
              end
              5: if (divert && !dividing) begin
                resume <= step;
                step   <= 40;
              end else if (!ring_valid) begin
                step <= 6;
              end else if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= 24'((ring_delay_high - ring_delay_low) * 16);
                divide_divisor  <= DIVISOR'(31);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                lsb      <= quotient == 0 ? 16'd1 : 16'(quotient);
                dividing <= 1'b0;
                step     <= 6;
              end
              // the idle spare's eye edges around its code
              6: begin
                centre_valid <= 1'b0;
                if (divert) begin
                  resume <= step;
                  step   <= 40;
                end else if (spare_idle) begin
                  search_home  <= code[16];
                  probe        <= code[16];
                  {target_we, target_at, target_wd} = {1'b1, 5'd16, code[16]};
                  search_up    <= 1'b0;
                  search_lost  <= 1'b0;
                  cut_low      <= 1'b0;
                  cut_high     <= 1'b0;
                  search_low   <= code[16];
                  search_high  <= code[16];
                  search_count <= '0;
                  search_dwell <= 1'b1;
                  step         <= 7;
                end else begin
                  step <= 9;
                end
              end
              // a pending repair aborts the search and waits for the spare's code to return
              7: if (divert) begin
                search_dwell <= 1'b0;
                search_lost  <= 1'b1;
                {target_we, target_at, target_wd} = {1'b1, 5'd16, search_home};
                resume       <= 6'd9;
                step         <= 42;
              end else if (search_end) begin
                search_dwell <= 1'b0;
                step         <= 8;
              end
              8: begin
                search_count <= '0;
                search_dwell <= 1'b1;
                step         <= 7;
                if (!search_up) begin
                  if (dwell_pass[16] && probe != 0) begin
                    search_low <= probe;
                    probe      <= probe_down;
                    {target_we, target_at, target_wd} = {1'b1, 5'd16, probe_down};
                  end else if (!dwell_pass[16] && probe == search_home) begin
                    search_lost  <= 1'b1;
                    search_dwell <= 1'b0;
                    {target_we, target_at, target_wd} = {1'b1, 5'd16, search_home};
                    step         <= 9;
                  end else begin
                    if (dwell_pass[16]) begin
                      search_low <= probe;
                      cut_low    <= 1'b1;
                    end
                    if (search_home == 31) begin
                      cut_high     <= 1'b1;
                      search_dwell <= 1'b0;
                      {target_we, target_at, target_wd} = {1'b1, 5'd16, search_home};
                      step         <= 9;
                    end else begin
                      search_up  <= 1'b1;
                      probe      <= home_up;
                      {target_we, target_at, target_wd} = {1'b1, 5'd16, home_up};
                    end
                  end
                end else begin
                  if (dwell_pass[16] && probe != 31) begin
                    search_high <= probe;
                    probe       <= probe_up;
                    {target_we, target_at, target_wd} = {1'b1, 5'd16, probe_up};
                  end else begin
                    if (dwell_pass[16]) begin
                      search_high <= probe;
                      cut_high    <= 1'b1;
                    end
                    search_dwell <= 1'b0;
                    {target_we, target_at, target_wd} = {1'b1, 5'd16, search_home};
                    step         <= 9;
                  end
                end
              end
              // eye centre of the spare, twice over, in codes, while its code walks back
              9: begin
                if (spare_idle && !search_lost) begin
                  if (!cut_low && !cut_high) begin
                    centre2      <= 6'(search_low + search_high);
                    centre_valid <= 1'b1;
                    spare_width  <= 6'(search_high - search_low) + 1'b1;
                  end else if (!cut_low || !cut_high) begin
                    centre2      <= cut_low ? 6'(2 * search_high - (spare_width - 1'b1))
                                            : 6'(2 * search_low + (spare_width - 1'b1));
                    centre_valid <= cut_low ? 2 * search_high >= spare_width - 1'b1
                                            : 2 * search_low + spare_width - 1'b1 <= 62;
                  end
                end
                step <= 13;
              end
              // the centre in quarter picoseconds
              13: begin
                multiply_start <= 1'b1;
                multiply_a     <= centre2;
                multiplying    <= 1'b1;
                step           <= 24;
              end
              // a repair waiting when the code is back drops the centre, as the spare will carry a lane
              24: begin
                if (multiply_done) begin
                  centre_delay <= 18'(product >> 5);
                  multiplying  <= 1'b0;
                end
                if (!multiplying && spare_settled) begin
                  if (divert) begin
                    centre_valid <= 1'b0;
                    resume       <= step;
                    step         <= 40;
                  end else begin
                    step <= 10;
                  end
                end
              end
              // clock path delay now
              10: begin
                delay_we = 1'b1;
                if (!anchored) begin
                  delay_now    <= ring_valid ? ring_delay_low : 18'd5000;
                  spare_anchor <= anchor_start;
                  lane_index   <= '0;
                  count        <= '0;
                  step         <= 11;
                end else begin
                  if (centre_valid && !anchor_less[18])
                    delay_now <= anchor_less[17:0];
                  else if (ring_valid)
                    delay_now <= ring_delay_low;
                  lane_index <= '0;
                  step       <= 12;
                end
              end
              // anchor every lane's sampling point, from its fetched code
              // A lane's code at the anchor is its code now, so the first interval sets the
              // edge flags from the code and skips the divisions.
              11: if (multiply_done) begin
                multiplying  <= 1'b0;
                anchor_write <= 1'b1;
              end else if (anchor_write) begin
                anchor_write <= 1'b0;
                {position_we, position_at, position_wd} = {1'b1, lane_index, anchor_sum};
                if (!fetch_skip) begin
                  {near_we, near_wd} = {1'b1, 1'(fetch_code <= near_low || fetch_code >= near_high)};
                  {range_we, range_wd} = {1'b1, 1'b0};
                end
                if (lane_index == 16) begin
                  anchored   <= 1'b1;
                  if (!centre_valid) spare_anchor <= '0;
                  lane_index <= '0;
                  step       <= 15;
                end else begin
                  lane_index <= lane_index + 1'b1;
                end
              end else if (!multiplying && fetch_lane == lane_index) begin
                multiply_start <= 1'b1;
                multiply_a     <= 6'(fetch_code);
                multiplying    <= 1'b1;
              end
              // code for each lane at the code size now
              // The next lane is fetched while the divider runs.
              12: begin
                if (divert && !dividing) begin
                  resume <= step;
                  step   <= 40;
                end else if (!dividing) begin
                  if (rounded_ready && fetch_lane == lane_index) begin
                    work_lane <= lane_index;
                    flag_at   = lane_index;
                    if (fetch_skip) begin
                      step <= 14;
                    end else if (rounded_negative) begin
                      {near_we, near_wd} = {1'b1, 1'b1};
                      {range_we, range_wd} = {1'b1, 1'b1};
                      {target_we, target_at, target_wd} = {1'b1, lane_index, 5'd0};
                      step <= 14;
                    end else begin
                      divide_start    <= 1'b1;
                      divide_dividend <= rounded_distance;
                      divide_divisor  <= DIVISOR'(lsb);
                      dividing        <= 1'b1;
                      if (lane_index != 16) lane_index <= lane_index + 1'b1;
                    end
                  end
                end else if (divide_done) begin
                  dividing   <= 1'b0;
                  code_ready <= 1'b1;
                  step       <= 14;
                end
              end
              // the lane's code, from the quotient registered a word after the division
              14: begin
                if (code_ready) begin
                  code_ready <= 1'b0;
                  flag_at    = work_lane;
                  {target_we, target_at, target_wd} = {1'b1, work_lane, quotient_code};
                  {near_we, near_wd} = {1'b1, quotient_near};
                  {range_we, range_wd} = {1'b1, quotient_over};
                end
                if (divert) begin
                  resume <= step;
                  step   <= 40;
                end else if (work_lane == 16) begin
                  lane_index <= '0;
                  step       <= 15;
                end else begin
                  lane_index <= work_lane + 1'b1;
                  step       <= 12;
                end
              end
              // lanes near either end of the line, lowest first
              15: begin
                if (divert) begin
                  resume <= step;
                  step   <= 40;
                end else if (near_now == 0) begin
                  step <= 30;
                end else begin
                  recentre_lane <= near_first;
                  lane_index    <= near_first;
                  step          <= 23;
                end
              end
              23: if (fetch_lane == recentre_lane) begin
                recentre_up <= fetch_target <= 15;
                step        <= 25;
              end
              // the slip and the room for a move of one UI, registered
              25: begin
                recentre_slip <= slip_next >= -3 && slip_next <= 3;
                recentre_room <= recentre_up ? 7'(fetch_code) + 7'(ui_codes) <= 7'(room_top) :
                                                 7'(fetch_code) >= room_bottom;
                step          <= 16;
              end
              16: begin
                flag_at = recentre_lane;
                {near_we, near_wd} = {1'b1, 1'b0};
                if (recentre_lane == 16 && spare_idle) begin
                  // idle spare, no host involved
                  if (recentre_slip) begin
                    {position_we, position_at, position_wd} = {1'b1, 5'd16,
                        moved_position};
                    spare_anchor <= spare_moved;
                    {slip_we, slip_at, slip_wd} = {1'b1, 5'd16, 3'(slip_next)};
                    lane_index   <= 5'd16;
                    step         <= 28;
                  end else begin
                    step <= 15;
                  end
                end else if (spare_idle && recentre_slip && recentre_room) begin
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= {9'b0, 2'b10, recentre_lane};
                  step         <= 17;
                end else begin
                  cause_mask[recentre_lane] = 1'b1;
                  cause_wd = DRIFT;
                  cause[CAUSE_DRIFT]        <= 1'b1;
                  if (fetch_range) begin
                    fail_mask[recentre_lane] = 1'b1;
                    link_up       <= 1'b0;
                    data_valid    <= 1'b0;
                    state         <= LINK_FAIL;
                  end
                  step <= 15;
                end
              end
              // the spare carries a copy of the lane
              17: if (host_done) begin
                spare_mode <= {2'b10, recentre_lane};
                count      <= '0;
                step       <= 18;
              end
              // a pending repair replaces the duplicate before the lane has moved
              18: begin
                if (divert) begin
                  resume <= 6'd15;
                  step   <= 40;
                end else if (mismatch) step <= 26;
                else if (count == 15) begin
                  demap_active <= 1'b1;
                  demap_lane   <= recentre_lane[3:0];
                  {position_we, position_at, position_wd} = {1'b1, recentre_lane,
                      moved_position};
                  lane_index <= recentre_lane;
                  step       <= 19;
                end
              end
              // new code one UI away, from the distance moved with the sampling point
              19: if (!dividing) begin
                divide_start    <= 1'b1;
                divide_dividend <= rounded_moved;
                divide_divisor  <= DIVISOR'(lsb);
                dividing        <= 1'b1;
              end else if (divide_done) begin
                dividing <= 1'b0;
                step     <= 39;
              end
              39: begin
                {target_we, target_at, target_wd} = {1'b1, recentre_lane, quotient_code};
                count <= '0;
                step  <= 20;
              end
              20: begin
                if (fetch_code != fetch_target) count <= '0;
                if (count == 1) {slip_we, slip_at, slip_wd} = {1'b1, recentre_lane, 3'(slip_next)};
                if (count == 5) begin
                  count <= '0;
                  step  <= 21;
                end
              end
              21: begin
                if (mismatch) begin
                  cause_mask[recentre_lane] = 1'b1;
                  cause_wd = DRIFT;
                  cause[CAUSE_DRIFT]        <= 1'b1;
                  fail_mask[recentre_lane] = 1'b1;
                  step <= 15;
                end else if (count == 63 && divert) begin
                  demap_active <= 1'b0;
                  if (recentred != 16'hFFFF) recentred <= recentred + 1'b1;
                  resume       <= 6'd15;
                  step         <= 40;
                end else if (count == 63) begin
                  demap_active <= 1'b0;
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= 16'd0;
                  step         <= 22;
                end
              end
              22: if (host_done) begin
                spare_mode <= '0;
                if (recentred != 16'hFFFF) recentred <= recentred + 1'b1;
                step <= 15;
              end
              26: begin
                host_start   <= 1'b1;
                host_address <= 8'h01;
                host_value   <= 16'd0;
                step         <= 27;
              end
              27: if (host_done) begin
                spare_mode <= '0;
                cause_mask[recentre_lane] = 1'b1;
                cause_wd = DRIFT;
                cause[CAUSE_DRIFT]        <= 1'b1;
                step <= 15;
              end
              // spare target after its own walk
              28: if (!dividing) begin
                if (rounded_ready) begin
                  divide_start    <= 1'b1;
                  divide_dividend <= rounded_distance;
                  divide_divisor  <= DIVISOR'(lsb);
                  dividing        <= 1'b1;
                end
              end else if (divide_done) begin
                dividing <= 1'b0;
                step     <= 43;
              end
              43: begin
                {target_we, target_at, target_wd} = {1'b1, 5'd16, quotient_code};
                lane_index <= '0;
                step       <= 15;
              end
              // between intervals the idle spare shadows each mapped lane in turn
              // The lane is selected with the request, so the comparison reads it from the
              // first word after the ack.
              30: begin
                if (divert) begin
                  resume <= step;
                  step   <= 40;
                end else if (interval >= TRACK_INTERVAL - 1) begin
                  if (shadowing) begin
                    host_start   <= 1'b1;
                    host_address <= 8'h01;
                    host_value   <= 16'd0;
                    step         <= 33;
                  end else begin
                    if (track_count != 16'hFFFF) track_count <= track_count + 1'b1;
                    step <= 1;
                  end
                end else if (spare_idle || shadowing) begin
                  if (failed[shadow_lane]) begin
                    shadow_lane <= shadow_lane + 1'b1;
                  end else begin
                    host_start   <= 1'b1;
                    host_address <= 8'h01;
                    host_value   <= {9'b0, 2'b10, 1'b0, shadow_lane};
                    lane_index   <= 5'(shadow_lane);
                    step         <= 31;
                  end
                end
              end
              31: if (host_done) begin
                spare_mode <= {2'b10, 1'b0, shadow_lane};
                shadowing  <= 1'b1;
                lane_index <= 5'(shadow_lane);
                count      <= '0;
                step       <= 32;
              end
              32: begin
                if (divert) begin
                  resume <= 6'd30;
                  step   <= 40;
                end else if (mismatch) begin
                  // take the lane from the spare's copy at once, then hand the spare over
                  demap_active <= 1'b1;
                  demap_lane   <= shadow_lane;
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= {9'b0, 2'b01, 1'b0, shadow_lane};
                  step         <= 34;
                end else if (count == SHADOW_WORDS - 1) begin
                  shadow_lane <= shadow_lane + 1'b1;
                  step        <= 30;
                end
              end
              33: if (host_done) begin
                spare_mode <= '0;
                shadowing  <= 1'b0;
                if (track_count != 16'hFFFF) track_count <= track_count + 1'b1;
                step <= 1;
              end
              // the lane sends prbs7 now; a lane that passes was sound and the spare was not
              34: if (host_done) begin
                spare_mode <= {2'b01, 1'b0, shadow_lane};
                shadowing  <= 1'b0;
                confirming <= 1'b1;
                count      <= '0;
                step       <= 35;
              end
              // dwell_pass is written on confirm_end, so it is read a word later
              35: if (confirm_end) begin
                confirming <= 1'b0;
                step       <= 37;
              end
              37: begin
                if (!dwell_pass[shadow_lane]) begin
                  fail_mask[shadow_lane] = 1'b1;
                  cause_mask[shadow_lane] = 1'b1;
                  cause_wd = SHADOWED;
                  cause[CAUSE_SHADOW]    <= 1'b1;
                  step                   <= 30;
                end else begin
                  demap_active     <= 1'b0;
                  release_pending  <= 1'b0;
                  fail_mask[16] = 1'b1;
                  cause_mask[16] = 1'b1;
                  cause_wd = SHADOWED;
                  cause[CAUSE_SHADOW] <= 1'b1;
                  host_start       <= 1'b1;
                  host_address     <= 8'h01;
                  host_value       <= 16'd0;
                  step             <= 36;
                end
              end
              36: if (host_done) begin
                spare_mode <= '0;
                step       <= 30;
              end
              // a stuck lane goes to a free spare, else the link fails; one REMAP write
              // replaces a duplicate, and the de-map moves at once if the spare holds the lane
              40: begin
                if (release_pending) begin
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= 16'd0;
                  step         <= 41;
                end else if (!spare_free) begin
                  link_up    <= 1'b0;
                  data_valid <= 1'b0;
                  state      <= LINK_FAIL;
                end else begin
                  if (spare_mode[6] && spare_mode[4:0] == 5'(stuck_lane)) begin
                    demap_active <= 1'b1;
                    demap_lane   <= stuck_lane;
                  end
                  host_start   <= 1'b1;
                  host_address <= 8'h01;
                  host_value   <= {9'b0, 2'b01, 1'b0, stuck_lane};
                  step         <= 41;
                end
              end
              41: if (host_done) begin
                shadowing <= 1'b0;
                if (release_pending) begin
                  spare_mode      <= '0;
                  release_pending <= 1'b0;
                  // a data lane that failed meanwhile has no copy left
                  if (failed[15:0] != 0) begin
                    link_up    <= 1'b0;
                    data_valid <= 1'b0;
                    state      <= LINK_FAIL;
                  end
                end else begin
                  spare_mode     <= {2'b01, 1'b0, stuck_lane};
                  demap_active   <= 1'b1;
                  demap_lane     <= stuck_lane;
                  repair_pending <= 1'b0;
                end
                step <= resume;
              end
              42: if (spare_settled) step <= 40;
              default: step <= 30;
            endcase

            // activity verdicts
            // A data lane that sticks is reported at once. With a free spare it is repaired
            // at the next safe step, else the link fails now. A stuck spare that holds a
            // sound lane is dropped from the de-map and released; one that holds a failed
            // lane fails the link.
            if (stuck_any || stuck_now[16]) begin
              fail_mask  = fail_mask | stuck_now;
              cause_mask = cause_mask | stuck_now;
              cause_wd   = STUCK;
              cause[CAUSE_STUCK] <= 1'b1;
              if (stuck_now[16] && !carrying_failed) begin
                demap_active    <= 1'b0;
                release_pending <= 1'b1;
              end
              if ((stuck_now[16] && carrying_failed) || stuck_many || (stuck_any
                  && (!spare_free || stuck_now[16] || repair_pending || release_pending))) begin
                link_up    <= 1'b0;
                data_valid <= 1'b0;
                state      <= LINK_FAIL;
              end else if (stuck_any) begin
                repair_pending <= 1'b1;
                stuck_lane     <= stuck_first;
              end
            end
          end

          default: begin
            data_valid    <= 1'b0;
            link_up       <= 1'b0;
          end
        endcase
      end

      // lane writes, one port a field
      target_pending    <= target_we;
      target_pending_at <= target_at;
      target_pending_wd <= target_wd;
      if (slip_we) slip[slip_at] <= signed'(slip_wd);
      position_pending    <= position_we;
      position_pending_at <= position_at;
      position_pending_wd <= position_wd;
      value_pending       <= value_we;
      value_pending_at    <= value_at;
      value_pending_wd    <= value_wd;
      near_pending      <= near_we;
      near_pending_wd   <= near_wd;
      range_pending     <= range_we;
      range_pending_wd  <= range_wd;
      flag_pending_at   <= flag_at;
      if (fail_mask != '0) failed <= failed | fail_mask;
      cause_pending     <= cause_mask;
      cause_pending_wd  <= cause_wd;

      // each code at its target in the next word, judged on the step it takes now; a
      // target written in this word is seen a word later, when no wait can end yet
      for (int p = 0; p < 17; p++) home[p] <= code_next[p] == target_now[p];
      spare_settled <= code_next[16] == target_now[16] && !(target_we && target_at == 16);

      // fetch, with this word's writes to the same lane forwarded
      fetch_lane     <= lane_index;
      fetch_code     <= code[lane_index];
      frame_up       <= 7'(code[lane_index]) + 7'(ui_codes);
      frame_down     <= 7'(code[lane_index]) - 7'(ui_codes);
      fetch_target   <= target_we && target_at == lane_index ? target_wd : target_now[lane_index];
      fetch_slip     <= slip_we && slip_at == lane_index ? signed'(slip_wd) : slip[lane_index];
      fetch_position <= position_we && position_at == lane_index ? position_wd :
                        position_pending && position_pending_at == lane_index ? position_pending_wd :
                        position[lane_index];
      fetch_range    <= range_we && flag_at == lane_index ? range_wd : range_now[lane_index];
      fetch_offset   <= lane_value[lane_index][4:0];
      fetch_matched  <= counted[lane_index];
      fetch_map      <= bitmap[lane_index];
      fetch_skip     <= failed[lane_index] || (lane_index == 16 && !spare_idle && !demap_active);

      // the fetched lane's distance above the clock path, its low ten bits a word ahead
      distance_low   <= {1'b0, fetch_position[9:0]} - {1'b0, delay_now[9:0]};
      position_high  <= fetch_position[17:10];
      delay_high     <= delay_now[17:10];
      low_lane       <= fetch_lane;
      low_fresh      <= !(position_we && position_at == fetch_lane) && !delay_we;
      distance       <= {9'({1'b0, position_high} - {1'b0, delay_high} - distance_low[10]), distance_low[9:0]};
      distance_lane  <= low_lane;
      distance_fresh <= low_fresh && !(position_we && position_at == low_lane) && !delay_we;
      moved_distance <= recentre_up ? distance + $signed(19'(4 * UI_PS)) : distance - $signed(19'(4 * UI_PS));

      // the dividends, rounded a word ahead of the division
      rounded_distance <= 24'(distance * 16 + lsb / 2);
      rounded_moved    <= 24'(moved_distance * 16 + lsb / 2);
      rounded_negative <= distance < 0;
      rounded_lane     <= distance_lane;
      rounded_fresh    <= distance_fresh && !(position_we && position_at == distance_lane) && !delay_we;

      // the spare's next probes, a word ahead of the search step that takes them
      probe_down <= probe - 1'b1;
      probe_up   <= probe + 1'b1;
      home_up    <= search_home + 1'b1;

      // the quotient as a code, a word after the division
      quotient_over <= quotient > 31;
      quotient_code <= quotient > 31 ? 5'd31 : 5'(quotient);
      quotient_near <= quotient <= 24'(near_low) || quotient >= 24'(near_high);

      // sums taken a word or more before the step that writes them
      anchor_less    <= {1'b0, spare_anchor} - {1'b0, centre_delay};
      anchor_sum     <= 18'(product >> 4) + delay_now;
      anchor_start   <= centre_delay + (ring_valid ? ring_delay_low : 18'd5000);
      spare_moved    <= recentre_up ? spare_anchor + 18'(4 * UI_PS) : spare_anchor - 18'(4 * UI_PS);
      moved_position <= recentre_up ? fetch_position + 18'(4 * UI_PS) : fetch_position - 18'(4 * UI_PS);
    end
  end

  // status for the refclk bus
  assign status[3:0]     = state;
  assign status[11:4]    = cause[7:0];
  assign status[28:12]   = failed;
  assign status[35:29]   = spare_mode;
  assign status[51:36]   = bringup_words;
  assign status[55:52]   = align;
  assign status[71:56]   = track_count;
  assign status[87:72]   = recentred;
  assign status[93:88]   = ui_codes;
  assign status[109:94]  = lsb;

  for (genvar p = 0; p < 17; p++) begin : report
    assign status[110 + 12*p +: 12] = {lane_cause[p], slip[p], code[p]};
  end

  assign status[314]     = cause[CAUSE_SHADOW];
  assign status[319:315] = {shadowing, shadow_lane};
  assign status[320]     = cause[CAUSE_STUCK];

endmodule
