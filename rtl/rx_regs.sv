`timescale 1ns/1ps

module rx_regs #(
  parameter int WAIT_LIMIT     = 102,
  parameter int WAIT_EDGES     = 8,
  parameter int WATCHDOG_LIMIT = 16
) (
  input  logic         refclk,
  input  logic         rst_n,
  input  logic         clock_flag,
  input  logic [320:0] status,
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
  logic [3:0]  state;
  logic [9:0]  cause;
  logic [16:0] failed;
  logic [6:0]  spare;
  logic [15:0] bringup_words, track_count, recentred, lsb;
  logic [3:0]  align;
  logic [5:0]  ui_codes;

  assign state         = phase == WAITING ? 4'd1 : phase == CLOCK_FAILED ? 4'd10 :
                         phase == RUNNING ? status[3:0] : 4'd0;
  assign cause         = {status[320], status[314], status[11:4]} | {9'b0, phase == CLOCK_FAILED};
  assign failed        = status[28:12];
  assign spare         = status[35:29];
  assign bringup_words = status[51:36];
  assign align         = status[55:52];
  assign track_count   = status[71:56];
  assign recentred     = status[87:72];
  assign ui_codes      = status[93:88];
  assign lsb           = status[109:94];

  // lane p: [4:0] code, [6:5] slip code (0: 0, 1: +1, 2: -1, 3: beyond one UI), [11:8] cause
  logic [11:0] lane_field [17];
  logic [2:0]  lane_slip [17];

  for (genvar p = 0; p < 17; p++) begin : lane
    logic [1:0] slip_code;

    assign lane_slip[p]  = status[115 + 12*p +: 3];
    assign slip_code     = lane_slip[p] == 3'd0 ? 2'd0 : lane_slip[p] == 3'd1 ? 2'd1 :
                           lane_slip[p] == 3'd7 ? 2'd2 : 2'd3;
    assign lane_field[p] = {status[118 + 12*p +: 4], 1'b0, slip_code, status[110 + 12*p +: 5]};
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else if (re) begin
      rdata <= '0;
      case (addr)
        8'h00: rdata <= {12'b0, state};
        8'h01: rdata <= {6'b0, cause};
        8'h02: rdata <= failed[15:0];
        8'h03: rdata <= {15'b0, failed[16]};
        8'h04: rdata <= control;
        8'h05: rdata <= min_run_word;
        8'h06: rdata <= {9'b0, spare};
        8'h07: rdata <= bringup_words;
        8'h08: rdata <= {12'b0, align};
        8'h09: rdata <= track_count;
        8'h0A: rdata <= recentred;
        8'h0B: rdata <= {11'b0, status[319:315]};
        8'h21: rdata <= {10'b0, ui_codes};
        8'h22: rdata <= lsb;
        8'h23: rdata <= count_low;
        8'h24: rdata <= count_high;
        8'h10: rdata <= {4'b0, lane_field[0]};
        8'h11: rdata <= {4'b0, lane_field[1]};
        8'h12: rdata <= {4'b0, lane_field[2]};
        8'h13: rdata <= {4'b0, lane_field[3]};
        8'h14: rdata <= {4'b0, lane_field[4]};
        8'h15: rdata <= {4'b0, lane_field[5]};
        8'h16: rdata <= {4'b0, lane_field[6]};
        8'h17: rdata <= {4'b0, lane_field[7]};
        8'h18: rdata <= {4'b0, lane_field[8]};
        8'h19: rdata <= {4'b0, lane_field[9]};
        8'h1A: rdata <= {4'b0, lane_field[10]};
        8'h1B: rdata <= {4'b0, lane_field[11]};
        8'h1C: rdata <= {4'b0, lane_field[12]};
        8'h1D: rdata <= {4'b0, lane_field[13]};
        8'h1E: rdata <= {4'b0, lane_field[14]};
        8'h1F: rdata <= {4'b0, lane_field[15]};
        8'h20: rdata <= {4'b0, lane_field[16]};
        8'h30: rdata <= {{13{lane_slip[0][2]}}, lane_slip[0]};
        8'h31: rdata <= {{13{lane_slip[1][2]}}, lane_slip[1]};
        8'h32: rdata <= {{13{lane_slip[2][2]}}, lane_slip[2]};
        8'h33: rdata <= {{13{lane_slip[3][2]}}, lane_slip[3]};
        8'h34: rdata <= {{13{lane_slip[4][2]}}, lane_slip[4]};
        8'h35: rdata <= {{13{lane_slip[5][2]}}, lane_slip[5]};
        8'h36: rdata <= {{13{lane_slip[6][2]}}, lane_slip[6]};
        8'h37: rdata <= {{13{lane_slip[7][2]}}, lane_slip[7]};
        8'h38: rdata <= {{13{lane_slip[8][2]}}, lane_slip[8]};
        8'h39: rdata <= {{13{lane_slip[9][2]}}, lane_slip[9]};
        8'h3A: rdata <= {{13{lane_slip[10][2]}}, lane_slip[10]};
        8'h3B: rdata <= {{13{lane_slip[11][2]}}, lane_slip[11]};
        8'h3C: rdata <= {{13{lane_slip[12][2]}}, lane_slip[12]};
        8'h3D: rdata <= {{13{lane_slip[13][2]}}, lane_slip[13]};
        8'h3E: rdata <= {{13{lane_slip[14][2]}}, lane_slip[14]};
        8'h3F: rdata <= {{13{lane_slip[15][2]}}, lane_slip[15]};
        8'h40: rdata <= {{13{lane_slip[16][2]}}, lane_slip[16]};
        default: ;
      endcase
    end
  end

endmodule
