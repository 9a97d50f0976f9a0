`timescale 1ns/1ps

module lane_model_check;

  reg host_ser = 1'b0;
  reg pad_clk = 1'b0;
  reg [31:0] pad_index = 32'd0;
  reg div_rst_n = 1'b0;
  reg [7:0] tx_byte = 8'd0;
  reg [4:0] code;
  reg [1023:0] table_fs;
  reg [1023:0] hot_fs;
  reg [31:0] drift_ppm;
  reg signed [31:0] skew_fs;
  reg stuck_high;
  reg [3:0] start_phase;
  reg [31:0] demux_ps;
  wire lane_clk;
  wire [7:0] lane_q;
  wire [31:0] outside;
  integer c;
  integer k;
  integer setting;
  integer hot_offset;

  // line of 1600 ps at code 0 and 20 ps a code; data path 100 ps; window 0.25 to 0.75 UI
  // the hot line is hot_offset_fs slower at every code
  initial begin
    hot_offset = 0;
    if ($value$plusargs("hot_offset_fs=%d", setting)) hot_offset = setting;
    for (c = 0; c < 32; c = c + 1) begin
      table_fs[32*c +: 32] = 1600000 + 20000 * c;
      hot_fs[32*c +: 32] = 1600000 + hot_offset + 20000 * c;
    end
    drift_ppm = 0;
    if ($value$plusargs("drift_ppm=%d", setting)) drift_ppm = setting;
    code = 5'd10;
    skew_fs = 0;
    stuck_high = 1'b0;
    start_phase = 4'd0;
    demux_ps = 32'd0;
    if ($value$plusargs("demux_ps=%d", setting)) demux_ps = setting;
    if ($value$plusargs("code=%d", setting)) code = setting;
    if ($value$plusargs("skew_fs=%d", setting)) skew_fs = setting;
    if ($value$plusargs("stuck_high=%d", setting)) stuck_high = setting;
    if ($value$plusargs("start=%d", setting)) start_phase = setting;
  end

  lane_model #(.INDEX(0)) model (
    .host_ser(host_ser),
    .host_edges(4 * k),
    .tx_byte(tx_byte),
    .pad_clk(pad_clk),
    .pad_index(pad_index),
    .div_rst_n(div_rst_n),
    .code(code),
    .cold_fs(table_fs),
    .hot_fs(hot_fs),
    .drift_ppm(drift_ppm),
    .ui_fs(32'd500000),
    .data_fs(32'sd100000),
    .odd_fs(32'sd500000),
    .skew_fs(skew_fs),
    .low_ppm(32'd250000),
    .high_ppm(32'd750000),
    .stuck_low(1'b0),
    .stuck_high(stuck_high),
    .dead(1'b0),
    .start_phase(start_phase),
    .demux_ps(demux_ps),
    .lane_clk(lane_clk),
    .lane_q(lane_q),
    .outside(outside)
  );

  // byte k leaves after the clk_ser rising edge at 10 + 4k ns
  initial begin
    #10;
    for (k = 0; k < 150; k = k + 1) begin
      host_ser = 1'b1;
      tx_byte = (k * 37 + 11) % 256;
      #2 host_ser = 1'b0;
      #2;
    end
    $display("outside %0d", outside);
    $finish;
  end

  // pad edge m arrives 16 ns after host bit clock edge m
  initial begin
    #26;
    forever begin
      pad_clk = 1'b1;
      #0.5 pad_clk = 1'b0;
      #0.5 pad_index = pad_index + 1;
    end
  end

  initial begin
    #200.3 div_rst_n = 1'b1;
  end

  always @(posedge lane_clk)
    $display("q %0d %0d", $rtoi($realtime * 1000.0 + 0.5), lane_q);

endmodule
