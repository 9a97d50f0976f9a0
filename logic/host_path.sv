`timescale 1ns/1ps

module host_path (
  input rx_word,
  input host_word,
  input host_req,
  input [7:0] host_addr,
  input [15:0] host_wdata,
  input [31:0] latency,
  input [1:0] mode,
  output reg host_ack,
  output reg [7:0] addr,
  output reg [15:0] wdata,
  output reg we,
  output reg shift,
  output reg [4:0] shift_lane,
  output integer requests,
  output integer writes,
  output reg [1:0] txmode,
  output reg [6:0] remap
);

  localparam [1:0] NORMAL = 2'd0;
  localparam [1:0] SILENT = 2'd1;
  localparam [1:0] SHIFTING = 2'd2;
  localparam [1:0] DROPPING = 2'd3;
  localparam [7:0] TXMODE = 8'h00;
  localparam [7:0] REMAP = 8'h01;

  reg [7:0] held_addr;
  reg [15:0] held_wdata;
  integer wait_words;

  initial begin
    host_ack = 1'b0;
    addr = 8'd0;
    wdata = 16'd0;
    we = 1'b0;
    shift = 1'b0;
    shift_lane = 5'd0;
    requests = 0;
    writes = 0;
    txmode = 2'd0;
    remap = 7'd0;
  end

  always begin
    @(posedge rx_word);
    if (host_req === 1'b1) begin
      held_addr = host_addr;
      held_wdata = host_wdata;
      requests = requests + 1;
      for (wait_words = 0; wait_words < latency; wait_words = wait_words + 1)
        @(posedge rx_word);

      if (mode == SILENT) begin
        while (host_req === 1'b1)
          @(posedge rx_word);
      end else begin
        // a shifting host moves every lane above the failed one up by one
        if (held_addr == REMAP && mode == SHIFTING) begin
          shift = held_wdata[5];
          shift_lane = held_wdata[4:0];
        end else if (!(held_addr == REMAP && mode == DROPPING)) begin
          @(negedge host_word);
          addr = held_addr;
          wdata = held_wdata;
          we = 1'b1;
          @(negedge host_word);
          we = 1'b0;
          writes = writes + 1;
          if (held_addr == TXMODE)
            txmode = held_wdata[1:0];
          if (held_addr == REMAP)
            remap = held_wdata[6:0];
        end
        @(negedge rx_word);
        host_ack = 1'b1;
        @(negedge rx_word);
        host_ack = 1'b0;
      end
    end
  end

endmodule
