`timescale 1ns/1ps

module cross_bus #(
  parameter int WIDTH = 16,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  // two-phase toggle handshake; hold only changes after the target has copied it
  // The target leaves reset waiting for an acknowledge, so it never copies hold before
  // the first load, and hold needs no reset.
  logic             request, request_seen, acknowledge, acknowledge_seen;
  logic [WIDTH-1:0] hold;

  sync_bit request_sync (
    .clk(source_clk), .rst_n(source_rst_n), .d(request), .q(request_seen)
  );

  always_ff @(posedge source_clk) begin
    if (request_seen != acknowledge) hold <= source_data;
  end

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n)                   acknowledge <= 1'b0;
    else if (request_seen != acknowledge) acknowledge <= request_seen;
  end

  sync_bit acknowledge_sync (
    .clk(target_clk), .rst_n(target_rst_n), .d(acknowledge), .q(acknowledge_seen)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      request     <= 1'b1;
      target_data <= RESET;
    end else if (acknowledge_seen == request) begin
      target_data <= hold;
      request     <= !request;
    end
  end

endmodule
