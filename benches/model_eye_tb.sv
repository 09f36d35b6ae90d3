`timescale 1ps/1fs

// The model's sampler input for given bit streams: a lane and its two neighbours, each
// launched on its own time, printed on a time grid through the lane model's own line equation.
module model_eye_tb;

  import model_params::*;

  localparam int MAX_BITS = 8192;
  localparam int OWN = 0;
  localparam int LEFT = 1;
  localparam int RIGHT = 2;

  // slot s of a stream at bit MAX_BITS - 1 - s, so that a window is one part-select; the
  // bits above MAX_BITS stand for slots before the stream, where the line rests low
  logic [MAX_BITS+STREAM_BITS-1:0] reversed [3];
  int                  count [3];
  real                 launch_ps [3];
  logic                given [3];
  real                 from_ps;
  real                 to_ps;
  real                 step_ps;
  real                 phase_rad;

  // bit p holds slot newest - p
  function automatic logic [STREAM_BITS-1:0] window(input int stream, input int newest);
    if (newest >= count[stream]) $fatal(1, "model_eye: stream %0d has no slot %0d", stream, newest);
    if (newest < 0) return '0;
    return reversed[stream][MAX_BITS - 1 - newest +: STREAM_BITS];
  endfunction

  function automatic real stream_sum(input int stream, input int kind, input real time_ps);
    real cursor;
    int  newest;
    cursor = (time_ps - launch_ps[stream] - pulse_t0_ps) / ui_ps;
    newest = $rtoi($floor(cursor));
    return response_sum(kind, window(stream, newest), newest, launch_ps[stream], time_ps);
  endfunction

  task automatic read_stimulus(input string path);
    int    file;
    int    stream;
    string key;
    string name;
    string text;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_eye: cannot open %s", path);
    for (int k = 0; k < 3; k++) given[k] = 1'b0;
    from_ps = -1.0;
    to_ps = -1.0;
    step_ps = -1.0;
    phase_rad = 0.0;
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "stream") begin
        if ($fscanf(file, "%s %f %s", name, value, text) != 3) $fatal(1, "model_eye: %s: short stream line", path);
        if (name == "own") stream = OWN;
        else if (name == "left") stream = LEFT;
        else if (name == "right") stream = RIGHT;
        else $fatal(1, "model_eye: %s: unknown stream %s", path, name);
        if (given[stream]) $fatal(1, "model_eye: %s: stream %s given twice", path, name);
        if (text.len() < 1 || text.len() > MAX_BITS) $fatal(1, "model_eye: %s: stream %s holds %0d bits", path, name, text.len());
        reversed[stream] = '0;
        for (int slot = 0; slot < text.len(); slot++) begin
          if (text[slot] != "0" && text[slot] != "1") $fatal(1, "model_eye: %s: stream %s: not a bit at %0d", path, name, slot);
          reversed[stream][MAX_BITS - 1 - slot] = text[slot] == "1";
        end
        count[stream] = text.len();
        launch_ps[stream] = value;
        given[stream] = 1'b1;
      end else begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "model_eye: %s: %s has no number", path, key);
        if (key == "from_ps") from_ps = value;
        else if (key == "to_ps") to_ps = value;
        else if (key == "step_ps") step_ps = value;
        else if (key == "ripple_phase_rad") phase_rad = value;
        else $fatal(1, "model_eye: %s: unknown key %s", path, key);
      end
    end
    $fclose(file);
    if (!given[OWN]) $fatal(1, "model_eye: %s: no own stream", path);
    if (step_ps <= 0.0 || from_ps < 0.0 || to_ps <= from_ps)
      $fatal(1, "model_eye: %s: needs 0 <= from_ps < to_ps and step_ps > 0", path);
  endtask

  initial begin
    string folder;
    string path;
    real   neighbours_mv;
    real   time_ps;
    int    points;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "model_eye: +params=DIR missing");
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_eye: +stimulus=FILE missing");
    read_parameter_folder(folder);
    read_stimulus(path);

    points = $rtoi($floor((to_ps - from_ps) / step_ps)) + 1;
    for (int k = 0; k < points; k++) begin
      time_ps = from_ps + real'(k) * step_ps;
      neighbours_mv = 0.0;
      if (given[LEFT]) neighbours_mv += stream_sum(LEFT, CROSSTALK, time_ps);
      if (given[RIGHT]) neighbours_mv += stream_sum(RIGHT, CROSSTALK, time_ps);
      $display("%0.3f %0.4f", time_ps, line_mv(stream_sum(OWN, PULSE, time_ps), neighbours_mv, time_ps, phase_rad));
    end
    $display("points %0d", points);
    $finish;
  end

endmodule
