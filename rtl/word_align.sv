module word_align import golane_pkg::*; (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic [LANES-1:0]             mapped,
  input  logic [LANES-1:0][15:0]       word_in,
  input  logic [LANES-1:0]             marker_in,
  output logic [LANES-1:0][15:0]       word_out,
  output logic                         word_valid,
  output logic                         aligned,
  output logic [LANES-1:0]             seen,
  output logic [LANES-1:0][1:0]        delay
);

  localparam int WINDOW = 4;

  logic                         hunting_q;
  logic                         first_q;
  logic [2:0]                   since_q;
  logic [LANES-1:0]             seen_q, seen_d;
  logic [LANES-1:0][1:0]        arrival_q, arrival_d;
  logic [LANES-1:0][1:0]        delay_q;
  logic                         aligned_q;
  logic [LANES-1:0][2:0][15:0]  history_q;
  logic [LANES-1:0][15:0]       word_q;
  logic                         counting_q;
  logic [11:0]                  index_q;
  logic                         valid_q;

  logic       window_open;
  logic [1:0] offset;
  logic [LANES-1:0] hits;
  logic       all_seen;

  // marker arrivals, offset from the first mapped lane's
  assign window_open = hunting_q && (!first_q || since_q < 3'(WINDOW));
  assign offset = first_q ? since_q[1:0] : 2'd0;
  assign hits = window_open ? (marker_in & mapped & ~seen_q) : '0;

  always_comb begin
    seen_d = seen_q | hits;
    arrival_d = arrival_q;
    for (int i = 0; i < LANES; i++) begin
      if (hits[i]) arrival_d[i] = offset;
    end
  end

  assign all_seen = window_open && (mapped != '0) && ((seen_d & mapped) == mapped);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hunting_q <= 1'b0;
      first_q <= 1'b0;
      since_q <= '0;
      seen_q <= '0;
      arrival_q <= '0;
      delay_q <= '0;
      aligned_q <= 1'b0;
    end else if (start) begin
      hunting_q <= 1'b1;
      first_q <= 1'b0;
      since_q <= '0;
      seen_q <= '0;
      arrival_q <= '0;
      delay_q <= '0;
      aligned_q <= 1'b0;
    end else if (hunting_q) begin
      seen_q <= seen_d;
      arrival_q <= arrival_d;
      if (first_q && since_q < 3'(WINDOW)) begin
        since_q <= since_q + 3'd1;
      end else if (!first_q && hits != '0) begin
        first_q <= 1'b1;
        since_q <= 3'd1;
      end

      // the latest lane sets the delay of every other
      if (all_seen) begin
        hunting_q <= 1'b0;
        aligned_q <= 1'b1;
        for (int i = 0; i < LANES; i++) begin
          delay_q[i] <= mapped[i] ? offset - arrival_d[i] : 2'd0;
        end
      end
    end
  end

  // delay taps
  for (genvar i = 0; i < LANES; i++) begin : g_lane
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        history_q[i] <= '0;
        word_q[i] <= '0;
      end else begin
        history_q[i] <= {history_q[i][1:0], word_in[i]};
        case (delay_q[i])
          2'd0: word_q[i] <= word_in[i];
          2'd1: word_q[i] <= history_q[i][0];
          2'd2: word_q[i] <= history_q[i][1];
          default: word_q[i] <= history_q[i][2];
        endcase
      end
    end
  end

  // word count from the marker to the first data word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting_q <= 1'b0;
      index_q <= '0;
      valid_q <= 1'b0;
    end else if (start) begin
      counting_q <= 1'b0;
      index_q <= '0;
      valid_q <= 1'b0;
    end else if (all_seen) begin
      counting_q <= 1'b1;
      index_q <= '0;
    end else if (counting_q) begin
      index_q <= index_q + 12'd1;
      if (index_q + 12'd1 == DATA_START) begin
        counting_q <= 1'b0;
        valid_q <= 1'b1;
      end
    end
  end

  assign word_out = word_q;
  assign word_valid = valid_q;
  assign aligned = aligned_q;
  assign seen = seen_q;
  assign delay = delay_q;

endmodule
