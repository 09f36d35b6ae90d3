module offset_calibration import golane_pkg::*; (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic [7:0] data,
  output logic       cal,
  output logic       done,
  output logic [4:0] trim_even,
  output logic [4:0] trim_odd,
  output logic       fail_even,
  output logic       fail_odd
);

  localparam int SETTLE_CYCLES  = 8;    // 4 words
  localparam int MEASURE_CYCLES = 128;  // 64 words, 512 decisions a sampler
  localparam logic [9:0] HALF   = 10'd256;

  typedef enum logic [1:0] {
    CAL_IDLE,
    CAL_SETTLE,
    CAL_MEASURE,
    CAL_DECIDE
  } cal_state_e;

  cal_state_e  state_q;
  logic [7:0]  cycle_q;
  logic [2:0]  bit_q;
  logic        last_q;
  logic [4:0]  result_even_q, result_odd_q;
  logic [4:0]  trim_even_q, trim_odd_q;
  logic [9:0]  ones_even_q, ones_odd_q;
  logic        fail_even_q, fail_odd_q, done_q;
  logic [4:0]  keep_even, keep_odd, next_bit;
  logic        high_even, high_odd;

  function automatic logic [9:0] ones(input logic [3:0] value);
    return 10'(value[0]) + 10'(value[1]) + 10'(value[2]) + 10'(value[3]);
  endfunction

  // a majority of ones: the threshold is still below zero, keep the bit
  assign high_even = ones_even_q > HALF;
  assign high_odd  = ones_odd_q > HALF;
  assign keep_even = high_even ? trim_even_q : result_even_q;
  assign keep_odd  = high_odd ? trim_odd_q : result_odd_q;
  assign next_bit  = 5'd1 << (bit_q - 3'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= CAL_IDLE;
      cycle_q       <= '0;
      bit_q         <= '0;
      last_q        <= 1'b0;
      result_even_q <= '0;
      result_odd_q  <= '0;
      trim_even_q   <= TRIM_MIDDLE;
      trim_odd_q    <= TRIM_MIDDLE;
      ones_even_q   <= '0;
      ones_odd_q    <= '0;
      fail_even_q   <= 1'b0;
      fail_odd_q    <= 1'b0;
      done_q        <= 1'b0;
    end else begin
      done_q <= 1'b0;

      if (stop) begin
        state_q <= CAL_IDLE;
      end else if (start) begin
        state_q       <= CAL_SETTLE;
        cycle_q       <= '0;
        bit_q         <= 3'd4;
        last_q        <= 1'b0;
        result_even_q <= '0;
        result_odd_q  <= '0;
        trim_even_q   <= TRIM_MIDDLE;
        trim_odd_q    <= TRIM_MIDDLE;
      end else begin
        case (state_q)
          CAL_SETTLE: begin
            cycle_q <= cycle_q + 8'd1;
            if (cycle_q == 8'(SETTLE_CYCLES - 1)) begin
              state_q     <= CAL_MEASURE;
              cycle_q     <= '0;
              ones_even_q <= '0;
              ones_odd_q  <= '0;
            end
          end

          CAL_MEASURE: begin
            cycle_q     <= cycle_q + 8'd1;
            ones_even_q <= ones_even_q + ones({data[6], data[4], data[2], data[0]});
            ones_odd_q  <= ones_odd_q + ones({data[7], data[5], data[3], data[1]});
            if (cycle_q == 8'(MEASURE_CYCLES - 1)) begin
              state_q <= CAL_DECIDE;
            end
          end

          CAL_DECIDE: begin
            cycle_q <= '0;
            if (last_q) begin
              // out of range: still below zero at the top, or above it at the bottom
              fail_even_q <= (trim_even_q == 5'd31 && high_even)
                          || (trim_even_q == 5'd0 && ones_even_q < HALF);
              fail_odd_q  <= (trim_odd_q == 5'd31 && high_odd)
                          || (trim_odd_q == 5'd0 && ones_odd_q < HALF);
              done_q      <= 1'b1;
              state_q     <= CAL_IDLE;
            end else if (bit_q == '0) begin
              result_even_q <= keep_even;
              result_odd_q  <= keep_odd;
              trim_even_q   <= keep_even;
              trim_odd_q    <= keep_odd;
              last_q        <= 1'b1;
              state_q       <= CAL_SETTLE;
            end else begin
              result_even_q <= keep_even;
              result_odd_q  <= keep_odd;
              trim_even_q   <= keep_even | next_bit;
              trim_odd_q    <= keep_odd | next_bit;
              bit_q         <= bit_q - 3'd1;
              state_q       <= CAL_SETTLE;
            end
          end

          default: begin
            cycle_q <= '0;
          end
        endcase
      end
    end
  end

  assign cal       = (state_q != CAL_IDLE);
  assign done      = done_q;
  assign trim_even = trim_even_q;
  assign trim_odd  = trim_odd_q;
  assign fail_even = fail_even_q;
  assign fail_odd  = fail_odd_q;

endmodule
