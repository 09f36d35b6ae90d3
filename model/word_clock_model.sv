`timescale 1ps/1fs

module word_clock_model
  import model_params::*;
  import case_params::*;
(
  output logic clk_word
);

  // Delays come from the parameter folder, so Verilator cannot tell that they are positive;
  // the check stands in for its warning. Times are rounded to the femtosecond.
  task automatic wait_until(input real time_ps);
    if (time_ps < $realtime - 0.001) $fatal(1, "model: event at %0.3f ps is already past at %0.3f ps", time_ps, $realtime);
    // verilator lint_off ZERODLY
    if (time_ps > $realtime) #(time_ps - $realtime);
    // verilator lint_on ZERODLY
  endtask

  // clock receiver output divided by 8, rising on forwarded edge word_phase + 8k
  initial begin
    real rise_ps;
    clk_word = 1'b0;
    #(FIRST_EDGE_PS);
    for (int edge_index = word_phase; ; edge_index += 8) begin
      rise_ps = FIRST_EDGE_PS + 2.0 * real'(edge_index) * ui_ps + flight_ps;
      wait_until(rise_ps);
      clk_word = 1'b1;
      wait_until(rise_ps + 8.0 * ui_ps);
      clk_word = 1'b0;
    end
  end

endmodule
