`timescale 1ps/1ps

module lane_model #(
  parameter integer INDEX = 0
) (
  input host_ser,
  input [31:0] host_edges,
  input [7:0] tx_byte,
  input pad_clk,
  input [31:0] pad_index,
  input div_rst_n,
  input [4:0] code,
  input [1023:0] cold_fs,
  input [1023:0] hot_fs,
  input [31:0] drift_ppm,
  input [31:0] ui_fs,
  input signed [31:0] data_fs,
  input signed [31:0] odd_fs,
  input signed [31:0] skew_fs,
  input [31:0] low_ppm,
  input [31:0] high_ppm,
  input stuck_low,
  input stuck_high,
  input dead,
  input [3:0] start_phase,
  output reg lane_clk,
  output reg [7:0] lane_q,
  output integer outside
);

  localparam integer DEPTH = 128;

  reg [7:0] sent [0:DEPTH-1];
  reg [33:0] sample;
  reg [7:0] gather;
  reg [31:0] noise;
  reg started;
  integer count;
  integer slot;
  real delay;
  real drift;
  real ui;
  real even;
  real odd;
  reg [4:0] held_code;
  reg [31:0] held_drift;
  integer even_whole;
  integer odd_whole;
  integer bit_number;
  integer delay_ps;
  reg even_right;
  reg odd_right;
  reg even_bit;
  reg odd_bit;

  initial begin
    lane_clk = 1'b0;
    lane_q = 8'd0;
    gather = 8'd0;
    started = 1'b0;
    count = 0;
    outside = 0;
    noise = 32'h2545F491 ^ (32'd7919 * (INDEX + 1));
  end

  // xorshift32
  function next_noise(input dummy);
    begin
      noise = noise ^ (noise << 13);
      noise = noise ^ (noise >> 17);
      noise = noise ^ (noise << 5);
      next_noise = noise[0];
    end
  endfunction

  // byte k leaves after host bit clock edge 4k
  always @(negedge host_ser)
    sent[(host_edges >> 2) & (DEPTH - 1)] = tx_byte;

  // both slicers at each forwarded clock edge, delivered after the clock path.  The phase is
  // worked out again only when the code or the drift moves, because Icarus spends most of
  // the lane's time on real arithmetic and system calls.
  always @(posedge pad_clk) begin
    if (code !== held_code || drift_ppm !== held_drift) begin
      held_code = code;
      held_drift = drift_ppm;
      drift = drift_ppm * 1.0e-6;
      delay = (1.0 - drift) * cold_fs[32*code +: 32] + drift * hot_fs[32*code +: 32];
      ui = ui_fs;
      even = (delay + skew_fs - data_fs) / ui;
      odd = even + odd_fs / ui;
      even_whole = $rtoi(even);
      if (even_whole > even)
        even_whole = even_whole - 1;
      odd_whole = $rtoi(odd);
      if (odd_whole > odd)
        odd_whole = odd_whole - 1;
      even_right = (even - even_whole) * 1.0e6 > low_ppm && (even - even_whole) * 1.0e6 < high_ppm;
      odd_right = (odd - odd_whole) * 1.0e6 > low_ppm && (odd - odd_whole) * 1.0e6 < high_ppm;
      delay_ps = $rtoi(delay / 1000.0 + 0.5);
    end
    if ((^code) !== 1'bx) begin
      bit_number = 2 * pad_index + even_whole;
      even_bit = sent[(bit_number >> 3) & (DEPTH - 1)][bit_number & 7];
      bit_number = 2 * pad_index + odd_whole;
      odd_bit = sent[(bit_number >> 3) & (DEPTH - 1)][bit_number & 7];
      if (div_rst_n === 1'b1 && !dead && !stuck_low && !stuck_high && !(even_right && odd_right))
        outside = outside + 1;
      if (dead || !even_right)
        even_bit = next_noise(1'b0);
      if (dead || !odd_right)
        odd_bit = next_noise(1'b0);
      if (stuck_low)
        {odd_bit, even_bit} = 2'b00;
      if (stuck_high)
        {odd_bit, even_bit} = 2'b11;
      sample <= #(delay_ps) {pad_index, odd_bit, even_bit};
    end
  end

  // rxdiv and the demux pair
  always @(sample) begin
    if (div_rst_n !== 1'b1) begin
      started = 1'b0;
      lane_clk <= 1'b0;
    end else begin
      if (!started) begin
        started = 1'b1;
        count = -start_phase;
      end
      if (count >= 0) begin
        slot = count % 4;
        gather[2*slot] = sample[0];
        gather[2*slot+1] = sample[1];
        if (slot == 1)
          lane_clk <= 1'b1;
        if (slot == 3) begin
          lane_q <= gather;
          lane_clk <= 1'b0;
        end
      end
      count = count + 1;
    end
  end

endmodule
