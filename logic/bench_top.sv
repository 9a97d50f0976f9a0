`timescale 1ns/1ps

module logic_bench;

  localparam real START_NS = 10.0;
  localparam real FLIGHT_NS = 16.0;
  localparam real SPINE_NS = 0.4;
  localparam integer LANES = 17;

  // settings, written by the testbench at time 0
  reg [31:0] ui_fs = 32'd500000;
  reg [1023:0] delay_cold_fs = 1024'd0;
  reg [1023:0] delay_hot_fs = 1024'd0;
  reg [1023:0] ring_cold_fs = 1024'd0;
  reg [1023:0] ring_hot_fs = 1024'd0;
  reg [31:0] data_delay_fs = 32'd0;
  reg [31:0] odd_offset_fs = 32'd500000;
  reg [32*LANES-1:0] skew_fs = 0;
  reg [31:0] open_low_ppm = 32'd250000;
  reg [31:0] open_high_ppm = 32'd750000;
  reg [LANES-1:0] stuck_low = 0;
  reg [LANES-1:0] stuck_high = 0;
  reg [LANES-1:0] dead = 0;
  reg [LANES-1:0] clock_stop = 0;
  reg [4:0] prbs_lane = 5'd16;
  reg [3:0] divider_start = 4'd0;
  reg [31:0] demux_ps = 32'd2170;
  reg [31:0] ramp_start_words = 32'd0;
  reg [31:0] ramp_words = 32'd0;
  reg [31:0] ref_period_fs = 32'd20000000;
  reg [31:0] ref_phase_fs = 32'd0;
  reg [7:0] ring_divide = 8'd4;
  reg [31:0] host_latency = 32'd16;
  reg [1:0] host_mode = 2'd0;
  reg forwarded = 1'b1;
  reg check_unknown = 1'b0;

  // resets and rx_logic's register bus
  reg por_n;
  reg rst_n;
  reg [7:0] addr = 8'd0;
  reg [15:0] wdata = 16'd0;
  reg we = 1'b0;
  reg re = 1'b0;
  wire [15:0] rdata;

  // clocks
  reg host_bit = 1'b0;
  reg host_ser = 1'b0;
  reg host_word = 1'b0;
  reg pad_clk = 1'b0;
  reg spine = 1'b0;
  reg clk_core = 1'b0;
  reg clk_word = 1'b0;
  reg refclk = 1'b0;
  integer host_phase;
  integer host_edges = 0;
  integer spine_edges = 0;
  integer ref_edges = 0;
  real ref_next;

  // both resets fall at 1 ns, because an asynchronous reset held from time 0 is never seen
  initial begin
    #1 por_n = 1'b0;
    rst_n = 1'b0;
  end

  // eight bit clocks a host word
  initial begin
    #(START_NS);
    forever
      for (host_phase = 0; host_phase < 8; host_phase = host_phase + 1) begin
        host_bit = 1'b1;
        host_ser = ~host_phase[1];
        host_word = ~host_phase[2];
        #0.5 host_bit = 1'b0;
        #0.5 host_edges = host_edges + 1;
      end
  end

  // refclk is scheduled from absolute times, so a ppm offset does not round away
  initial begin
    #(START_NS);
    forever begin
      ref_next = START_NS + ref_phase_fs / 1.0e6 + ref_edges * (ref_period_fs / 2.0e6);
      #(ref_next - $realtime) refclk = (ref_edges % 2 == 0);
      ref_edges = ref_edges + 1;
    end
  end

  // forwarded clock at the pads, with the index of its edge, then clkrx and the spine
  reg [31:0] pad_index = 32'd0;

  always @(host_bit) begin
    pad_index <= #(FLIGHT_NS) host_edges;
    pad_clk <= #(FLIGHT_NS) host_bit & forwarded;
  end

  always @(pad_clk)
    spine <= #(SPINE_NS) pad_clk;

  // reference rxdiv, reset by power-on reset only
  always @(posedge spine or negedge por_n) begin
    if (!por_n) begin
      spine_edges <= 0;
      clk_core <= 1'b0;
      clk_word <= 1'b0;
    end else begin
      spine_edges <= spine_edges + 1;
      clk_core <= ((spine_edges + 1) % 4) >= 2;
      clk_word <= ((spine_edges + 1) % 8) >= 2 && ((spine_edges + 1) % 8) <= 5;
    end
  end

  // supply and temperature ramp
  reg [31:0] drift_ppm = 32'd0;
  integer host_words = 0;

  always @(posedge host_word) begin
    host_words <= host_words + 1;
    if (ramp_words == 0 || host_words < ramp_start_words)
      drift_ppm <= 32'd0;
    else if (host_words >= ramp_start_words + ramp_words)
      drift_ppm <= 32'd1000000;
    else
      drift_ppm <= (64'd1000000 * (host_words - ramp_start_words)) / ramp_words;
  end

  // payload: lane number over a word count
  localparam [255:0] LANE_NUMBERS = 256'hF000_E000_D000_C000_B000_A000_9000_8000_7000_6000_5000_4000_3000_2000_1000_0000;
  localparam [255:0] COUNT_MASK = {16{16'h0FFF}};
  localparam [255:0] COUNT_STEP = {16{16'h0001}};
  reg [255:0] tx_payload = 256'd0;
  reg [11:0] tx_count = 12'd0;

  always @(posedge host_word) begin
    tx_count <= tx_count + 12'd1;
    tx_payload <= LANE_NUMBERS | {16{4'd0, tx_count}};
  end

  // A lane named by prbs_lane sends, in place of its count, the PRBS7 that its own
  // scrambler holds without the fold, the one payload besides a collision that the fold
  // keeps from zeroing the wire.
  reg [255:0] host_payload;

  always @* begin
    host_payload = tx_payload;
    if (prbs_lane < 16)
      host_payload[16*prbs_lane +: 16] = tx.prbs_window[121 - 7*prbs_lane +: 16];
  end

  // host chiplet
  wire [135:0] ser_data;
  wire [7:0] ser_clock;
  wire [7:0] tx_addr;
  wire [15:0] tx_wdata;
  wire tx_we;
  wire [15:0] tx_rdata;

  tx_logic tx (
    .clk_word(host_word),
    .clk_ser(host_ser),
    .rst_n(rst_n),
    .payload(host_payload),
    .ser_data(ser_data),
    .ser_clock(ser_clock),
    .addr(tx_addr),
    .wdata(tx_wdata),
    .we(tx_we),
    .re(1'b0),
    .rdata(tx_rdata)
  );

  // management path
  wire host_req;
  wire [7:0] host_addr;
  wire [15:0] host_wdata;
  wire host_ack;
  wire shift;
  wire [4:0] shift_lane;
  integer host_requests;
  integer host_writes;
  wire [1:0] host_txmode;
  wire [6:0] host_remap;

  host_path path (
    .rx_word(clk_word),
    .host_word(host_word),
    .host_req(host_req),
    .host_addr(host_addr),
    .host_wdata(host_wdata),
    .latency(host_latency),
    .mode(host_mode),
    .host_ack(host_ack),
    .addr(tx_addr),
    .wdata(tx_wdata),
    .we(tx_we),
    .shift(shift),
    .shift_lane(shift_lane),
    .requests(host_requests),
    .writes(host_writes),
    .txmode(host_txmode),
    .remap(host_remap)
  );

  // lanes
  // Each lane drives nets of its own, joined into the buses by plain concatenation, because
  // Icarus turns a bus driven in parts by several ports into a strength-carrying net that
  // costs a conversion of the whole bus at every lane edge.
  wire [LANES-1:0] lane_clk;
  wire [135:0] lane_q;
  wire [84:0] lane_code;
  wire [LANES-1:0] lane_div_rst_n;
  wire model_clk [0:LANES-1];
  wire [7:0] model_q [0:LANES-1];

  assign lane_clk = {model_clk[16], model_clk[15], model_clk[14], model_clk[13], model_clk[12], model_clk[11],
      model_clk[10], model_clk[9], model_clk[8], model_clk[7], model_clk[6], model_clk[5], model_clk[4],
      model_clk[3], model_clk[2], model_clk[1], model_clk[0]};
  assign lane_q = {model_q[16], model_q[15], model_q[14], model_q[13], model_q[12], model_q[11], model_q[10],
      model_q[9], model_q[8], model_q[7], model_q[6], model_q[5], model_q[4], model_q[3], model_q[2],
      model_q[1], model_q[0]};

  genvar p;
  generate
    for (p = 0; p < LANES; p = p + 1) begin : lane
      wire [7:0] tx_byte;
      wire [31:0] outside;

      if (p == 0) begin : first
        assign tx_byte = ser_data[7:0];
      end else begin : above
        assign tx_byte = (shift && p > shift_lane) ? ser_data[8*(p-1) +: 8] : ser_data[8*p +: 8];
      end

      lane_model #(.INDEX(p)) model (
        .host_ser(host_ser),
        .host_edges(host_edges),
        .tx_byte(tx_byte),
        .pad_clk(pad_clk),
        .pad_index(pad_index),
        .div_rst_n(lane_div_rst_n[p]),
        .code(lane_code[5*p +: 5]),
        .cold_fs(delay_cold_fs),
        .hot_fs(delay_hot_fs),
        .drift_ppm(drift_ppm),
        .ui_fs(ui_fs),
        .data_fs(data_delay_fs),
        .odd_fs(odd_offset_fs),
        .skew_fs(skew_fs[32*p +: 32]),
        .low_ppm(open_low_ppm),
        .high_ppm(open_high_ppm),
        .stuck_low(stuck_low[p]),
        .stuck_high(stuck_high[p]),
        .dead(dead[p]),
        .clock_stop(clock_stop[p]),
        .start_phase(divider_start),
        .demux_ps(demux_ps),
        .lane_clk(model_clk[p]),
        .lane_q(model_q[p]),
        .outside(outside)
      );
    end
  endgenerate

  // delay-line replica
  wire ring_en;
  wire [4:0] ring_code;
  wire ring_clk;

  ring_model ring (
    .en(ring_en),
    .code(ring_code),
    .cold_fs(ring_cold_fs),
    .hot_fs(ring_hot_fs),
    .drift_ppm(drift_ppm),
    .divide(ring_divide),
    .ring_clk(ring_clk)
  );

  // driver chiplet
  wire [255:0] rx_payload;
  wire payload_valid;
  wire link_up;

  rx_logic rx (
    .refclk(refclk),
    .por_n(por_n),
    .clk_core(clk_core),
    .clk_word(clk_word),
    .lane_clk(lane_clk),
    .lane_q(lane_q),
    .lane_code(lane_code),
    .lane_div_rst_n(lane_div_rst_n),
    .ring_en(ring_en),
    .ring_code(ring_code),
    .ring_clk(ring_clk),
    .host_req(host_req),
    .host_addr(host_addr),
    .host_wdata(host_wdata),
    .host_ack(host_ack),
    .addr(addr),
    .wdata(wdata),
    .we(we),
    .re(re),
    .rdata(rdata),
    .payload(rx_payload),
    .payload_valid(payload_valid),
    .link_up(link_up)
  );

  // received payload: each lane must carry its own number and a count that rises by one
  // A word equal to the expected one passes whole, and any other is checked lane by lane.
  // The lane named by prbs_lane must obey the PRBS7 recurrence across its words instead.
  integer payload_words = 0;
  integer payload_errors = 0;
  reg [255:0] expected;
  reg [15:0] counted = 16'd0;
  reg [15:0] word;
  reg [6:0] prbs_last;
  reg [22:0] prbs_chain;
  integer j;

  always @(posedge clk_word) begin
    if (payload_valid === 1'b1) begin
      payload_words = payload_words + 1;
      if (prbs_lane < 16) begin
        prbs_chain = {rx_payload[16*prbs_lane +: 16], prbs_last};
        if (counted[prbs_lane] && (prbs_chain[22:7] ^ prbs_chain[16:1] ^ prbs_chain[15:0]) !== 16'd0)
          payload_errors = payload_errors + 1;
        prbs_last = prbs_chain[22:16];
      end
      if (counted === 16'hFFFF && prbs_lane >= 16 && rx_payload === expected && (^expected) !== 1'bx) begin
        expected = LANE_NUMBERS | (((expected & COUNT_MASK) + COUNT_STEP) & COUNT_MASK);
      end else begin
        for (j = 0; j < 16; j = j + 1) begin
          word = rx_payload[16*j +: 16];
          if (j != prbs_lane && (word[15:12] !== j[3:0] || (counted[j] && word[11:0] !== expected[16*j +: 12])))
            payload_errors = payload_errors + 1;
          expected[16*j +: 16] = {j[3:0], word[11:0] + 12'd1};
          counted[j] = 1'b1;
        end
      end
    end else begin
      counted = 16'd0;
    end
  end

  // codes move at most one step a word clock
  integer step_errors = 0;
  integer code_moves = 0;
  integer code_words = 0;
  integer moved_at [0:LANES-1];
  reg [84:0] last_code;
  reg watching = 1'b0;
  integer q;
  integer step;

  initial
    for (q = 0; q < LANES; q = q + 1)
      moved_at[q] = -1;

  always @(posedge por_n) begin
    last_code = lane_code;
    watching = 1'b1;
  end

  always @(negedge por_n)
    watching = 1'b0;

  always @(lane_code) begin
    if (watching) begin
      for (q = 0; q < LANES; q = q + 1) begin
        if (lane_code[5*q +: 5] !== last_code[5*q +: 5]) begin
          step = lane_code[5*q +: 5] - last_code[5*q +: 5];
          code_moves = code_moves + 1;
          if ((^lane_code[5*q +: 5]) === 1'bx || step > 1 || step < -1 || moved_at[q] == code_words)
            step_errors = step_errors + 1;
          moved_at[q] = code_words;
        end
      end
      last_code = lane_code;
    end
  end

  always @(posedge clk_word)
    code_words = code_words + 1;

  // unknown outputs of either top
  wire [136+8+16-1:0] tx_outputs = {ser_data, ser_clock, tx_rdata};
  wire [85+17+1+5+1+8+16+16+256+1+1-1:0] rx_outputs = {lane_code, lane_div_rst_n, ring_en, ring_code,
      host_req, host_addr, host_wdata, rdata, rx_payload, payload_valid, link_up};
  integer tx_unknown = 0;
  integer rx_unknown = 0;
  integer unknown_checks = 0;

  always @(posedge refclk or posedge host_word or posedge clk_word or posedge clk_core) begin
    if (check_unknown) begin
      unknown_checks = unknown_checks + 1;
      if ((^tx_outputs) === 1'bx)
        tx_unknown = tx_unknown + 1;
      if ((^rx_outputs) === 1'bx)
        rx_unknown = rx_unknown + 1;
    end
  end

  // word clocks since power-on reset was released, and at the first link_up
  integer rx_words = 0;
  integer words_at_link_up = -1;
  integer link_drops = 0;

  always @(negedge link_up)
    if (por_n)
      link_drops = link_drops + 1;

  always @(posedge por_n) begin
    rx_words = 0;
    words_at_link_up = -1;
  end

  always @(posedge clk_word) begin
    if (por_n) begin
      rx_words = rx_words + 1;
      if (link_up === 1'b1 && words_at_link_up < 0)
        words_at_link_up = rx_words;
    end
  end

endmodule
