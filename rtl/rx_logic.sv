`timescale 1ns/1ps

module rx_logic #(
  parameter int RING_DIV    = 4,
  parameter int RING_WINDOW = 200
) (
  input  logic         refclk,
  input  logic         por_n,
  input  logic         clk_core,
  input  logic         clk_word,
  input  logic [16:0]  lane_clk,
  input  logic [135:0] lane_q,
  output logic [84:0]  lane_code,
  output logic [16:0]  lane_div_rst_n,
  output logic         ring_en,
  output logic [4:0]   ring_code,
  input  logic         ring_clk,
  output logic         host_req,
  output logic [7:0]   host_addr,
  output logic [15:0]  host_wdata,
  input  logic         host_ack,
  input  logic [7:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         we,
  input  logic         re,
  output logic [15:0]  rdata,
  output logic [255:0] payload,
  output logic         payload_valid,
  output logic         link_up
);

  // resets
  // A clock failure holds the forwarded clock's domains in reset, so link_up and
  // payload_valid drop even though their clock has stopped.
  logic ref_rst_n, word_rst_n, core_rst_n, clock_failed, link_rst_n;

  assign link_rst_n = por_n && !clock_failed;

  reset_sync ref_reset (.clk(refclk), .arst_n(por_n), .rst_n(ref_rst_n));
  reset_sync word_reset (.clk(clk_word), .arst_n(link_rst_n), .rst_n(word_rst_n));
  reset_sync core_reset (.clk(clk_core), .arst_n(link_rst_n), .rst_n(core_rst_n));

  // lane fifos and dividers
  logic         div_run;
  logic [271:0] pairs;
  logic [16:0]  lane_phase;

  rx_core core (
    .clk_core       (clk_core),
    .rst_n          (core_rst_n),
    .div_run        (div_run),
    .lane_clk       (lane_clk),
    .lane_q         (lane_q),
    .lane_div_rst_n (lane_div_rst_n),
    .pairs          (pairs),
    .lane_phase     (lane_phase)
  );

  // word clock domain
  logic         wait_level, run_level, ring_measure, clock_flag;
  logic [48:0]  from_refclk, to_word;
  logic [320:0] status_word, status_ref;
  logic         status_valid;

  rx_sequencer #(.RING_DIV(RING_DIV), .RING_WINDOW(RING_WINDOW)) sequencer (
    .clk           (clk_word),
    .rst_n         (word_rst_n),
    .pairs         (pairs),
    .lane_phase    (lane_phase),
    .wait_level    (wait_level),
    .run_level     (run_level),
    .from_refclk   (to_word),
    .ring_measure  (ring_measure),
    .div_run       (div_run),
    .lane_code     (lane_code),
    .host_req      (host_req),
    .host_addr     (host_addr),
    .host_wdata    (host_wdata),
    .host_ack      (host_ack),
    .payload       (payload),
    .payload_valid (payload_valid),
    .link_up       (link_up),
    .clock_flag    (clock_flag),
    .status        (status_word)
  );

  // refclk domain
  logic [15:0] count_low, count_high;
  logic        ring_done;
  logic [5:0]  min_run;

  rx_ring #(.WINDOW(RING_WINDOW)) ring (
    .refclk     (refclk),
    .rst_n      (ref_rst_n),
    .por_n      (por_n),
    .ring_clk   (ring_clk),
    .measure    (ring_measure),
    .ring_en    (ring_en),
    .ring_code  (ring_code),
    .count_low  (count_low),
    .count_high (count_high),
    .done       (ring_done)
  );

  // status as the sequencer leaves reset, every code at 16
  localparam logic [320:0] STATUS_RESET = {7'b0, {17{12'd16}}, 16'd1408, 6'd23, 88'b0};

  rx_regs #(.STATUS_RESET(STATUS_RESET)) regs (
    .refclk       (refclk),
    .rst_n        (ref_rst_n),
    .clock_flag   (clock_flag),
    .status       (status_ref),
    .status_valid (status_valid),
    .count_low    (count_low),
    .count_high   (count_high),
    .addr         (addr),
    .wdata        (wdata),
    .we           (we),
    .re           (re),
    .rdata        (rdata),
    .wait_level   (wait_level),
    .run_level    (run_level),
    .clock_failed (clock_failed),
    .min_run      (min_run)
  );

  assign from_refclk = {ring_done, count_high, count_low, min_run};

  cross_bus #(.WIDTH(321), .RESET_TARGET(1'b0)) status_cross (
    .source_clk   (clk_word),
    .source_rst_n (word_rst_n),
    .source_data  (status_word),
    .target_clk   (refclk),
    .target_rst_n (ref_rst_n),
    .target_data  (status_ref),
    .target_valid (status_valid)
  );

  cross_bus #(.WIDTH(49)) ring_cross (
    .source_clk   (refclk),
    .source_rst_n (ref_rst_n),
    .source_data  (from_refclk),
    .target_clk   (clk_word),
    .target_rst_n (word_rst_n),
    .target_data  (to_word),
    .target_valid ()
  );

endmodule
