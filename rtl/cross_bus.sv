`timescale 1ns/1ps

module cross_bus #(
  parameter int WIDTH = 16,
  parameter logic [WIDTH-1:0] RESET = '0,
  // without a reset the copy reads unknown until target_valid rises, and the target
  // must stand in its own reset values until then
  parameter bit RESET_TARGET = 1'b1
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data,
  output logic             target_valid
);

  // two-phase toggle handshake; hold only changes after the target has copied it
  // The target leaves reset waiting for an acknowledge, so it never copies hold before
  // the first load, and hold needs no reset.
  logic             request, request_seen, acknowledge, acknowledge_seen, copy;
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

  assign copy = acknowledge_seen == request;

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      request      <= 1'b1;
      target_valid <= 1'b0;
    end else if (copy) begin
      request      <= !request;
      target_valid <= 1'b1;
    end
  end

  if (RESET_TARGET) begin : reset_copy
    always_ff @(posedge target_clk or negedge target_rst_n) begin
      if (!target_rst_n) target_data <= RESET;
      else if (copy)     target_data <= hold;
    end
  end else begin : plain_copy
    always_ff @(posedge target_clk) begin
      if (copy) target_data <= hold;
    end
  end

endmodule
