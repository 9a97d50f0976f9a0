`timescale 1ns/1ps

module rx_fifo (
  input  logic       lane_clk,
  input  logic       write_rst_n,
  input  logic [7:0] write_data,
  input  logic [1:0] read_ptr,
  output logic [7:0] read_data,
  output logic       written,
  output logic       write_phase
);

  logic [7:0] entry [4];
  logic [1:0] write_ptr;

  always_ff @(posedge lane_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      for (int i = 0; i < 4; i++) entry[i] <= '0;
      write_ptr <= '0;
      written   <= 1'b0;
    end else begin
      entry[write_ptr] <= write_data;
      write_ptr <= write_ptr + 1'b1;
      written   <= 1'b1;
    end
  end

  assign read_data = entry[read_ptr];

  // toggles every second lane clock, so the core domain can see that the lane clock runs
  assign write_phase = write_ptr[1];

endmodule
