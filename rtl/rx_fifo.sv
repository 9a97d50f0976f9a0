`timescale 1ns/1ps

module rx_fifo (
  input  logic       lane_clk,
  input  logic       write_rst_n,
  input  logic [7:0] write_data,
  input  logic       clk_core,
  input  logic       read_rst_n,
  input  logic       reading,
  output logic [7:0] read_data,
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

  // own read pointer
  // Every fifo's pointer starts on the same core clock, so all lanes keep one byte
  // latency; one copy a fifo keeps each pointer's load to its own eight multiplexers.
  (* keep *) logic [1:0] read_ptr;

  always_ff @(posedge clk_core or negedge read_rst_n) begin
    if (!read_rst_n)   read_ptr <= '0;
    else if (!reading) read_ptr <= '0;
    else               read_ptr <= read_ptr + 1'b1;
  end

  assign read_data = entry[read_ptr];

  // toggles every second lane clock, so the core domain can see that the lane clock runs
  assign write_phase = write_ptr[1];

endmodule
