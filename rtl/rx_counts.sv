`timescale 1ns/1ps

module rx_counts (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [16:0]  failed,
  input  logic [15:0]  mark_hit,
  input  logic [16:0]  median_valid,
  input  logic [101:0] median_value,
  input  logic [5:0]   median_index,
  output logic         any_good,
  output logic [4:0]   first_good,
  output logic [3:0]   first_failed,
  output logic [4:0]   mapped_good,
  output logic [4:0]   failed_data,
  output logic [4:0]   mark_count,
  output logic         median_found,
  output logic         median_known,
  output logic [5:0]   median_at
);

  // The lane flags are registered before they are counted, so the counts read the lanes
  // as they were two words earlier, and failed_data three. The median takes two words
  // from an index: each lane's comparison, then whether half the counted lanes lie at or
  // below the index. The counted lanes do not change during a search.
  logic [16:0] failed_seen, below_lanes, valid_lanes;
  logic [4:0]  good, marked, below, total, lowest_good, half;
  logic [3:0]  lowest_failed;
  logic [5:0]  compared_at;

  always_comb begin
    good   = '0;
    marked = '0;
    below  = '0;
    total  = '0;
    for (int p = 0; p < 16; p++) begin
      if (!failed_seen[p]) good = good + 1'b1;
      if (!failed_seen[p] && mark_hit[p]) marked = marked + 1'b1;
    end
    for (int p = 0; p < 17; p++) begin
      if (valid_lanes[p]) total = total + 1'b1;
      if (below_lanes[p]) below = below + 1'b1;
    end
  end

  // lowest good lane, data lanes first
  always_comb begin
    lowest_good = 5'd16;
    for (int p = 15; p >= 0; p--)
      if (!failed_seen[p]) lowest_good = 5'(p);
    lowest_failed = '0;
    for (int p = 15; p >= 0; p--)
      if (failed_seen[p]) lowest_failed = 4'(p);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      failed_seen  <= '0;
      any_good     <= 1'b0;
      first_good   <= 5'd16;
      first_failed <= '0;
      mapped_good  <= '0;
      failed_data  <= '0;
      mark_count   <= '0;
      below_lanes  <= '0;
      valid_lanes  <= '0;
      compared_at  <= '0;
      median_found <= 1'b0;
      median_known <= 1'b0;
      half         <= '0;
      median_at    <= '0;
    end else begin
      failed_seen  <= failed;
      any_good     <= !(&failed_seen);
      first_good   <= lowest_good;
      first_failed <= lowest_failed;
      mapped_good  <= good;
      failed_data  <= 5'(16 - mapped_good);
      mark_count   <= marked;

      for (int p = 0; p < 17; p++)
        below_lanes[p] <= median_valid[p] && median_value[6*p +: 6] <= median_index;
      valid_lanes  <= median_valid;
      compared_at  <= median_index;
      half         <= 5'((total + 1) >> 1);
      median_found <= below >= half;
      median_known <= valid_lanes != 0;
      median_at    <= compared_at;
    end
  end

endmodule
