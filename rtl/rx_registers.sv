module rx_registers import golane_pkg::*; (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [7:0]                    reg_addr,
  input  logic                          reg_write,
  input  logic [31:0]                   reg_wdata,
  output logic [31:0]                   reg_rdata,
  output logic                          retrain,
  output logic [3:0]                    timeout_scale,
  input  train_state_e                  state,
  input  logic                          link_up,
  input  logic                          link_failed,
  input  train_state_e                  timeout_state,
  input  logic                          timed_out,
  input  logic [4:0]                    fail_count,
  input  logic [4:0]                    fail_a,
  input  logic                          fail_a_valid,
  input  logic [4:0]                    fail_b,
  input  logic                          fail_b_valid,
  input  logic [7:0]                    resend_count,
  input  logic [7:0]                    parity_errors,
  input  logic [LANES-1:0][6:0]         live_code,
  input  lane_status_t [LANES-1:0]      lane_status,
  input  logic [LANES-1:0]              pinned,
  input  fail_code_e [LANES-1:0]        fail_code,
  input  logic [LANES-1:0]              repaired,
  input  logic [LANES-1:0][1:0]         word_delay,
  input  logic [LANES-1:0]              marker_seen,
  input  logic [LANES-1:0][4:0]         logical_lane
);

  localparam logic [7:0] ADDR_CONTROL  = 8'h00;
  localparam logic [7:0] ADDR_STATUS   = 8'h01;
  localparam logic [7:0] ADDR_MAP      = 8'h02;
  localparam logic [7:0] ADDR_TIMEOUT  = 8'h03;
  localparam logic [7:0] ADDR_SIDEBAND = 8'h04;
  localparam logic [7:0] ADDR_LANES    = 8'h10;

  logic        retrain_q;
  logic [3:0]  scale_q;
  logic [31:0] rdata_q;

  logic [7:0]  lane_offset;
  logic [4:0]  lane;
  logic [1:0]  field;
  logic        lane_hit;
  logic [31:0] rdata_d;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      retrain_q <= 1'b0;
      scale_q <= '0;
    end else begin
      retrain_q <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
      if (reg_write && reg_addr == ADDR_TIMEOUT) scale_q <= reg_wdata[3:0];
    end
  end

  // lane window
  assign lane_offset = reg_addr - ADDR_LANES;
  assign lane = lane_offset[6:2];
  assign field = lane_offset[1:0];
  assign lane_hit = reg_addr >= ADDR_LANES && lane_offset < 8'(4 * LANES);

  always_comb begin
    rdata_d = '0;
    if (lane_hit) begin
      case (field)
        2'd0: begin
          rdata_d[6:0] = live_code[lane];
          rdata_d[14:8] = lane_status[lane].lock_code;
          rdata_d[16] = lane_status[lane].locked;
          rdata_d[17] = pinned[lane];
          rdata_d[21:20] = word_delay[lane];
          rdata_d[22] = marker_seen[lane];
          rdata_d[28:24] = logical_lane[lane];
        end
        2'd1: begin
          rdata_d[6:0] = lane_status[lane].pass_low;
          rdata_d[14:8] = lane_status[lane].pass_high;
          rdata_d[22:16] = lane_status[lane].ui_codes;
        end
        2'd2: begin
          rdata_d[4:0] = lane_status[lane].trim_even;
          rdata_d[12:8] = lane_status[lane].trim_odd;
          rdata_d[16] = lane_status[lane].trim_fail_even;
          rdata_d[17] = lane_status[lane].trim_fail_odd;
        end
        default: begin
          rdata_d[2:0] = fail_code[lane];
          rdata_d[8] = repaired[lane];
          rdata_d[9] = fail_code[lane] != FAIL_NONE && !repaired[lane];
          rdata_d[31:16] = lane_status[lane].check_errors;
        end
      endcase
    end else begin
      case (reg_addr)
        ADDR_STATUS: begin
          rdata_d[3:0] = state;
          rdata_d[4] = link_up;
          rdata_d[5] = link_failed;
          rdata_d[9:6] = timeout_state;
          rdata_d[10] = timed_out;
          rdata_d[15:11] = fail_count;
        end
        ADDR_MAP: begin
          rdata_d[4:0] = fail_a;
          rdata_d[5] = fail_a_valid;
          rdata_d[10:6] = fail_b;
          rdata_d[11] = fail_b_valid;
        end
        ADDR_TIMEOUT: rdata_d[3:0] = scale_q;
        ADDR_SIDEBAND: begin
          rdata_d[7:0] = resend_count;
          rdata_d[15:8] = parity_errors;
        end
        default: rdata_d = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata_q <= '0;
    else rdata_q <= rdata_d;
  end

  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[31:4];

  assign reg_rdata = rdata_q;
  assign retrain = retrain_q;
  assign timeout_scale = scale_q;

endmodule
