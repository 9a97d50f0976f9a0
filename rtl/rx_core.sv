`timescale 1ns/1ps

module rx_core (
  input  logic         clk_core,
  input  logic         rst_n,
  input  logic         div_run,
  input  logic [16:0]  lane_clk,
  input  logic [135:0] lane_q,
  output logic [16:0]  lane_div_rst_n,
  output logic [271:0] pairs,
  output logic [16:0]  lane_phase
);

  // one flop releases every lane divider
  logic div_release;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) div_release <= 1'b0;
    else        div_release <= div_run;
  end

  assign lane_div_rst_n = {17{div_release}};

  // lane fifos
  // Every write pointer leaves reset with div_release. The read pointers start once the
  // first lane has written, seen through a synchroniser, so each fifo is read one to two
  // core clocks behind its writes whatever the divider start phase. The written flags
  // only rise while the dividers run, so their OR is safe to synchronise. It rises after
  // the release and falls two core clocks after the next one, so it starts and stops the
  // reads alone, which keeps the release flop's reset net out of the pointers' logic.
  logic [135:0] read_data, older_data;
  logic [16:0]  written, write_phase;
  logic         any_written, reading;

  for (genvar p = 0; p < 17; p++) begin : lane
    rx_fifo fifo (
      .lane_clk    (lane_clk[p]),
      .write_rst_n (div_release),
      .write_data  (lane_q[8*p +: 8]),
      .clk_core    (clk_core),
      .read_rst_n  (rst_n),
      .reading     (reading),
      .read_data   (read_data[8*p +: 8]),
      .older_data  (older_data[8*p +: 8]),
      .written     (written[p]),
      .write_phase (write_phase[p])
    );
  end

  // lane clock activity, two flops a lane
  logic [16:0] phase_meta;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      phase_meta <= '0;
      lane_phase <= '0;
    end else begin
      phase_meta <= write_phase;
      lane_phase <= phase_meta;
    end
  end

  sync_bit start_sync (.clk(clk_core), .rst_n(rst_n), .d(|written), .q(any_written));

  assign reading = any_written;

  // byte pairs, older byte low
  // Only the older byte is held. clk_word takes the pair straight from the fifo read on
  // every second clk_core edge, which lies on its own rising edge.
  logic [135:0] older;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) older <= '0;
    else        older <= older_data;
  end

  for (genvar p = 0; p < 17; p++) begin : pair
    assign pairs[16*p +: 16] = {read_data[8*p +: 8], older[8*p +: 8]};
  end

endmodule
