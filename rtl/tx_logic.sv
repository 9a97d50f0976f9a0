`timescale 1ns/1ps

module tx_logic (
  input  logic         clk_word,
  input  logic         clk_ser,
  input  logic         rst_n,
  input  logic [255:0] payload,
  output logic [135:0] ser_data,
  output logic [7:0]   ser_clock,
  input  logic [7:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         we,
  input  logic         re,
  output logic [15:0]  rdata
);

  localparam logic [1:0] TRAIN = 2'd0, SEEDED = 2'd1, MARK = 2'd2, DATA = 2'd3;
  localparam logic [15:0] MARKER = 16'hED14;
  localparam logic [6:0] PRBS_SEED = 7'h7F;
  // folded into every scrambler so that a host sending plain PRBS7 cannot zero a lane
  localparam logic [15:0] FOLD = 16'h00FF;

  // resets, released on each domain's own clock
  logic word_rst_n, ser_rst_n;

  reset_sync word_reset (.clk(clk_word), .arst_n(rst_n), .rst_n(word_rst_n));
  reset_sync ser_reset (.clk(clk_ser), .arst_n(rst_n), .rst_n(ser_rst_n));

  // register block
  logic [1:0] txmode;
  logic [6:0] remap;

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      txmode <= TRAIN;
      remap  <= '0;
      rdata  <= '0;
    end else begin
      if (we && addr == 8'h00) txmode <= wdata[1:0];
      if (we && addr == 8'h01) remap <= wdata[6:0];
      if (re) begin
        case (addr)
          8'h00:   rdata <= {14'b0, txmode};
          8'h01:   rdata <= {9'b0, remap};
          default: rdata <= '0;
        endcase
      end
    end
  end

  // common prbs7 and its last eight words
  logic [6:0]   prbs_state;
  logic [15:0]  prbs_now;
  logic [127:0] prbs_history;
  logic [143:0] prbs_window;

  prbs7_word generator (.state(prbs_state), .word(prbs_now));

  assign prbs_window = {prbs_now, prbs_history};

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      prbs_state   <= PRBS_SEED;
      prbs_history <= '0;
    end else begin
      prbs_state   <= prbs_now[15:9];
      prbs_history <= {prbs_now, prbs_history[127:16]};
    end
  end

  // logical lanes
  // Each lane's scrambler is the common sequence delayed by 7 (k + 1) bits and folded with
  // FOLD. SEEDED sends the scrambler alone, which is DATA with zero payload, and the
  // receiver removes it with the same delays.
  logic [255:0] logical;

  for (genvar k = 0; k < 16; k++) begin : lane
    logic [15:0] scrambler, data;

    assign scrambler = prbs_window[128 - 7*(k + 1) +: 16] ^ FOLD;
    assign data      = txmode == DATA ? payload[16*k +: 16] : '0;
    assign logical[16*k +: 16] = txmode == TRAIN ? prbs_now :
                                 txmode == MARK  ? MARKER : data ^ scrambler;
  end

  // remap onto physical lanes
  logic [4:0]   remap_lane;
  logic         remap_substitute, remap_duplicate, spare_busy;
  logic [271:0] physical, physical_q;

  assign remap_lane       = remap[4:0];
  assign remap_substitute = remap[5];
  assign remap_duplicate  = remap[6];
  assign spare_busy       = (remap_substitute || remap_duplicate) && !remap_lane[4];

  for (genvar p = 0; p < 16; p++) begin : map
    assign physical[16*p +: 16] = (remap_substitute && remap_lane == p) ? prbs_now : logical[16*p +: 16];
  end

  assign physical[271:256] = spare_busy ? logical[16*remap_lane[3:0] +: 16] : prbs_now;

  logic word_toggle;

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      physical_q  <= '0;
      word_toggle <= 1'b0;
    end else begin
      physical_q  <= physical;
      word_toggle <= !word_toggle;
    end
  end

  // 16:8 gearbox
  // clk_ser sees word_toggle change on the edge half a word after clk_word, where
  // physical_q is stable; that edge sends the low bytes and keeps the high ones.
  logic         toggle_seen;
  logic [135:0] high_bytes;

  always_ff @(posedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) begin
      toggle_seen <= 1'b0;
      high_bytes  <= '0;
      ser_data    <= '0;
    end else if (word_toggle != toggle_seen) begin
      toggle_seen <= word_toggle;
      for (int p = 0; p < 17; p++) begin
        ser_data[8*p +: 8]   <= physical_q[16*p +: 8];
        high_bytes[8*p +: 8] <= physical_q[16*p + 8 +: 8];
      end
    end else begin
      ser_data <= high_bytes;
    end
  end

  // clock lane, 1010 on the wire
  assign ser_clock = 8'h55;

endmodule
