`timescale 1ns/1ps

module rx_ring #(
  parameter int WINDOW  = 200,
  parameter int SETTLE  = 16,
  parameter int TIMEOUT = 32
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        por_n,
  input  logic        ring_clk,
  input  logic        measure,
  output logic        ring_en,
  output logic [4:0]  ring_code,
  output logic [15:0] count_low,
  output logic [15:0] count_high,
  output logic        done
);

  // counter on the ring's own divided clock
  logic        ring_rst_n, snap_request, snap_seen, snap_taken;
  logic [15:0] ring_count, ring_hold;

  reset_sync ring_reset (.clk(ring_clk), .arst_n(por_n), .rst_n(ring_rst_n));

  sync_bit snap_sync (.clk(ring_clk), .rst_n(ring_rst_n), .d(snap_request), .q(snap_seen));

  always_ff @(posedge ring_clk or negedge ring_rst_n) begin
    if (!ring_rst_n) begin
      ring_count <= '0;
      snap_taken <= 1'b0;
    end else begin
      ring_count <= ring_count + 1'b1;
      if (snap_seen != snap_taken) snap_taken <= snap_seen;
    end
  end

  // read only after the answer toggle, so the hold needs no reset
  always_ff @(posedge ring_clk) begin
    if (snap_seen != snap_taken) ring_hold <= ring_count;
  end

  // refclk side
  // The hold is still for at least a refclk cycle when the answer toggle is seen, so the
  // count taken then is a cycle old.
  logic snap_answer, measure_seen, measure_taken;

  sync_bit answer_sync (.clk(refclk), .rst_n(rst_n), .d(snap_taken), .q(snap_answer));
  sync_bit measure_sync (.clk(refclk), .rst_n(rst_n), .d(measure), .q(measure_seen));

  typedef enum logic [2:0] {IDLE, SETTLING, FIRST, WINDOWING, SECOND} phase_t;
  phase_t      phase;
  logic [7:0]  timer;
  logic [15:0] first, span;
  logic        first_valid, at_high;

  always_ff @(posedge refclk) span <= ring_hold - first;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      timer         <= '0;
      first         <= '0;
      first_valid   <= 1'b0;
      at_high       <= 1'b0;
      measure_taken <= 1'b0;
      snap_request  <= 1'b0;
      ring_en       <= 1'b0;
      ring_code     <= '0;
      count_low     <= '0;
      count_high    <= '0;
      done          <= 1'b0;
    end else begin
      timer <= timer + 1'b1;
      case (phase)
        // a request that comes while counting is served next
        IDLE: begin
          if (measure_seen != measure_taken) begin
            measure_taken <= measure_seen;
            ring_en       <= 1'b1;
            ring_code     <= 5'd0;
            at_high       <= 1'b0;
            timer         <= '0;
            phase         <= SETTLING;
          end
        end

        SETTLING: begin
          if (timer == SETTLE) begin
            snap_request <= !snap_request;
            first_valid  <= 1'b0;
            timer        <= '0;
            phase        <= FIRST;
          end
        end

        // the second snapshot is asked for exactly WINDOW refclk cycles after the first
        FIRST, WINDOWING: begin
          if (phase == FIRST && snap_answer == snap_request) begin
            first       <= ring_hold;
            first_valid <= 1'b1;
            phase       <= WINDOWING;
          end
          if (timer == WINDOW - 1) begin
            snap_request <= !snap_request;
            timer        <= '0;
            phase        <= SECOND;
          end
        end

        SECOND: begin
          if (snap_answer == snap_request || timer == TIMEOUT) begin
            if (at_high) begin
              count_high <= (first_valid && snap_answer == snap_request) ? span : '0;
              ring_en    <= 1'b0;
              ring_code  <= 5'd0;
              done       <= !done;
              phase      <= IDLE;
            end else begin
              count_low <= (first_valid && snap_answer == snap_request) ? span : '0;
              ring_code <= 5'd31;
              at_high   <= 1'b1;
              timer     <= '0;
              phase     <= SETTLING;
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
