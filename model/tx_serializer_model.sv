`timescale 1ps/1fs

module tx_serializer_model
  import model_params::*;
  import case_params::*;
(
  input  logic [LANES-1:0][7:0]             ser_d,
  output logic                              clk_core,
  output logic [LANES-1:0]                  tx_ck1g5,
  output logic [LANES-1:0][STREAM_BITS-1:0] line_bits,
  output logic [LANES-1:0][31:0]            line_newest
);

  // Delays come from the parameter folder, so Verilator cannot tell that they are positive;
  // the check stands in for its warning. Times are rounded to the femtosecond.
  task automatic wait_until(input real time_ps);
    if (time_ps < $realtime - 0.001) $fatal(1, "model: event at %0.3f ps is already past at %0.3f ps", time_ps, $realtime);
    // verilator lint_off ZERODLY
    if (time_ps > $realtime) #(time_ps - $realtime);
    // verilator lint_on ZERODLY
  endtask

  // the byte's bit 0 goes first, so it lands at the older end of the stream
  function automatic logic [7:0] launch_order(input logic [7:0] value);
    logic [7:0] ordered;
    for (int i = 0; i < 8; i++) ordered[7 - i] = value[i] === 1'b1;
    return ordered;
  endfunction

  initial begin
    int divider_phase;
    logic [STREAM_BITS-1:0] stream;
    clk_core = 1'b0;
    tx_ck1g5 = '0;
    line_bits = '0;
    for (int lane = 0; lane < LANES; lane++) line_newest[lane] = '0;
    #(FIRST_EDGE_PS);

    // bits before a lane's first byte are zeros
    for (int lane = 0; lane < LANES; lane++) line_newest[lane] = 2 * tx_phase[lane] + 7;

    // one ck6 rising edge a step: dividers, then the bytes they load
    for (int edge_index = 0; ; edge_index++) begin
      wait_until(FIRST_EDGE_PS + 2.0 * real'(edge_index) * ui_ps);
      for (int lane = 0; lane < LANES; lane++) begin
        divider_phase = (edge_index % 4 + 4 - tx_phase[lane]) % 4;
        if (divider_phase == 0) begin
          // the byte loaded now leaves the driver input from 8 UI later, one bit a UI
          stream = line_bits[lane];
          line_bits[lane] = (stream << 8) | STREAM_BITS'(launch_order(ser_d[lane]));
          line_newest[lane] = 2 * edge_index + 15;
          tx_ck1g5[lane] = 1'b1;
        end else if (divider_phase == 2) begin
          tx_ck1g5[lane] = 1'b0;
        end
      end
      if (edge_index % 8 == 0) clk_core = 1'b1;
      else if (edge_index % 8 == 4) clk_core = 1'b0;
    end
  end

endmodule
