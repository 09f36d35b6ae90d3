module margin_scan import golane_pkg::*; (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 stop,
  input  logic [CODE_BITS-1:0] code,
  input  logic [15:0]          check_errors,
  output logic                 check_restart,
  output logic                 check_valid,
  output logic                 step_up,
  output logic                 step_down,
  output logic                 done,
  output logic [CODE_BITS-1:0] pass_low,
  output logic [CODE_BITS-1:0] pass_high
);

  localparam logic [5:0] SETTLE_CYCLES = 6'd8;   // 4 words
  localparam logic [5:0] CHECK_CYCLES  = 6'd32;  // 16 words
  localparam logic [5:0] COUNT_CYCLES  = 6'd3;   // checker pipeline

  typedef enum logic [2:0] {
    SCAN_IDLE,
    SCAN_STEP,
    SCAN_SETTLE,
    SCAN_CHECK,
    SCAN_COUNT,
    SCAN_JUDGE,
    SCAN_RETURN
  } scan_state_e;

  scan_state_e          state_q;
  logic                 down_q;
  logic [5:0]           cycle_q;
  logic [CODE_BITS-1:0] center_q, pass_low_q, pass_high_q;
  logic                 step_up_q, step_down_q, restart_q, valid_q, done_q, pace_q;
  logic                 at_end;

  assign at_end = down_q ? (code == '0) : (code == CODE_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= SCAN_IDLE;
      down_q      <= 1'b0;
      cycle_q     <= '0;
      center_q    <= '0;
      pass_low_q  <= '0;
      pass_high_q <= '0;
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
      restart_q   <= 1'b0;
      valid_q     <= 1'b0;
      done_q      <= 1'b0;
      pace_q      <= 1'b0;
    end else begin
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
      restart_q   <= 1'b0;
      done_q      <= 1'b0;
      cycle_q     <= cycle_q + 6'd1;
      pace_q      <= !pace_q;

      if (stop) begin
        state_q <= SCAN_IDLE;
        valid_q <= 1'b0;
      end else if (start) begin
        state_q  <= SCAN_STEP;
        down_q   <= 1'b0;
        center_q <= code;
      end else begin
        case (state_q)
          // next code, or the end of the range counts as clean
          SCAN_STEP: begin
            cycle_q <= '0;
            if (at_end) begin
              if (down_q) begin
                pass_low_q <= code;
              end else begin
                pass_high_q <= code;
              end
              state_q <= SCAN_RETURN;
            end else begin
              step_up_q   <= !down_q;
              step_down_q <= down_q;
              state_q     <= SCAN_SETTLE;
            end
          end

          SCAN_SETTLE: begin
            if (cycle_q == SETTLE_CYCLES - 6'd1) begin
              cycle_q   <= '0;
              restart_q <= 1'b1;
              valid_q   <= 1'b1;
              state_q   <= SCAN_CHECK;
            end
          end

          SCAN_CHECK: begin
            if (cycle_q == CHECK_CYCLES - 6'd1) begin
              cycle_q <= '0;
              valid_q <= 1'b0;
              state_q <= SCAN_COUNT;
            end
          end

          SCAN_COUNT: begin
            if (cycle_q == COUNT_CYCLES - 6'd1) begin
              state_q <= SCAN_JUDGE;
            end
          end

          // the first code with an error ends the side
          SCAN_JUDGE: begin
            if (check_errors != '0) begin
              if (down_q) begin
                pass_low_q <= code + 1'b1;
              end else begin
                pass_high_q <= code - 1'b1;
              end
              state_q <= SCAN_RETURN;
            end else begin
              state_q <= SCAN_STEP;
            end
          end

          // back to the start one code a word, then the other side
          SCAN_RETURN: begin
            if (code == center_q) begin
              if (down_q) begin
                done_q  <= 1'b1;
                state_q <= SCAN_IDLE;
              end else begin
                down_q  <= 1'b1;
                state_q <= SCAN_STEP;
              end
            end else if (pace_q) begin
              step_up_q   <= code < center_q;
              step_down_q <= code > center_q;
            end
          end

          default: begin
            cycle_q <= '0;
          end
        endcase
      end
    end
  end

  assign check_restart = restart_q;
  assign check_valid   = valid_q;
  assign step_up       = step_up_q;
  assign step_down     = step_down_q;
  assign done          = done_q;
  assign pass_low      = pass_low_q;
  assign pass_high     = pass_high_q;

endmodule
