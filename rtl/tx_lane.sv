module tx_lane
  import golane_pkg::*;
(
  input  logic        ser_ck1g5,
  input  logic        rst_n,
  output logic [7:0]  ser_d,
  input  logic        clk_core,
  input  logic        wr_en,
  input  logic [17:0] wr_entry,
  input  logic [4:0]  logical_lane
);

  logic        rst_sync_n, core_rst_sync_n;
  logic        take;
  logic [17:0] entry;
  logic        unused_started, unused_overflow, unused_underflow;
  logic [4:0]  logical_lane_q, logical_lane_meta_q, logical_lane_sync_q;
  tx_source_e  source;
  logic [15:0] prbs_word, scrambled, word;
  logic        seed_load;
  logic [22:0] seed;

  reset_sync u_reset      (.clk(ser_ck1g5), .rst_n, .rst_sync_n);
  reset_sync u_core_reset (.clk(clk_core),  .rst_n, .rst_sync_n(core_rst_sync_n));

  // lane index, registered on arrival
  // The index only changes with the lane map, long before the marker, so a two-flop copy of
  // the bus into the serializer clock is safe.
  always_ff @(posedge clk_core or negedge core_rst_sync_n) begin
    if (!core_rst_sync_n) begin
      logical_lane_q <= UNMAPPED;
    end else begin
      logical_lane_q <= logical_lane;
    end
  end

  always_ff @(posedge ser_ck1g5 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      logical_lane_meta_q <= UNMAPPED;
      logical_lane_sync_q <= UNMAPPED;
    end else begin
      logical_lane_meta_q <= logical_lane_q;
      logical_lane_sync_q <= logical_lane_meta_q;
    end
  end

  // words from the core clock
  // Until the fifo starts, rd_data holds zero, which reads as SRC_PRBS.
  word_fifo #(.WIDTH(18), .START_BEHIND(2)) u_fifo (
    .wr_clk     (clk_core),
    .wr_rst_n   (rst_n),
    .wr_en      (wr_en),
    .wr_data    (wr_entry),
    .overflow   (unused_overflow),
    .rd_clk     (ser_ck1g5),
    .rd_rst_n   (rst_sync_n),
    .rd_en      (take),
    .rd_data    (entry),
    .rd_started (unused_started),
    .underflow  (unused_underflow)
  );

  // source select
  assign source = tx_source_e'(entry[17:16]);

  prbs7_gen u_prbs (
    .clk   (ser_ck1g5),
    .rst_n (rst_sync_n),
    .step  (take),
    .word  (prbs_word)
  );

  // seeded on the marker's last word, one step a word after it
  assign seed_load = take && source == SRC_MARK_LAST;
  assign seed      = scrambler_seed(logical_lane_sync_q);

  scrambler u_scrambler (
    .clk       (ser_ck1g5),
    .rst_n     (rst_sync_n),
    .seed_load (seed_load),
    .seed      (seed),
    .step      (take),
    .data_in   (entry[15:0]),
    .data_out  (scrambled)
  );

  always_comb begin
    case (source)
      SRC_MARK_ONES: word = MARKER_ONES;
      SRC_MARK_LAST: word = MARKER_LAST;
      SRC_DATA:      word = scrambled;
      default:       word = prbs_word;
    endcase
  end

  tx_gearbox u_gearbox (
    .clk      (ser_ck1g5),
    .rst_n    (rst_sync_n),
    .word     (word),
    .take     (take),
    .byte_out (ser_d)
  );

endmodule
