package golane_pkg;

  // each die uses its own part of the package
  /* verilator lint_off UNUSEDPARAM */

  // link
  localparam int LANES = 18;
  localparam int LOGICAL_LANES = 16;
  localparam int UNITS = 94;
  localparam int CODE_BITS = 7;
  localparam logic [CODE_BITS-1:0] CODE_MIDDLE = 7'd47;
  localparam logic [CODE_BITS-1:0] CODE_MAX = 7'd94;
  localparam logic [4:0] TRIM_MIDDLE = 5'd16;
  localparam logic [4:0] UNMAPPED = 5'd31;

  // sideband frame, sent from bit 31; every type has its top bit set, so a frame starts with a one
  typedef enum logic [3:0] {
    MSG_HELLO  = 4'h8,
    MSG_STATE  = 4'h9,
    MSG_MAP    = 4'ha,
    MSG_MARKER = 4'hb,
    MSG_ACK    = 4'hc
  } msg_type_e;

  typedef struct packed {
    msg_type_e   kind;
    logic [4:0]  lane;
    logic [21:0] payload;
    logic        parity;
  } sb_msg_t;

  // training states, announced to the TX die over the sideband
  typedef enum logic [3:0] {
    ST_RESET  = 4'd0,
    ST_LINKUP = 4'd1,
    ST_CAL    = 4'd2,
    ST_DESKEW = 4'd3,
    ST_UI     = 4'd4,
    ST_MARGIN = 4'd5,
    ST_REPAIR = 4'd6,
    ST_MARKER = 4'd7,
    ST_CHECK  = 4'd8,
    ST_DATA   = 4'd9,
    ST_FAILED = 4'd10
  } train_state_e;

  // rx_lane commands
  typedef enum logic [2:0] {
    CMD_IDLE   = 3'd0,
    CMD_CAL    = 3'd1,
    CMD_DESKEW = 3'd2,
    CMD_UI     = 3'd3,
    CMD_MARGIN = 3'd4,
    CMD_ALIGN  = 3'd5
  } lane_cmd_e;

  // why a lane was repaired or flagged
  typedef enum logic [2:0] {
    FAIL_NONE       = 3'd0,
    FAIL_TRIM_RANGE = 3'd1,
    FAIL_NO_LOCK    = 3'd2,
    FAIL_MARGIN     = 3'd3,
    FAIL_CHECK      = 3'd4,
    FAIL_PINNED     = 3'd5,
    FAIL_NO_MARKER  = 3'd6
  } fail_code_e;

  // tx_lane word source
  typedef enum logic [1:0] {
    SRC_PRBS      = 2'd0,
    SRC_MARK_ONES = 2'd1,
    SRC_MARK_LAST = 2'd2,
    SRC_DATA      = 2'd3
  } tx_source_e;

  // alignment marker, then the PRBS check; data from DATA_START words after the marker's last
  localparam logic [15:0] MARKER_ONES = 16'hffff;
  localparam logic [15:0] MARKER_LAST = 16'h0001;
  localparam int MARKER_ONES_WORDS = 8;
  localparam int CHECK_WORDS = 512;
  localparam logic [11:0] DATA_START = 12'd520;

  // rx_lane results, held stable from before done_toggle flips
  typedef struct packed {
    logic [4:0]           trim_even;
    logic [4:0]           trim_odd;
    logic                 trim_fail_even;
    logic                 trim_fail_odd;
    logic                 locked;
    logic [CODE_BITS-1:0] lock_code;
    logic [CODE_BITS-1:0] ui_codes;
    logic [CODE_BITS-1:0] pass_low;
    logic [CODE_BITS-1:0] pass_high;
    logic                 aligned;
    logic [15:0]          check_errors;
  } lane_status_t;

  // per-lane scrambler seed, never zero
  function automatic logic [22:0] scrambler_seed(input logic [4:0] lane);
    return {lane, 18'h2a5a5} ^ 23'h1;
  endfunction

  function automatic logic [CODE_BITS-1:0] gray(input logic [CODE_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  /* verilator lint_on UNUSEDPARAM */

endpackage
