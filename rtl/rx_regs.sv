`timescale 1ns/1ps

module rx_regs #(
  parameter logic [320:0] STATUS_RESET = '0,
  parameter int WAIT_LIMIT     = 102,
  parameter int WAIT_EDGES     = 8,
  parameter int WATCHDOG_LIMIT = 16
) (
  input  logic         refclk,
  input  logic         rst_n,
  input  logic         clock_flag,
  input  logic [320:0] status,
  input  logic         status_valid,
  input  logic [15:0]  count_low,
  input  logic [15:0]  count_high,
  input  logic [7:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         we,
  input  logic         re,
  output logic [15:0]  rdata,
  output logic         wait_level,
  output logic         run_level,
  output logic         clock_failed,
  output logic [5:0]   min_run
);

  // clock watchdog on the word clock over 8
  logic flag_seen, flag_last, flag_edge;

  sync_bit flag_sync (.clk(refclk), .rst_n(rst_n), .d(clock_flag), .q(flag_seen));

  assign flag_edge = flag_seen != flag_last;

  typedef enum logic [1:0] {START, WAITING, RUNNING, CLOCK_FAILED} phase_t;
  phase_t     phase;
  logic [7:0] timer;
  logic [3:0] edges;
  logic [15:0] min_run_word, control;
  logic       start;

  assign start      = we && addr == 8'h04 && wdata[0];
  assign min_run    = |min_run_word[15:6] ? 6'd63 : min_run_word[5:0];

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= START;
      timer        <= '0;
      edges        <= '0;
      flag_last    <= 1'b0;
      min_run_word <= 16'd4;
      control      <= '0;
      clock_failed <= 1'b0;
    end else begin
      flag_last <= flag_seen;
      if (we && addr == 8'h04) control <= wdata;
      if (we && addr == 8'h05) min_run_word <= wdata;

      // clock_failed resets the forwarded clock's domains, so it has a flop of its own
      // rather than a decode of phase, which can glitch between two states
      if (start) begin
        phase        <= START;
        clock_failed <= 1'b0;
      end else begin
        case (phase)
          START: begin
            timer <= '0;
            edges <= '0;
            phase <= WAITING;
          end

          WAITING: begin
            timer <= timer + 1'b1;
            if (flag_edge) edges <= edges + 1'b1;
            if (edges == WAIT_EDGES) begin
              timer <= '0;
              phase <= RUNNING;
            end else if (timer == WAIT_LIMIT) begin
              phase        <= CLOCK_FAILED;
              clock_failed <= 1'b1;
            end
          end

          RUNNING: begin
            timer <= flag_edge ? '0 : timer + 1'b1;
            if (timer == WATCHDOG_LIMIT) begin
              phase        <= CLOCK_FAILED;
              clock_failed <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // levels to the word domain, from flops so that no step of phase can glitch them
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      wait_level <= 1'b0;
      run_level  <= 1'b0;
    end else begin
      wait_level <= phase == WAITING;
      run_level  <= phase == RUNNING;
    end
  end

  // register reads
  // The status copy has no reset, so until its first handshake every word-domain
  // register reads the value it has as the sequencer leaves reset (STATUS_RESET).
  function automatic logic [15:0] read_register(input logic [7:0] address, input logic [320:0] word);
    logic [3:0]  state;
    logic [9:0]  cause;
    logic [2:0]  slip;
    logic [1:0]  slip_code;
    logic [11:0] field;
    logic [4:0]  lane;

    state = phase == WAITING ? 4'd1 : phase == CLOCK_FAILED ? 4'd10 :
            phase == RUNNING ? word[3:0] : 4'd0;
    cause = {word[320], word[314], word[11:4]} | {9'b0, phase == CLOCK_FAILED};

    // lane p: [4:0] code, [6:5] slip code (0: 0, 1: +1, 2: -1, 3: beyond one UI), [11:8] cause
    lane      = address[6] || (address[5] && !address[4]) ? 5'd16 : 5'(address[3:0]);
    slip      = word[115 + 12*lane +: 3];
    slip_code = slip == 3'd0 ? 2'd0 : slip == 3'd1 ? 2'd1 : slip == 3'd7 ? 2'd2 : 2'd3;
    field     = {word[118 + 12*lane +: 4], 1'b0, slip_code, word[110 + 12*lane +: 5]};

    case (address)
      8'h00: return {12'b0, state};
      8'h01: return {6'b0, cause};
      8'h02: return word[27:12];
      8'h03: return {15'b0, word[28]};
      8'h04: return control;
      8'h05: return min_run_word;
      8'h06: return {9'b0, word[35:29]};
      8'h07: return word[51:36];
      8'h08: return {12'b0, word[55:52]};
      8'h09: return word[71:56];
      8'h0A: return word[87:72];
      8'h0B: return {11'b0, word[319:315]};
      8'h21: return {10'b0, word[93:88]};
      8'h22: return word[109:94];
      8'h23: return count_low;
      8'h24: return count_high;
      8'h10, 8'h11, 8'h12, 8'h13, 8'h14, 8'h15, 8'h16, 8'h17, 8'h18, 8'h19, 8'h1A, 8'h1B,
      8'h1C, 8'h1D, 8'h1E, 8'h1F, 8'h20: return {4'b0, field};
      8'h30, 8'h31, 8'h32, 8'h33, 8'h34, 8'h35, 8'h36, 8'h37, 8'h38, 8'h39, 8'h3A, 8'h3B,
      8'h3C, 8'h3D, 8'h3E, 8'h3F, 8'h40: return {{13{slip[2]}}, slip};
      default: return '0;
    endcase
  endfunction

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)  rdata <= '0;
    else if (re) rdata <= status_valid ? read_register(addr, status) : read_register(addr, STATUS_RESET);
  end

endmodule
