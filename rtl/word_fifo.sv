module word_fifo #(
  parameter int WIDTH = 18,
  parameter int START_BEHIND = 2
) (
  input  logic             wr_clk,
  input  logic             wr_rst_n,
  input  logic             wr_en,
  input  logic [WIDTH-1:0] wr_data,
  output logic             overflow,
  input  logic             rd_clk,
  input  logic             rd_rst_n,
  input  logic             rd_en,
  output logic [WIDTH-1:0] rd_data,
  output logic             rd_started,
  output logic             underflow
);

  // pointers count entries modulo 16: bits [1:0] address the entry, bits [3:2] are the lap
  logic             wr_rst_sync_n, rd_rst_sync_n;
  logic [3:0][WIDTH-1:0] entry_q;
  logic [3:0][1:0]  lap_q;
  logic [3:0]       wr_ptr_q, wr_gray_q;
  logic [3:0]       wr_gray_meta_q, wr_gray_sync_q, wr_ptr_sync;
  logic [3:0]       rd_ptr_q, rd_ptr, held;
  logic             rd_started_q, start, read;
  logic [1:0]       lap_error;
  logic             underflow_q, overflow_seen_q;
  logic [WIDTH-1:0] rd_data_q;

  reset_sync u_wr_reset (.clk(wr_clk), .rst_n(wr_rst_n), .rst_sync_n(wr_rst_sync_n));
  reset_sync u_rd_reset (.clk(rd_clk), .rst_n(rd_rst_n), .rst_sync_n(rd_rst_sync_n));

  // write side
  // Each entry keeps the lap it was written in, so the reader can tell an entry it reached
  // too early from one written over.
  always_ff @(posedge wr_clk or negedge wr_rst_sync_n) begin
    if (!wr_rst_sync_n) begin
      entry_q   <= '0;
      lap_q     <= {4{2'b11}};
      wr_ptr_q  <= '0;
      wr_gray_q <= '0;
    end else if (wr_en) begin
      entry_q[wr_ptr_q[1:0]] <= wr_data;
      lap_q[wr_ptr_q[1:0]]   <= wr_ptr_q[3:2];
      wr_ptr_q               <= wr_ptr_q + 4'd1;
      wr_gray_q              <= (wr_ptr_q + 4'd1) ^ ((wr_ptr_q + 4'd1) >> 1);
    end
  end

  // write pointer into the read side
  always_ff @(posedge rd_clk or negedge rd_rst_sync_n) begin
    if (!rd_rst_sync_n) begin
      wr_gray_meta_q <= '0;
      wr_gray_sync_q <= '0;
    end else begin
      wr_gray_meta_q <= wr_gray_q;
      wr_gray_sync_q <= wr_gray_meta_q;
    end
  end

  assign wr_ptr_sync = wr_gray_sync_q ^ (wr_gray_sync_q >> 1) ^ (wr_gray_sync_q >> 2)
                     ^ (wr_gray_sync_q >> 3);

  // start START_BEHIND entries behind the write pointer as synchronised
  // A reader leaving reset after the writer has run for a while jumps to the same distance,
  // so the latency does not depend on which side came out of reset first. The synchronised
  // pointer itself lags by two reader cycles, so a reader at the writer's full rate starts
  // at 0 and one at twice the rate at 1; from 2 at the full rate the writer came round on
  // the entry being read as soon as its phase moved.
  localparam logic [3:0] BEHIND = 4'(START_BEHIND);
  localparam logic [3:0] FIRST = START_BEHIND < 1 ? 4'd1 : 4'(START_BEHIND);

  assign held   = wr_ptr_sync - rd_ptr_q;
  assign start  = !rd_started_q && held >= FIRST;
  assign rd_ptr = start ? wr_ptr_sync - BEHIND : rd_ptr_q;
  assign read   = rd_en && (rd_started_q || start);

  assign lap_error = lap_q[rd_ptr[1:0]] - rd_ptr[3:2];

  always_ff @(posedge rd_clk or negedge rd_rst_sync_n) begin
    if (!rd_rst_sync_n) begin
      rd_ptr_q        <= '0;
      rd_started_q    <= 1'b0;
      rd_data_q       <= '0;
      underflow_q     <= 1'b0;
      overflow_seen_q <= 1'b0;
    end else begin
      if (start) begin
        rd_started_q <= 1'b1;
      end
      if (read) begin
        rd_ptr_q  <= rd_ptr + 4'd1;
        rd_data_q <= entry_q[rd_ptr[1:0]];
      end else begin
        rd_ptr_q  <= rd_ptr;
      end

      // lap one behind: not written yet; ahead: written over
      if (read && lap_error == 2'b11) begin
        underflow_q <= 1'b1;
      end
      if (read && (lap_error == 2'b01 || lap_error == 2'b10)) begin
        overflow_seen_q <= 1'b1;
      end
    end
  end

  assign rd_data    = rd_data_q;
  assign rd_started = rd_started_q;
  assign underflow  = underflow_q;

  sync_bit u_overflow_sync (
    .clk   (wr_clk),
    .rst_n (wr_rst_sync_n),
    .d     (overflow_seen_q),
    .q     (overflow)
  );

endmodule
