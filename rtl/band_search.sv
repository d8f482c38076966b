// band_search: binary search of band[4:0] against the target M fb edges in M reference cycles
// (the architecture, "Logic: bosring_ctrl"; the design review, DR-2).
// Bands are monotonic: a higher code runs faster. Each trial waits tband reference cycles for
// the ring to settle on its band, then counts fb over M cycles. A trial whose count is at most M
// is kept (the target is at or above it), one over M is rejected. After five trials the kept code
// c and c + 1 bracket the target; whichever of the pair was not measured is measured (only band 0
// can be left unmeasured, when every trial was rejected), and the nearer of the two to M is kept
// (a tie keeps c). fail: the kept band misses M by more than fail_thr / 256 of M (every band
// short of the target, or every band beyond it).
// M and the fail threshold are latched when the search starts, not when each trial starts
// (design review RV-19): the pick compares the counts of two trials (c and c + 1) against M, and
// the fail test weighs the kept count's error against fail_thr x M, so every count of one search
// and both tests must see one M and one threshold. Read live, an M written during a trial made
// the kept band's count, taken over the old M, be compared against the new one (the search kept
// band 3 for 7 and ended in FAIL). A write lands on the next search. Tband is read live: its wait
// ends on wait_cnt >= tband, so a write ends the running wait at the new length (at once if it
// is already past it) and never wraps, and the wait enters no comparison.
module band_search (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        run,             // 0: idle (the sequencer is not in SEARCH)
  input  logic        start,           // begins a search
  input  logic [3:0]  cfg_m_log2,      // the register's M = 2^cfg_m_log2, 6 to 8
  input  logic [7:0]  tband,           // settling cycles before each count
  input  logic [3:0]  cfg_fail_thr,    // the register's fail threshold, in 1/256 of M
  output logic        meas_start,      // to lock_detect: count one window of M
  output logic [3:0]  meas_log2,       // to lock_detect: the search's M, 2^meas_log2
  input  logic        meas_done,
  input  logic [11:0] meas_count,
  output logic [4:0]  trial,           // band under test (the sequencer puts it on band)
  output logic        done,            // one cycle: kept and fail are valid
  output logic [4:0]  kept,
  output logic        fail
);
  typedef enum logic [2:0] {IDLE, SETTLE, MEAS, PICK} st_t;
  st_t         st;
  logic        final_meas;             // the trial under way is the pair's missing member
  logic [2:0]  bitpos;                 // SAR bit under trial, 4 down to 0
  logic [4:0]  cur;                    // SAR result so far: the highest kept trial
  logic [7:0]  wait_cnt;
  logic        lo_ok, hi_ok;           // counts held for c and c + 1
  logic [4:0]  lo_band, hi_band;
  logic [11:0] lo_cnt, hi_cnt;
  logic [3:0]  m_log2;                 // the search's M = 2^m_log2, latched at its start
  logic [3:0]  fail_thr;               // the search's threshold: fail above fail_thr / 256 of M
  logic [8:0]  m;
  logic        le_m;                   // the count is at most M: the band is not beyond the target
  logic [11:0] lo_err, hi_err, kept_err;
  logic        pick_hi;
  logic [4:0]  next_trial;

  assign m         = 9'd1 << m_log2;
  assign meas_log2 = m_log2;
  assign le_m   = meas_count <= 12'(m);
  assign lo_err = (lo_cnt > 12'(m)) ? lo_cnt - 12'(m) : 12'(m) - lo_cnt;
  assign hi_err = (hi_cnt > 12'(m)) ? hi_cnt - 12'(m) : 12'(m) - hi_cnt;
  // keep c + 1 only when it was measured and is strictly nearer
  assign pick_hi  = (cur != 5'd31) && (hi_err < lo_err);
  assign kept_err = pick_hi ? hi_err : lo_err;
  assign next_trial = (le_m ? trial : cur) | (5'd1 << (bitpos - 3'd1));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      st         <= IDLE;
      final_meas <= 1'b0;
      bitpos     <= '0;
      cur        <= '0;
      trial      <= 5'd16;
      wait_cnt   <= '0;
      m_log2     <= 4'd7;
      fail_thr   <= 4'd10;
      lo_ok      <= 1'b0;
      hi_ok      <= 1'b0;
      lo_band    <= '0;
      hi_band    <= '0;
      lo_cnt     <= '0;
      hi_cnt     <= '0;
      meas_start <= 1'b0;
      done       <= 1'b0;
      kept       <= 5'd16;
      fail       <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      done       <= 1'b0;
      if (!run) begin
        st <= IDLE;
      end else if (start) begin
        st         <= SETTLE;
        m_log2     <= cfg_m_log2;      // this search's M and threshold (RV-19)
        fail_thr   <= cfg_fail_thr;
        final_meas <= 1'b0;
        bitpos     <= 3'd4;
        cur        <= '0;
        trial      <= 5'd16;
        wait_cnt   <= '0;
        lo_ok      <= 1'b0;
        hi_ok      <= 1'b0;
        fail       <= 1'b0;
      end else begin
        case (st)
          IDLE: ;
          SETTLE: begin
            wait_cnt <= wait_cnt + 8'd1;
            if (wait_cnt >= tband) begin
              meas_start <= 1'b1;
              st         <= MEAS;
            end
          end
          MEAS: if (meas_done) begin
            wait_cnt <= '0;
            if (final_meas) begin
              // the pair's missing member, filed by its code
              if (trial == cur) begin
                lo_ok <= 1'b1; lo_band <= trial; lo_cnt <= meas_count;
              end else begin
                hi_ok <= 1'b1; hi_band <= trial; hi_cnt <= meas_count;
              end
              st <= PICK;
            end else begin
              if (le_m) begin
                cur   <= trial;
                lo_ok <= 1'b1; lo_band <= trial; lo_cnt <= meas_count;
              end else begin
                hi_ok <= 1'b1; hi_band <= trial; hi_cnt <= meas_count;
              end
              if (bitpos != 3'd0) begin
                bitpos <= bitpos - 3'd1;
                trial  <= next_trial;
                st     <= SETTLE;
              end else begin
                st <= PICK;
              end
            end
          end
          PICK: begin
            // the pair (cur, cur + 1) after the last SAR trial: measure whichever was not
            if (!(lo_ok && lo_band == cur)) begin
              final_meas <= 1'b1;
              trial      <= cur;
              st         <= SETTLE;
            end else if (cur != 5'd31 && !(hi_ok && hi_band == cur + 5'd1)) begin
              final_meas <= 1'b1;
              trial      <= cur + 5'd1;
              st         <= SETTLE;
            end else begin
              kept <= pick_hi ? cur + 5'd1 : cur;
              fail <= ({kept_err, 8'd0} > (20'(fail_thr) << m_log2));   // err / M > thr / 256
              done <= 1'b1;
              st   <= IDLE;
            end
          end
          default: st <= IDLE;
        endcase
      end
    end
endmodule
