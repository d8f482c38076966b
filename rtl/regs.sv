// regs: the register block on the reference clock (the architecture, "Logic: bosring_ctrl"; the
// map is in rtl/README.md). A write lands on the rising clk_ref edge with cfg_we high. Values out
// of range are clamped as written and read back as clamped; undefined addresses read 0 and
// ignore writes. cfg_rdata is a plain read of cfg_addr (the host's, not an analog block's).
module regs (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        cfg_we,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata,
  // CTRL
  output logic        search_req,      // one cycle: CTRL written with SEARCH_REQ = 1
  output logic        ovr,             // BAND_OVR: FORCE goes straight to ALIGN on ovr_band
  output logic [4:0]  ovr_band,
  output logic        ovr_load,        // one cycle: CTRL written with BAND_OVR = 1
  // SEARCH
  output logic [3:0]  m_log2,
  output logic [3:0]  fail_thr,
  output logic [7:0]  tband,
  output logic [15:0] tforce,
  // LOCK
  output logic [3:0]  w_log2,
  output logic [3:0]  k_win,
  output logic [3:0]  tacq,
  // STATUS
  input  logic [3:0]  st_state,
  input  logic [4:0]  st_band,
  input  logic        st_lock,
  input  logic        st_fail,
  input  logic        st_ref_lost,     // set asynchronously on a loss; cleared by lost_clr
  input  logic [11:0] st_count,
  output logic        lost_clr         // one cycle: STATUS0 written with REF_LOST = 1
);
  localparam logic [3:0] A_CTRL = 4'h0, A_SEARCH0 = 4'h1, A_SEARCH1 = 4'h2, A_LOCK = 4'h3,
                         A_STATUS0 = 4'h8, A_STATUS1 = 4'h9;

  // clamp v into [lo, hi]
  function automatic logic [15:0] clamp(input logic [15:0] v, input logic [15:0] lo,
                                        input logic [15:0] hi);
    return (v < lo) ? lo : (v > hi) ? hi : v;
  endfunction

  // SEARCH0's M and the floor of its fail threshold, from the word written (design review RV-19).
  // The kept band misses the target by at most half the largest band step (steps at most 4% of
  // frequency: 2% of M) plus one count of M, so a threshold under that fails the nearest band
  // when the target sits between two bands. The floor is that error rounded up, in 1/256 of M:
  // ceil(256 x (2% + 1/M)) = 10 at M = 64 (3.9% >= 3.6%), 8 at 128 (3.1% >= 2.8%), 7 at 256
  // (2.7% >= 2.4%). M and the threshold are one word, so the floor is the written M's.
  logic [3:0] wr_m_log2, wr_thr_min;
  always_comb begin
    wr_m_log2  = 4'(clamp(16'(cfg_wdata[3:0]), 16'd6, 16'd8));
    wr_thr_min = (wr_m_log2 == 4'd6) ? 4'd10 : (wr_m_log2 == 4'd7) ? 4'd8 : 4'd7;
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      search_req <= 1'b0;
      ovr        <= 1'b0;
      ovr_band   <= 5'd16;
      ovr_load   <= 1'b0;
      m_log2     <= 4'd7;                // M = 128
      fail_thr   <= 4'd10;               // 10/256 = 3.9% of M
      tband      <= 8'd16;               // 16 cycles: 64 ns at 250 MHz
      tforce     <= 16'd300;             // 300 cycles: 1.2 us at 250 MHz
      w_log2     <= 4'd8;                // W = 256
      k_win      <= 4'd2;                // K = 2
      tacq       <= 4'd8;                // Tacq = 8 x 256 + K x W cycles
      lost_clr   <= 1'b0;
    end else begin
      search_req <= 1'b0;
      ovr_load   <= 1'b0;
      lost_clr   <= 1'b0;
      if (cfg_we) begin
        case (cfg_addr)
          A_CTRL: begin
            search_req <= cfg_wdata[0];
            ovr        <= cfg_wdata[1];
            ovr_band   <= cfg_wdata[6:2];
            ovr_load   <= cfg_wdata[1];
          end
          A_SEARCH0: begin
            m_log2   <= wr_m_log2;
            fail_thr <= 4'(clamp(16'(cfg_wdata[7:4]), 16'(wr_thr_min), 16'd15));
            tband    <= 8'(clamp(16'(cfg_wdata[15:8]), 16'd4, 16'd255));
          end
          A_SEARCH1: tforce <= clamp(cfg_wdata, 16'd4, 16'd1023);
          A_LOCK: begin
            w_log2 <= 4'(clamp(16'(cfg_wdata[3:0]), 16'd5, 16'd10));
            k_win  <= 4'(clamp(16'(cfg_wdata[7:4]), 16'd1, 16'd8));
            tacq   <= 4'(clamp(16'(cfg_wdata[11:8]), 16'd1, 16'd15));
          end
          A_STATUS0: lost_clr <= cfg_wdata[11];
          default: ;                     // undefined (and read-only) addresses: ignored
        endcase
      end
    end

  always_comb
    case (cfg_addr)
      A_CTRL:    cfg_rdata = {9'd0, ovr_band, ovr, 1'b0};
      A_SEARCH0: cfg_rdata = {tband, fail_thr, m_log2};
      A_SEARCH1: cfg_rdata = tforce;
      A_LOCK:    cfg_rdata = {4'd0, tacq, k_win, w_log2};
      A_STATUS0: cfg_rdata = {4'd0, st_ref_lost, st_fail, st_lock, st_band, st_state};
      A_STATUS1: cfg_rdata = {4'd0, st_count};
      default:   cfg_rdata = 16'd0;
    endcase
endmodule
