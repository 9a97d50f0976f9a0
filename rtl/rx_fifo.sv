`timescale 1ns/1ps

module rx_fifo (
  input  logic       lane_clk,
  input  logic       write_rst_n,
  input  logic [7:0] write_data,
  input  logic       clk_core,
  input  logic       read_rst_n,
  input  logic       reading,
  output logic [7:0] read_data,
  output logic [7:0] older_data,
  output logic       written,
  output logic       write_phase
);

  // entries need no reset, because the read pointer only reaches an entry after it was written
  logic [7:0] entry [4];
  logic [1:0] write_ptr;

  always_ff @(posedge lane_clk) begin
    if (write_rst_n) entry[write_ptr] <= write_data;
  end

  always_ff @(posedge lane_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_ptr <= '0;
      written   <= 1'b0;
    end else begin
      write_ptr <= write_ptr + 1'b1;
      written   <= 1'b1;
    end
  end

  // own read pointers
  // Every fifo's pointers start on the same core clock, so all lanes keep one byte
  // latency. One pointer serves the word clock's read and a copy the older byte's, so
  // the hold delay that the word clock's capture needs stays off the older byte's path,
  // which has a clk_core period.
  logic [1:0] read_ptr, older_ptr;

  always_ff @(posedge clk_core or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_ptr  <= '0;
      older_ptr <= '0;
    end else if (!reading) begin
      read_ptr  <= '0;
      older_ptr <= '0;
    end else begin
      read_ptr  <= read_ptr + 1'b1;
      older_ptr <= older_ptr + 1'b1;
    end
  end

  assign read_data  = entry[read_ptr];
  assign older_data = entry[older_ptr];

  // toggles every second lane clock, so the core domain can see that the lane clock runs
  assign write_phase = write_ptr[1];

endmodule
