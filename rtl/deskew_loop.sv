module deskew_loop import golane_pkg::*; (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 restart,
  input  logic                 data_rate,
  input  logic                 force_step,
  input  logic                 force_down,
  input  logic                 sign_valid,
  input  logic                 sign,
  input  logic                 active,
  input  logic [CODE_BITS-1:0] code,
  output logic                 step_up,
  output logic                 step_down,
  output logic                 locked,
  output logic [CODE_BITS-1:0] lock_code,
  output logic                 agree,
  output logic                 past_end
);

  // Signs are dropped for 8 cycles after a step, because a sign that arrives sooner can still
  // judge bytes sampled at the old code.
  localparam logic [3:0] BLANK_CYCLES   = 4'd8;
  localparam logic [5:0] SPACING_CYCLES = 6'd32;  // 16 words between data-mode steps

  logic [3:0]           blank_q;
  logic [2:0]           votes_q;
  logic [3:0]           late_q, late_total;
  logic                 pending_q, pending_down_q;
  logic [5:0]           since_q;
  logic [1:0]           steps_q;
  logic [2:0]           history_q;
  logic [3:0]           history_next;
  logic                 locked_q;
  logic [CODE_BITS-1:0] lock_code_q;
  logic                 step_up_q, step_down_q, agree_q, past_end_q;
  logic                 count, vote_done, vote_down, vote_up, agreeing, agreed_q;
  logic                 allowed, blocked;

  // counted signs
  // A word without an accepted transition leaves the pump's charge at the comparator's own
  // offset, so its sign says nothing about the phase.
  assign count      = run && blank_q == '0 && !pending_q && sign_valid && active;
  assign late_total = late_q + {3'd0, sign};
  assign vote_done  = count && votes_q == 3'd7;
  assign vote_down  = late_total >= 4'd5;
  assign vote_up    = late_total <= 4'd3;
  assign agreeing   = force_down ? vote_down : vote_up;

  // step now
  assign allowed = pending_q && (!data_rate || since_q >= SPACING_CYCLES);
  assign blocked = pending_down_q ? (code == '0) : (code == CODE_MAX);

  // three reversals in the last four steps
  assign history_next = {history_q, pending_down_q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      blank_q        <= '0;
      votes_q        <= '0;
      late_q         <= '0;
      pending_q      <= 1'b0;
      pending_down_q <= 1'b0;
      since_q        <= SPACING_CYCLES;
      steps_q        <= '0;
      history_q      <= '0;
      locked_q       <= 1'b0;
      lock_code_q    <= '0;
      step_up_q      <= 1'b0;
      step_down_q    <= 1'b0;
      agree_q        <= 1'b0;
      agreed_q       <= 1'b0;
      past_end_q     <= 1'b0;
    end else begin
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
      agree_q     <= 1'b0;
      past_end_q  <= 1'b0;
      if (since_q != 6'h3f) begin
        since_q <= since_q + 6'd1;
      end
      if (blank_q != '0) begin
        blank_q <= blank_q - 4'd1;
      end

      if (restart) begin
        blank_q   <= BLANK_CYCLES;
        votes_q   <= '0;
        late_q    <= '0;
        pending_q <= 1'b0;
        agreed_q  <= 1'b0;
        steps_q   <= '0;
        history_q <= '0;
        locked_q  <= 1'b0;
      end else if (run) begin
        // vote of 8
        if (count) begin
          votes_q <= votes_q + 3'd1;
          late_q  <= vote_done ? 4'd0 : late_total;
        end

        // two agreeing forced votes in a row, so that one noisy vote near the lock code
        // cannot end the forced walk
        if (vote_done && force_step) begin
          pending_q      <= 1'b1;
          pending_down_q <= force_down;
          agree_q        <= agreeing && agreed_q;
          agreed_q       <= agreeing;
        end else if (vote_done && (vote_down || vote_up)) begin
          pending_q      <= 1'b1;
          pending_down_q <= vote_down;
        end

        // step
        if (allowed) begin
          pending_q <= 1'b0;
          since_q   <= 6'd1;
          blank_q   <= BLANK_CYCLES;
          if (blocked) begin
            past_end_q <= 1'b1;
          end else begin
            step_up_q   <= !pending_down_q;
            step_down_q <= pending_down_q;
            history_q   <= history_next[2:0];
            if (steps_q != 2'd3) begin
              steps_q <= steps_q + 2'd1;
            end
            if (!locked_q && steps_q == 2'd3
                && (history_next[0] != history_next[1])
                && (history_next[1] != history_next[2])
                && (history_next[2] != history_next[3])) begin
              locked_q    <= 1'b1;
              lock_code_q <= pending_down_q ? code - 1'b1 : code;
            end
          end
        end
      end
    end
  end

  assign step_up   = step_up_q;
  assign step_down = step_down_q;
  assign locked    = locked_q;
  assign lock_code = lock_code_q;
  assign agree     = agree_q;
  assign past_end  = past_end_q;

endmodule
