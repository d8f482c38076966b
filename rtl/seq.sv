// seq: the start-up sequencer, standby, wake and divider realignment (the architecture, "Logic:
// bosring_ctrl"; the design review, DR-4 to DR-7). Every output to the analog blocks is a flop,
// set from the state being entered, so the signals that the plan moves together move on one
// reference edge. cp_en and lock are also cleared asynchronously by ref_lost_fb (DR-6): the
// reference that clocks them has stopped; ref_lost_fb is set by the watchdog or by the
// lost-reference flop beside the detector (ref_watch). ALIGN stops the ring with the divider in reset and
// leaves on one edge that releases ring_en, div_rst, pfd_rst and cp_en together, as WAKE does, so
// ACQUIRE's first fb edge is the 16th from a stopped ring (DR-4, design review RV-14).
// An acquisition keeps the W, K and TACQ it began with (design review RV-19), latched when it
// starts (ALIGN's release, a wake, a loss of lock); a write lands on the next acquisition, and in
// LOCKED on the next window (lock_detect latches each window's length). Read live, a TACQ, K or W
// written smaller moved the limit Tacq = 256 TACQ + (K + 1) W under the cycles already spent and ended
// the acquisition at once as failed, a step towards FAIL (DR-7) with nothing wrong in the loop.
// K alone, read at each window's end with >=, would be safe, but the limit is sized for K windows
// of W: with the limit latched, a K or W read live could ask for more or longer windows than the
// limit leaves. So the three are latched together and one acquisition is judged by one write.
module seq #(
  parameter int RESET_CYC   = 4,       // cycles in RESET after reset: the synchronisers fill
  parameter int ALIGN_CYC   = 2,       // cycles of ALIGN: ring stopped, divider and detector in reset
  parameter int WAKE_SETTLE = 128,     // cycles after a wake before its window of 64 (DR-5)
  parameter int FAST_CYC    = 384,     // least cycles of vtoi_fast: 1.37 us at 280 MHz, over the
                                       // V-to-I's 1.2 us fast start at every corner
  parameter int FB_START    = 1        // cycles after ALIGN's release before ACQUIRE's first
                                       // window: the release cycle holds no fb edge (the first
                                       // meets the next reference edge), so a window begun at
                                       // the release counted one short (31 of 32, or 30 where
                                       // the error's sign changed in it: ff)
) (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        ref_lost_fb,     // fb domain flop: clears cp_en and lock at once
  input  logic        lost_ref,        // the loss, in the reference domain
  input  logic        sleep_s,         // sleep, synchronised
  // registers
  input  logic        search_req,
  input  logic        ovr,
  input  logic [4:0]  ovr_band,
  input  logic        ovr_load,
  input  logic [15:0] tforce,
  input  logic [3:0]  w_log2,
  input  logic [3:0]  k_win,
  input  logic [3:0]  tacq,
  // band_search
  output logic        bs_run,
  output logic        bs_start,
  input  logic [4:0]  bs_trial,
  input  logic        bs_done,
  input  logic [4:0]  bs_kept,
  input  logic        bs_fail,
  // lock_detect
  output logic        ld_run,
  output logic        ld_start,
  output logic [3:0]  ld_log2,
  input  logic        ld_done,
  input  logic        ld_ok,
  // to the analog blocks, each from a flop
  output logic [4:0]  band,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        force_mid,
  output logic        vtoi_fast,       // the V-to-I's gate filters shorted: RESET and FORCE (RV-18)
  output logic        ring_en,
  output logic        div_rst,
  output logic        lock,
  output logic        fail,
  output logic [3:0]  state            // for STATUS
);
  typedef enum logic [3:0] {
    RESET   = 4'd0,  FORCE  = 4'd1,  SEARCH  = 4'd2, ALIGN = 4'd3,
    ACQUIRE = 4'd4,  LOCKED = 4'd5,  STOP    = 4'd6, STANDBY = 4'd7,
    WAKE    = 4'd8,  HOLD   = 4'd9,  FAILED  = 4'd10
  } st_t;

  st_t         st, nst;
  logic [15:0] timer, ntimer;          // RESET, FORCE, ALIGN, WAKE settling
  logic [13:0] acq, nacq;              // reference cycles since ALIGN or the wake
  logic [13:0] acq_limit;              // Tacq = 256 tacq + (K + 1) W
  logic        end_try, nend_try;      // one acquisition on an end band past the fail threshold
  logic [8:0]  fast_age;               // cycles vtoi_fast has been high
  logic [3:0]  good, ngood;            // windows in a row that passed
  logic        acq_new;                // an acquisition starts: latch W, K and Tacq
  logic [3:0]  acq_w_log2, acq_k, acq_tacq;   // the running acquisition's W, K and Tacq
  logic        wake_win, nwake_win;    // WAKE: the window of 64 is running
  logic        first_win, nfirst_win;  // ACQUIRE after ALIGN: its first window not begun yet
  logic        do_search, ndo_search;  // FORCE goes to SEARCH even with ovr (a re-search)
  logic        need_force, nneed_force;// the wake goes to FORCE: no band was found yet
  logic        fail_seen, nfail_seen;  // DR-7: an acquisition failed on fail_band
  logic [4:0]  fail_band, nfail_band;
  logic [1:0]  acq_fails, nacq_fails;  // failed acquisitions since the last lock or request
  logic [4:0]  nband;
  logic        nbs_start, nld_start;

  // Allow one window more than lock needs: the first after ALIGN or a wake fails during pull-in
  assign acq_limit = {2'd0, acq_tacq, 8'd0} + ((14'(acq_k) + 14'd1) << acq_w_log2);

  always_comb begin
    nst         = st;
    ntimer      = (timer == 16'hFFFF) ? timer : timer + 16'd1;
    nacq        = acq;
    ngood       = good;
    nwake_win   = wake_win;
    nfirst_win  = first_win;
    ndo_search  = do_search;
    nneed_force = need_force;
    nfail_seen  = fail_seen;
    nfail_band  = fail_band;
    nacq_fails  = acq_fails;
    nend_try    = end_try;
    nband       = band;
    nbs_start   = 1'b0;
    nld_start   = 1'b0;
    acq_new     = 1'b0;

    case (st)
      RESET:
        if (timer == 16'(RESET_CYC - 1)) begin
          // Asleep through reset: STANDBY, and the wake searches unless a band is written there,
          // because band holds the reset value 16, not a found band
          if (sleep_s) nst = STOP;
          else         nst = FORCE;
          ndo_search  = 1'b0;
          nneed_force = sleep_s;
          nend_try    = 1'b0;
        end

      FORCE:
        if (lost_ref) begin
          nst = HOLD;  nneed_force = 1'b1;
        end else if (sleep_s) begin
          nst = STOP;  nneed_force = 1'b1;
        end else if (search_req) begin
          ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (timer >= tforce - 16'd1) begin
          if (ovr && !do_search) begin
            nst = ALIGN;  nband = ovr_band;        // band override: no search
          end else begin
            nst = SEARCH;  nbs_start = 1'b1;
          end
          ntimer = '0;
        end else if (ovr_load) begin
          nband = ovr_band;
        end

      SEARCH: begin
        nband = bs_trial;
        if (lost_ref) begin
          nst = HOLD;  nneed_force = 1'b1;
        end else if (sleep_s) begin
          nst = STOP;  nneed_force = 1'b1;
        end else if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (bs_done) begin
          // Past the fail threshold the kept band is an end band (a nearer one always passes its
          // floor). Give it one acquisition before FAIL, since its vctrl range may still reach
          // the target at a corner the threshold does not cover.
          nband    = bs_kept;
          nst      = ALIGN;
          nend_try = bs_fail;
          ntimer   = '0;
        end
      end

      ALIGN:
        if (lost_ref) begin
          nst = HOLD;
        end else if (sleep_s) begin
          nst = STOP;
        end else if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (timer == 16'(ALIGN_CYC - 1)) begin
          nst = ACQUIRE;  nacq = '0;  ngood = '0;  nfirst_win = 1'b1;  acq_new = 1'b1;
        end

      ACQUIRE: begin
        nacq = acq + 14'd1;
        if (lost_ref) begin
          nst = HOLD;
        end else if (sleep_s) begin
          nst = STOP;
        end else if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (ld_done && ld_ok && (good + 4'd1 >= acq_k)) begin
          nst = LOCKED;  nld_start = 1'b1;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (acq >= acq_limit - 14'd1) begin
          // not locked within Tacq: search again; a second time on this band is a failure (DR-7)
          if (end_try || (fail_seen && fail_band == band) || acq_fails == 2'd3) begin
            nst = FAILED;
          end else begin
            nst = FORCE;  ntimer = '0;  ndo_search = 1'b1;
            nfail_seen = 1'b1;  nfail_band = band;  nacq_fails = acq_fails + 2'd1;
          end
        end else if (ld_done) begin
          ngood = ld_ok ? good + 4'd1 : '0;
          nld_start = 1'b1;
        end else if (first_win && acq == 14'(FB_START - 1)) begin
          nld_start = 1'b1;  nfirst_win = 1'b0;     // after the release cycle (FB_START)
        end
      end

      LOCKED:
        if (lost_ref) begin
          nst = HOLD;
        end else if (sleep_s) begin
          nst = STOP;
        end else if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (ld_done) begin
          nld_start = 1'b1;
          if (!ld_ok) begin                        // loss of lock
            nst = ACQUIRE;  nacq = '0;  ngood = '0;  acq_new = 1'b1;
          end
        end

      STOP:                                         // edge k done: pump off, detector reset
        nst = STANDBY;

      STANDBY: begin                                // edge k + 1 done: ring stopped, divider reset
        // A band written here is the one the wake runs on, with no search
        if (ovr_load) begin
          nband = ovr_band;  nneed_force = 1'b0;
        end
        if (search_req) begin
          nneed_force = 1'b1;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end
        if (!sleep_s) begin
          if (nneed_force) begin
            nst = FORCE;  ntimer = '0;  nneed_force = 1'b0;
          end else begin
            nst = WAKE;  ntimer = '0;  nacq = '0;  ngood = '0;  nwake_win = 1'b0;
            acq_new = 1'b1;                         // Tacq counts from the wake
          end
        end
      end

      WAKE: begin                                   // edge j done: ring, divider, detector, pump
        nacq = acq + 14'd1;
        if (lost_ref) begin
          nst = HOLD;
        end else if (sleep_s) begin
          nst = STOP;
        end else if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (!wake_win) begin
          if (timer == 16'(WAKE_SETTLE - 1)) begin
            nwake_win = 1'b1;  nld_start = 1'b1;   // the window of 64 (DR-5)
          end
        end else if (ld_done) begin
          nld_start = 1'b1;  ngood = '0;
          if (ld_ok) begin
            nst = LOCKED;  nfail_seen = 1'b0;  nacq_fails = '0;
          end else begin
            nst = ACQUIRE;                          // Tacq still counts from the wake
          end
        end
      end

      HOLD: begin                                   // reference lost: pump off, filter holds
        if (search_req) begin
          nneed_force = 1'b1;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end
        if (!lost_ref) nst = STOP;                  // back: realign as on a wake
      end

      FAILED:
        if (search_req) begin
          nst = FORCE;  ntimer = '0;  ndo_search = 1'b0;  nfail_seen = 1'b0;  nacq_fails = '0;  nend_try = 1'b0;
        end else if (ovr_load) begin
          nband = ovr_band;
        end

      default: nst = RESET;
    endcase

    if (nst != st) ntimer = '0;                   // each state times from its entry
    if (nst != ACQUIRE) nfirst_win = 1'b0;
  end

  // state and bookkeeping
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      st         <= RESET;
      timer      <= '0;
      acq        <= '0;
      good       <= '0;
      wake_win   <= 1'b0;
      first_win  <= 1'b0;
      do_search  <= 1'b0;
      need_force <= 1'b0;
      fail_seen  <= 1'b0;
      fail_band  <= '0;
      acq_fails  <= '0;
      end_try    <= 1'b0;
      acq_w_log2 <= 4'd8;
      acq_k      <= 4'd2;
      acq_tacq   <= 4'd8;
      bs_start   <= 1'b0;
      ld_start   <= 1'b0;
    end else begin
      st         <= nst;
      timer      <= ntimer;
      acq        <= nacq;
      good       <= ngood;
      wake_win   <= nwake_win;
      first_win  <= nfirst_win;
      do_search  <= ndo_search;
      need_force <= nneed_force;
      fail_seen  <= nfail_seen;
      fail_band  <= nfail_band;
      acq_fails  <= nacq_fails;
      end_try    <= nend_try;
      if (acq_new) begin
        acq_w_log2 <= w_log2;
        acq_k      <= k_win;
        acq_tacq   <= tacq;
      end
      bs_start   <= nbs_start;
      ld_start   <= nld_start;
    end

  // outputs to the analog blocks, from the state being entered
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band      <= 5'd16;
      pfd_rst   <= 1'b1;
      force_mid <= 1'b1;
      vtoi_fast <= 1'b1;               // from power-up: the V-to-I's filters charge fast
      fast_age  <= '0;
      ring_en   <= 1'b1;
      div_rst   <= 1'b1;               // the divider held in reset with the logic: a known
                                     // state from power-up (its dynamic nodes have none)
      fail      <= 1'b0;
    end else begin
      band      <= nband;
      pfd_rst   <= !(nst == ACQUIRE || nst == LOCKED || nst == WAKE);
      force_mid <= (nst == RESET || nst == FORCE || nst == SEARCH || nst == FAILED);
      // Hold vtoi_fast for FAST_CYC cycles once raised, however short RESET or FORCE is, so the
      // V-to-I's filtered mirrors always finish their fast start
      vtoi_fast <= (nst == RESET || nst == FORCE) || (vtoi_fast && fast_age < 9'(FAST_CYC - 1));
      fast_age  <= vtoi_fast ? ((fast_age == 9'h1FF) ? fast_age : fast_age + 9'd1) : '0;
      ring_en   <= !(nst == STANDBY || nst == ALIGN);   // ALIGN stops the ring as STANDBY does
      div_rst   <= (nst == RESET || nst == ALIGN || nst == STANDBY);
      fail      <= (nst == FAILED);
    end

  // cp_en and lock: also cleared at once while the reference is lost (DR-6)
  logic run_n;
  assign run_n = rst_ref_n & ~ref_lost_fb;
  always_ff @(posedge clk_ref or negedge run_n)
    if (!run_n) begin
      cp_en <= 1'b0;
      lock  <= 1'b0;
    end else begin
      cp_en <= (nst == ACQUIRE || nst == LOCKED || nst == WAKE);
      lock  <= (nst == LOCKED);
    end

  assign state    = st;
  assign bs_run   = (st == SEARCH);
  assign ld_run   = (st == SEARCH || st == ACQUIRE || st == LOCKED || st == WAKE);
  // a window's length: 64 after a wake (DR-5), the acquisition's W in ACQUIRE, W in LOCKED;
  // lock_detect latches it when the window starts
  assign ld_log2  = (st == WAKE) ? 4'd6 : (st == ACQUIRE) ? acq_w_log2 : w_log2;
endmodule
