module tx_follower
  import golane_pkg::*;
#(
  // The follower cannot see the receiver's time-out scale, so by default it waits longer than
  // the longest receiver state at the largest scale (1536 word clocks times 2^15, twice over).
  parameter int unsigned TIMEOUT = 32'd100_663_296
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         frame,
  input  logic         hello,
  input  logic         state_valid,
  input  train_state_e state_in,
  output train_state_e state,
  output logic         following,
  output logic         timed_out,
  output logic         link_up
);

  train_state_e state_q, state_d;
  logic [26:0]  wait_q;
  logic         timed_out_q, expired;

  // requests other than HELLO are followed once a HELLO has started training
  assign following = state_q != ST_RESET && state_q != ST_FAILED;

  // every state but data mode and failed waits for the next frame
  assign expired = state_q != ST_DATA && state_q != ST_FAILED && !frame
                 && wait_q >= 27'(TIMEOUT - 1);

  // next state
  always_comb begin
    state_d = state_q;
    if (hello) begin
      state_d = ST_LINKUP;
    end else if (state_valid && following && state_in <= ST_FAILED) begin
      state_d = state_in;
    end else if (expired) begin
      state_d = ST_FAILED;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= ST_RESET;
      wait_q      <= '0;
      timed_out_q <= 1'b0;
    end else begin
      state_q <= state_d;

      // time-out, restarted by every frame
      if (frame || state_d != state_q) begin
        wait_q <= '0;
      end else if (!expired) begin
        wait_q <= wait_q + 27'd1;
      end

      if (hello) begin
        timed_out_q <= 1'b0;
      end else if (expired && state_d == ST_FAILED) begin
        timed_out_q <= 1'b1;
      end
    end
  end

  assign state     = state_q;
  assign timed_out = timed_out_q;
  assign link_up   = state_q == ST_DATA;

endmodule
