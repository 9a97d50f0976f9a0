`timescale 1ns/1ps

module rx_host #(
  parameter int SETTLE  = 8,
  parameter int TIMEOUT = 512
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start,
  input  logic [7:0]  address,
  input  logic [15:0] value,
  output logic        host_req,
  output logic [7:0]  host_addr,
  output logic [15:0] host_wdata,
  input  logic        host_ack,
  output logic        done,
  output logic        timeout
);

  logic [9:0] count;
  logic       settling;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      host_req   <= 1'b0;
      host_addr  <= '0;
      host_wdata <= '0;
      count      <= '0;
      settling   <= 1'b0;
      done       <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      done    <= 1'b0;
      timeout <= 1'b0;
      count   <= count + 1'b1;
      if (abort) begin
        host_req <= 1'b0;
        settling <= 1'b0;
      end else if (start) begin
        host_req   <= 1'b1;
        host_addr  <= address;
        host_wdata <= value;
        count      <= '0;
      end else if (host_req) begin
        if (host_ack) begin
          host_req <= 1'b0;
          settling <= 1'b1;
          count    <= '0;
        end else if (count == TIMEOUT - 1) begin
          host_req <= 1'b0;
          timeout  <= 1'b1;
        end
      end else if (settling && count == SETTLE - 1) begin
        settling <= 1'b0;
        done     <= 1'b1;
      end
    end
  end

endmodule
