// The logic bench: bosring_ctrl (rtl/) closed around the real-number models (model/) in Verilator
// with --timing. One case a run, chosen by +case=NAME; each prints its checks and ends with
//   RESULT NAME PASS|FAIL
// and, for the two short-band cases, FLAG (1 if the case ended in the fail flag) and FALSE_LOCKS
// (rising edges of lock). Every wait is bounded by a count of reference cycles or of simulated
// ns; a case that runs past its bound fails. Cases and their reasons: bench/logic/README.md.
module tb;
  timeunit 1ns; timeprecision 1fs;

  localparam real VDD   = 0.70;
  localparam real VMID  = VDD / 2.0;
  localparam real TCQ   = 0.020;            // ns: the logic's clock-to-output, seen by the models
  localparam real WIN_LO = 0.20, WIN_HI = VDD - 0.20;   // the control window, V

  // ---- the logic ----------------------------------------------------------------------------
  logic        clk_ref = 1'b0, rst_n = 1'b0, sleep = 1'b0, cfg_we = 1'b0;
  logic [3:0]  cfg_addr = 4'h8;
  logic [15:0] cfg_wdata = '0;
  logic [15:0] cfg_rdata;
  logic [4:0]  band;
  logic        cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail;
  logic        fb, q4, pd_wide, ref_lost;   // q4: the divider's last stage, the flop's clock (RV-22)

  bosring_ctrl dut (.clk_ref, .rst_n, .fb, .sleep, .pd_wide, .ref_lost, .cfg_we, .cfg_addr,
                    .cfg_wdata, .cfg_rdata, .band, .cp_en, .pfd_rst, .force_mid, .vtoi_fast,
                    .ring_en, .div_rst, .lock, .fail);

  // ---- the analog blocks, a clock-to-output after the logic ---------------------------------
  logic [4:0] band_d = 5'd16;
  logic       cp_en_d = 1'b0, pfd_rst_d = 1'b1, force_mid_d = 1'b1, ring_en_d = 1'b1,
              div_rst_d = 1'b1, lock_d = 1'b0, vtoi_fast_d = 1'b1;
  always @(band)      band_d      <= #(TCQ) band;
  always @(cp_en)     cp_en_d     <= #(TCQ) cp_en;
  always @(pfd_rst)   pfd_rst_d   <= #(TCQ) pfd_rst;
  always @(force_mid) force_mid_d <= #(TCQ) force_mid;
  always @(ring_en)   ring_en_d   <= #(TCQ) ring_en;
  always @(div_rst)   div_rst_d   <= #(TCQ) div_rst;
  always @(lock)      lock_d      <= #(TCQ) lock;
  always @(vtoi_fast) vtoi_fast_d <= #(TCQ) vtoi_fast;

  // v_lo, v_hi: the control range the loop can hold. The pump's self-cascoded sources leave
  // saturation about 0.15 V from either rail (ip/cp.sp), so past these the ring model runs no
  // faster or slower and a band that needs more cannot hold its target (DR-7).
  real  speed = 1.0, v_lo = 0.15, v_hi = VDD - 0.15, v_init = 0.0;
  real  i_cp, g_mid, v_th, vctrl, v_c1;
  logic ck, up, dn, load = 1'b0, tick, en_cp;

  // the V-to-I's start: settled from time 0 in every case but the cold starts from power-up
  // (rv18_*), which call u_vtoi.power_up() before reset is released
  real  vscale;
  vtoi  u_vtoi (.fast(vtoi_fast_d), .scale(vscale));

  ring  u_ring (.en(ring_en_d), .far(1'b0), .band(band_d), .vctrl, .speed, .vscale, .v_lo, .v_hi, .ck);
  div16 u_div  (.clk(ck), .rst(div_rst_d), .fb, .q4);
  pfd   u_pfd  (.ref_clk(clk_ref), .fb, .rst(pfd_rst_d), .up, .dn, .pd_wide);
  reflost u_rl (.clk(q4), .dn, .lock(lock_d), .cp_en(cp_en_d), .en_cp, .ref_lost);
  cp    u_cp   (.up, .dn, .en(en_cp), .vctrl, .i_out(i_cp));
  vmid  u_vmid (.force_mid(force_mid_d), .g(g_mid), .v_th);
  assign tick = ck ^ clk_ref;
  lpf   u_lpf  (.i_cp, .g(g_mid), .v_th, .tick, .load, .v_init, .vctrl, .v_c1);

  // ---- the reference ------------------------------------------------------------------------
  real  fref = 250e6;                       // Hz
  logic ref_on = 1'b1;
  initial forever begin
    #(0.5e9 / fref);
    if (ref_on) clk_ref = !clk_ref;
    else        clk_ref = 1'b0;             // stopped low
  end

  // ---- states (the STATUS encoding) ---------------------------------------------------------
  localparam int S_RESET = 0, S_FORCE = 1, S_SEARCH = 2, S_ALIGN = 3, S_ACQUIRE = 4,
                 S_LOCKED = 5, S_STOP = 6, S_STANDBY = 7, S_WAKE = 8, S_HOLD = 9, S_FAIL = 10;
  function automatic int st();
    return int'(dut.state);
  endfunction

  // ---- bookkeeping ----------------------------------------------------------------------------
  string case_name;
  int    errs = 0;
  int    cyc = 0;                           // reference cycles since time 0
  int    lock_rises = 0, fail_rises = 0, searches = 0, wakes = 0;
  int    aligns = 0;                        // ALIGN to ACQUIRE releases seen
  int    lock_high = 0, lock_high_max = 0;  // reference cycles of the current and longest lock
  int    kept = -1;                         // band kept by the last search
  bit    over_thr = 0;                      // the last search's band was past the fail threshold
  int    over_thr_n = 0;                    // searches that ended so
  bit    band_found = 0;                    // a search ended or a band was written since reset
  int    wide_seen = 0;                     // cycles with pd_wide high while cp_en
  int    prev_state = S_RESET;
  logic  p_cp_en = 0, p_pfd_rst = 1, p_ring_en = 1, p_div_rst = 1, p_lock = 0, p_fail = 0;
  real   t_wake = -1.0, t_lock = -1.0;      // ns
  int    c_wake = 0, c_lock = 0;            // their cycles
  real   vctrl_at_lock = 0.0;
  real   t_fb_first = -1.0;             // first fb edge after the last wake, ns
  int    seen[11];
  int    win_total = 0, win_count_ok = 0, win_ok = 0;   // windows of W in ACQUIRE and LOCKED
  localparam int FAST_CYC = 384;            // rtl/seq.sv's least vtoi_fast
  logic  p_fast = 1;
  int    fast_cycles = 0, fast_pulses = 0;  // cycles of the current vtoi_fast pulse, pulses ended
  real   t_fast_rise = 0.0, fast_ns_min = -1.0;   // ns

  // time now, ns (now() is read into a real first: Verilator 5.046 truncates it to whole
  // time units inside an expression)
  function automatic real now();
    real t;
    t = $realtime;
    return t;
  endfunction

  task automatic error(input string msg);
    errs++;
    $display("  check failed: %s (t = %0.1f ns, state %0d)", msg, now(), st());
  endtask

  // Sampled a nanosecond after each rising reference edge, when the logic has settled.
  // Checks that hold in every case: the plan's output combinations and orderings.
  always @(posedge clk_ref) begin
    #(0.2);
    cyc++;
    seen[st()]++;
    if (cp_en && (pfd_rst || !ring_en || div_rst || force_mid))
      error("cp_en high with the detector, ring or divider not released, or force_mid on");
    if (fail && (lock || cp_en)) error("fail with lock or cp_en high");
    if (lock && st() != S_LOCKED) error("lock high outside LOCKED");
    // the V-to-I's fast start: high in RESET and FORCE, and once raised for at least FAST_CYC
    // cycles (1.2 us at 280 MHz and more), however short those states are
    if (!vtoi_fast && (st() == S_RESET || st() == S_FORCE)) error("vtoi_fast low in RESET or FORCE");
    // the logic's reset leaves its synchroniser two cycles after rst_n
    if (vtoi_fast && !(st() == S_RESET || st() == S_FORCE) && fast_cycles >= FAST_CYC + 2)
      error("vtoi_fast held past FAST_CYC outside RESET and FORCE");
    if (p_fast && !vtoi_fast) begin
      fast_pulses++;
      if (fast_cycles < FAST_CYC) error($sformatf("vtoi_fast high for %0d cycles, under %0d", fast_cycles, FAST_CYC));
      if (fast_ns_min < 0.0 || now() - t_fast_rise < fast_ns_min) fast_ns_min = now() - t_fast_rise;
    end
    if (vtoi_fast && (!p_fast || !rst_n)) begin
      if (!p_fast) t_fast_rise = now();
      fast_cycles = 0;
    end
    if (vtoi_fast && rst_n) fast_cycles++;
    // STANDBY: edge k turns the pump off and resets the detector, edge k + 1 stops the ring
    if (p_ring_en && !ring_en) begin
      if (p_cp_en || !p_pfd_rst) error("ring stopped on the same edge as the pump (edge k, k + 1)");
      if (!div_rst) error("ring stopped without the divider reset");
    end
    // WAKE: ring, divider, detector and pump on one edge
    if (!p_ring_en && ring_en && st() == S_WAKE) begin
      t_fb_first = -1.0;
      if (!(cp_en && !pfd_rst && !div_rst && !p_cp_en && p_pfd_rst && p_div_rst))
        error("wake: ring_en, div_rst, pfd_rst and cp_en not on one edge");
      wakes++;
      t_wake = now();  c_wake = cyc;
    end
    // ALIGN: the ring stopped with the divider in reset; ACQUIRE releases ring, divider, detector
    // and pump on one edge, as WAKE does (design review RV-14)
    if (st() == S_ALIGN && (ring_en || !div_rst || !pfd_rst || cp_en))
      error("ALIGN: ring running, or divider or detector out of reset, or pump on");
    if (prev_state == S_ALIGN && st() == S_ACQUIRE) begin
      aligns++;
      if (!(ring_en && cp_en && !pfd_rst && !div_rst && !p_ring_en && !p_cp_en && p_pfd_rst && p_div_rst))
        error("ALIGN to ACQUIRE: ring_en, div_rst, pfd_rst and cp_en not on one edge");
    end
    if (st() == S_SEARCH && prev_state != S_SEARCH) searches++;
    if (prev_state == S_SEARCH && (st() == S_ALIGN || st() == S_FAIL)) begin
      kept = int'(band);
      over_thr = dut.u_seq.end_try;
      if (over_thr) over_thr_n++;
    end
    if (prev_state != st() && (st() == S_ACQUIRE || st() == S_WAKE) && int'(band) == 16 && !band_found)
      error("ACQUIRE or WAKE on the reset band 16 with no band found or written (RV-21)");
    if (prev_state == S_SEARCH && st() == S_ALIGN) band_found = 1;
    if (dut.u_regs.ovr_load) band_found = 1;
    if (!rst_n) band_found = 0;
    if (lock && !p_lock) begin
      lock_rises++;
      t_lock = now();  c_lock = cyc;  vctrl_at_lock = vctrl;
      if (vctrl < WIN_LO || vctrl > WIN_HI)
        error($sformatf("locked with vctrl %0.3f V outside the window (DR-1)", vctrl));
    end
    if (fail && !p_fail) fail_rises++;
    lock_high = lock ? lock_high + 1 : 0;
    if (lock_high > lock_high_max) lock_high_max = lock_high;
    if (pd_wide && cp_en) wide_seen++;
    if (dut.ld_done && (st() == S_ACQUIRE || st() == S_LOCKED)) begin
      int w;
      w = 1 << int'(dut.u_lock.win_log2);             // the window's own, latched length
      win_total++;
      if (int'(dut.count) >= w - 1 && int'(dut.count) <= w + 1) win_count_ok++;
      if (dut.ld_ok) win_ok++;
    end
    p_cp_en = cp_en;  p_pfd_rst = pfd_rst;  p_ring_en = ring_en;  p_div_rst = div_rst;
    p_lock = lock;  p_fail = fail;  prev_state = st();  p_fast = vtoi_fast;
  end

  // +trace=N: a line every N reference cycles, for debugging a case
  int trace_every = 0;
  initial void'($value$plusargs("trace=%d", trace_every));
  always @(posedge clk_ref) begin
    #(0.25);
    if (trace_every > 0 && cyc % trace_every == 0)
      $display("  %9.1f ns st %0d band %0d vctrl %0.4f v1 %0.4f count %0d wide %0b cp %0b up %0b dn %0b i %0.1e f %0.4f GHz",
               now(), st(), band, vctrl, v_c1, dut.count, pd_wide, cp_en, up, dn, i_cp,
               u_ring.f_hz(band, vctrl) / 1e9);
  end

  // ---- stimulus helpers ---------------------------------------------------------------------
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
    #(0.3);
  endtask

  // a register write on the next reference edge; the address parks on STATUS0. wr_cyc: the
  // number of the edge it landed on (cyc counts the edges)
  int wr_cyc = -1;
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk_ref);
    cfg_addr = a;  cfg_wdata = d;  cfg_we = 1'b1;
    @(negedge clk_ref);
    cfg_we = 1'b0;  cfg_addr = 4'h8;
    wr_cyc = cyc;
  endtask

  task automatic rdt(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk_ref);
    cfg_addr = a;
    #(0.1);
    d = cfg_rdata;
    cfg_addr = 4'h8;
  endtask

  task automatic power_up(input int hold = 10);
    rst_n = 1'b0;
    repeat (hold) @(posedge clk_ref);
    #(0.5);
    rst_n = 1'b1;
  endtask

  // wait for lock, fail or a state, each at most n reference cycles; 1 if it came
  task automatic wait_lock(input int n, output bit got);
    got = 0;
    repeat (n) begin
      @(posedge clk_ref); #(0.3);
      if (lock) begin got = 1; break; end
    end
  endtask
  task automatic wait_fail(input int n, output bit got);
    got = 0;
    repeat (n) begin
      @(posedge clk_ref); #(0.3);
      if (fail) begin got = 1; break; end
    end
  endtask
  task automatic wait_state(input int s, input int n, output bit got);
    got = 0;
    repeat (n) begin
      @(posedge clk_ref); #(0.3);
      if (st() == s) begin got = 1; break; end
    end
  endtask

  // ---- the fb counter's windows (design review RV-19) ---------------------------------------
  // Every window of lock_detect: c0, the edge that raised its start (it begins, and latches its
  // length, on the next edge, c0 + 1); c1, the edge that raised done; its length in reference
  // cycles, c1 - c0 - 1; its count and ok; the state it began in; the search and the
  // acquisition (ALIGN's releases) it belongs to. A write that lands on edge c reaches the
  // windows with c0 >= c; the window it lands in has c0 < c <= c1.
  typedef struct packed { int c0; int c1; int len; int count; int s; int srch; int acq; bit ok; } win_t;
  win_t wins[$];
  int   win_c0 = -1, win_st = 0, win_srch = 0, win_acq = 0;
  bit   show_wins = 0;
  initial show_wins = $test$plusargs("wins");
  always @(posedge clk_ref) begin
    #(0.22);                                // after the bookkeeping above (cyc, searches, aligns)
    if (dut.u_lock.done && win_c0 >= 0) begin
      win_t w;
      w.c0 = win_c0;  w.c1 = cyc;  w.len = cyc - win_c0 - 1;  w.count = int'(dut.count);
      w.s = win_st;  w.srch = win_srch;  w.acq = win_acq;  w.ok = dut.ld_ok;
      wins.push_back(w);
      if (show_wins)
        $display("  window: edges %0d to %0d, %0d cycles, count %0d, ok %0b, state %0d, search %0d, acquisition %0d",
                 w.c0, w.c1, w.len, w.count, w.ok, w.s, w.srch, w.acq);
      win_c0 = -1;
    end
    if (dut.u_lock.start && dut.u_lock.run) begin
      win_c0 = cyc;  win_st = st();  win_srch = searches;  win_acq = aligns;
    end
  end

  // wait (at most n cycles) for a window's start in state s; key >= 0 also asks, in SEARCH, the
  // SAR bit under trial (4 down to 0, not the pair's final measurement), in ACQUIRE the good
  // windows in a row before it. Returns just after the edge that raised start (edge c0).
  task automatic wait_win(input int s, input int key, input int n, output bit got);
    got = 0;
    repeat (n) begin
      @(posedge clk_ref); #(0.3);
      if (dut.u_lock.start && dut.u_lock.run && st() == s &&
          (key < 0 ||
           (s == S_SEARCH && int'(dut.u_search.bitpos) == key && !dut.u_search.final_meas) ||
           (s == S_ACQUIRE && int'(dut.u_seq.good) == key))) begin
        got = 1;  break;
      end
    end
  endtask

  // index of the window the edge c fell in (c0 < c <= c1), or of the first window begun at or
  // after c (c0 >= c); -1 if none
  function automatic int win_at(input int c);
    foreach (wins[i]) if (wins[i].c0 < c && c <= wins[i].c1) return i;
    return -1;
  endfunction
  function automatic int win_after(input int c);
    foreach (wins[i]) if (wins[i].c0 >= c) return i;
    return -1;
  endfunction

  // a register write landed on edge c, j cycles into a window of len0: that window ends with
  // len0 and passes (ok when want_ok), the next begun in state s runs len1 and passes
  task automatic check_next_window(input int c, input int len0, input int len1, input int s,
                                   input bit want_ok);
    int i, k;
    i = win_at(c);
    if (i < 0) begin error("no window ran when the write landed"); return; end
    $display("  write landed %0d cycles into a window: it ran %0d cycles (count %0d, ok %0b)",
             c - wins[i].c0 - 1, wins[i].len, wins[i].count, wins[i].ok);
    if (wins[i].len != len0)
      error($sformatf("the window the write landed in ran %0d cycles, not its latched %0d",
                      wins[i].len, len0));
    if (want_ok && !wins[i].ok) error("the window the write landed in failed");
    k = -1;
    foreach (wins[m]) if (k < 0 && wins[m].c0 >= c && wins[m].s == s) k = m;
    if (k < 0) begin error("no window begun after the write"); return; end
    $display("  the next window (state %0d) ran %0d cycles (count %0d, ok %0b)", wins[k].s,
             wins[k].len, wins[k].count, wins[k].ok);
    if (wins[k].len != len1)
      error($sformatf("the next window ran %0d cycles, not the written %0d", wins[k].len, len1));
    if (want_ok && !wins[k].ok) error("the next window failed");
  endtask

  // every window of search sr ran len cycles; returns how many there were
  task automatic check_search_windows(input int sr, input int len, output int n);
    n = 0;
    foreach (wins[i])
      if (wins[i].s == S_SEARCH && wins[i].srch == sr) begin
        n++;
        if (wins[i].len != len)
          error($sformatf("search %0d: a window of %0d cycles, not %0d (edges %0d to %0d)", sr,
                          wins[i].len, len, wins[i].c0, wins[i].c1));
      end
    if (n == 0) error($sformatf("search %0d: no window", sr));
  endtask

  // acquisition a (after ALIGN's a-th release): every window ran len cycles; good, the windows
  // that passed in a row at its end (lock rises on the K-th)
  task automatic check_acq_windows(input int a, input int len, output int n, output int good);
    n = 0;  good = 0;
    foreach (wins[i])
      if (wins[i].s == S_ACQUIRE && wins[i].acq == a) begin
        n++;
        good = wins[i].ok ? good + 1 : 0;
        if (wins[i].len != len)
          error($sformatf("acquisition %0d: a window of %0d cycles, not %0d (edges %0d to %0d)", a,
                          wins[i].len, len, wins[i].c0, wins[i].c1));
      end
    if (n == 0) error($sformatf("acquisition %0d: no window", a));
  endtask

  // ---- the model ring's mid-rail frequencies, for targets and expected bands -----------------
  function automatic real f_mid(input int b);        // Hz at vdd/2, at this speed
    return u_ring.f_hz(5'(b), VMID);
  endfunction
  // target at band position p (between bands by frequency ratio; beyond the ends by the end step)
  function automatic real f_at(input real p);
    int  b;
    real x;
    b = (p < 0.0) ? 0 : (p >= 31.0) ? 30 : int'($floor(p));
    x = p - real'(b);
    return f_mid(b) * $pow(f_mid(b + 1) / f_mid(b), x);
  endfunction
  function automatic real f_dist(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction
  function automatic int nearest_band(input real f_target);
    int  best = 0;
    real d, dbest = 1e30;
    for (int b = 0; b < 32; b++) begin
      d = (f_mid(b) > f_target) ? f_mid(b) - f_target : f_target - f_mid(b);
      if (d < dbest) begin dbest = d; best = b; end
    end
    return best;
  endfunction
  // vctrl at which band b runs at f (bisection on the model's curve; the ring is monotonic in v)
  function automatic real v_for(input int b, input real f);
    real lo = 0.0, hi = VDD, m;
    repeat (40) begin
      m = 0.5 * (lo + hi);
      if (u_ring.f_hz(5'(b), m) < f) lo = m; else hi = m;
    end
    return 0.5 * (lo + hi);
  endfunction

  // ---- reusable case bodies -----------------------------------------------------------------
  localparam int LOCK_BOUND = 20000;        // reference cycles, cold start to lock

  // cold start to lock; checks the kept band against exp_band (-1: not checked)
  task automatic cold_lock(input int exp_band, output bit ok);
    bit got;
    power_up();
    wait_lock(LOCK_BOUND, got);
    ok = got;
    if (!got) error($sformatf("no lock within %0d reference cycles", LOCK_BOUND));
    // the nearer of the pair as the search can tell it: within one count of M (DR-2: the search
    // lands within half a step plus one count), so a target nearly midway may keep either band
    if (exp_band >= 0 && kept != exp_band && !(kept >= 0 && kept < 32 &&
        f_dist(f_mid(kept), 16.0 * fref) <= f_dist(f_mid(exp_band), 16.0 * fref) + 16.0 * fref / 128.0))
      error($sformatf("search kept band %0d, the nearer of the pair is %0d (more than one count nearer)",
                      kept, exp_band));
    if (fail_rises) error("fail raised");
  endtask

  // band k is as near the target f as band e, within one count of m (the search's resolution)
  function automatic bit near_enough(input int k, input int e, input real f, input int m);
    return k == e || (k >= 0 && k < 32 && f_dist(f_mid(k), f) <= f_dist(f_mid(e), f) + f / real'(m));
  endfunction

  // lock holds for n more reference cycles
  task automatic holds(input int n);
    int drops = 0;
    repeat (n) begin
      @(posedge clk_ref); #(0.3);
      if (!lock) drops++;
    end
    if (drops) error($sformatf("lock low for %0d of %0d cycles after it rose", drops, n));
  endtask

  // DR-2: a target at band position p; the kept band is the nearer one, and the loop locks
  task automatic case_target(input real p);
    bit ok;
    int exp_band;
    fref = f_at(p) / 16.0;
    exp_band = nearest_band(f_at(p));
    $display("  target at band position %0.2f: fref %0.2f MHz, nearest band %0d", p, fref / 1e6,
             exp_band);
    cold_lock(exp_band, ok);
    if (ok) holds(1024);
    $display("  kept %0d, lock after %0.2f us, vctrl %0.3f V", kept, t_lock / 1e3, vctrl_at_lock);
  endtask

  // a reference of f: cold lock, nearest band, and the lock holds
  task automatic case_ref(input real f);
    bit ok;
    fref = f;
    cold_lock(nearest_band(16.0 * f), ok);
    if (ok) holds(2048);
    $display("  fref %0.0f MHz: band %0d, lock after %0.2f us, vctrl %0.3f V", f / 1e6, kept,
             t_lock / 1e3, vctrl_at_lock);
  endtask

  // every band short of the target (speed < 1) or beyond it (speed > 1): fail, never lock
  task automatic case_short(input real spd);
    bit got;
    speed = spd;
    power_up();
    wait_fail(LOCK_BOUND, got);
    if (!got) error("no fail flag");
    cycles(4096);                                       // stays failed, pump off, no lock
    if (!fail) error("fail flag dropped");
    if (lock_rises) error($sformatf("lock rose %0d times", lock_rises));
    $display("  speed %0.2f: kept band %0d, fail %0d, lock rises %0d", spd, kept, fail, lock_rises);
    $display("FLAG %0d", got && fail);
    $display("FALSE_LOCKS %0d", lock_rises);
  endtask

  // the top band, its V-to-I at its limit v_hi, short of 4 GHz by `short` (a fraction)
  task automatic top_band_short(input real vh, input real short);
    v_hi  = vh;
    speed = 1.0;
    speed = 4.0e9 * (1.0 - short) / u_ring.f_hz(5'd31, vh);
    fref  = 250e6;
    $display("  ring speed %0.4f: band 31 %0.4f GHz at its limit %0.2f V, %0.4f GHz at mid-rail",
             speed, u_ring.f_hz(5'd31, VDD) / 1e9, vh, f_mid(31) / 1e9);
  endtask

  // lock, sleep 10 us and wake; lock comes back within 1 us, after one window of 64 that follows
  // the settling time (DR-5), with no search
  task automatic case_wake(input real f);
    bit got;
    real v_sleep;
    int  c_sleep;
    fref = f;
    cold_lock(nearest_band(16.0 * f), got);
    if (!got) return;
    holds(512);
    @(negedge clk_ref);
    sleep = 1'b1;
    wait_state(S_STANDBY, 8, got);
    if (!got) error("STANDBY not reached within 8 cycles of sleep");
    v_sleep = vctrl;
    c_sleep = cyc;
    cycles(int'(10e-6 * fref));                           // 10 us asleep
    if (ring_en || cp_en || !div_rst || !pfd_rst) error("standby outputs wrong");
    $display("  droop over 10 us of standby: %0.2f mV", (v_sleep - vctrl) * 1e3);
    if (v_sleep - vctrl > 25e-3) error("filter droop over 25 mV");
    @(negedge clk_ref);
    sleep = 1'b0;
    lock_rises = 0;
    wait_lock(int'(2e-6 * fref), got);
    if (!got) error("no lock within 2 us of the wake");
    else begin
      $display("  wake to lock: %0.1f ns, %0d cycles (settling 128 + window 64)",
               t_lock - t_wake, c_lock - c_wake);
      if (t_lock - t_wake > 1000.0) error("lock later than 1 us after the wake (DR-5)");
      if (c_lock - c_wake < 128 + 64) error("lock before settling and a window of 64 (DR-5)");
      holds(1024);
    end
    if (searches != 1) error($sformatf("%0d searches: a wake must not search", searches));
  endtask

  // RV-21: release sleep after a reset while asleep; with a band written the wake runs on it and
  // locks within 1 us, without one it searches first
  task automatic rv21_wake(input bit written, output bit got);
    @(negedge clk_ref);
    sleep = 1'b0;
    t_rv21 = now();
    wait_lock(LOCK_BOUND, got);
    if (!got) error("no lock after the wake");
    else if (written) begin
      $display("  wake to lock: %0.1f ns", t_lock - t_wake);
      if (t_lock - t_wake > 1000.0) error("lock later than 1 us after the wake (DR-5)");
    end
    if (written && searches != 0) error($sformatf("%0d searches after a wake on a written band", searches));
    if (!written && searches != 1) error($sformatf("%0d searches, not 1, after a wake with no band written", searches));
    if (fail_rises) error("fail raised");
  endtask
  real t_rv21 = 0.0;

  // ---- DR-4: the first fb edge after a wake meets reference edge j + 1 within a ring period ----
  always @(posedge fb)
    if (t_wake > 0.0 && t_fb_first < 0.0 && now() > t_wake) t_fb_first = now();
  always @(posedge clk_ref) begin
    #(0.25);
    if (t_wake > 0.0 && cyc == c_wake + 2) begin
      real err, t_ring;
      err    = t_fb_first - (t_wake - 0.2 + 1e9 / fref);
      t_ring = 1e9 / u_ring.f_hz(band, vctrl);
      $display("  wake at %0.1f ns: first fb edge %0.1f ps from reference edge j + 1 (ring period %0.1f ps)",
               t_wake, err * 1e3, t_ring * 1e3);
      if (t_fb_first < 0.0 || err > t_ring || err < -t_ring)
        error($sformatf("first fb edge after the wake %0.1f ps from reference edge j + 1 (DR-4)",
                        err * 1e3));
    end
  end

  // ---- the cases ----------------------------------------------------------------------------
  initial begin
    bit got;
    logic [15:0] d, r_before[4], r_after[4];
    real t_stop, t_cp, t_lk, t_en, v_hold, v_lock;
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    $display("# case %s", case_name);
    case (case_name)
      // DR-2: targets beside bands with c mod 4 = 0 and 3, at band 0, at band 31, beyond the ends
      "dr2_c8_near8":     case_target(8.25);
      "dr2_c8_near9":     case_target(8.75);
      "dr2_c11_near11":   case_target(11.25);
      "dr2_c11_near12":   case_target(11.75);
      "dr2_band0_near0":  case_target(0.25);
      "dr2_band0_near1":  case_target(0.75);
      "dr2_band31_near30":case_target(30.25);
      "dr2_band31_near31":case_target(30.75);
      "dr2_beyond_low":   case_target(-0.6);
      "dr2_beyond_high":  case_target(31.6);

      // every band short of the target, every band beyond it: fail, no lock flag
      "short_all_short":  case_short(0.45);
      "short_all_beyond": case_short(1.5);

      // the top band 0.3% short with vctrl at its limit: the loop slips a cycle every ~330;
      // its count is within one of W in every window, its detector pulses are not
      "slip_0p3pct": begin
        top_band_short(0.38, 0.003);
        power_up();
        wait_fail(60000, got);
        if (lock_high_max > 256 + 16)
          error($sformatf("lock held %0d cycles while slipping (one window is 256)", lock_high_max));
        if (wide_seen == 0) error("no wide detector pulse: the case does not slip");
        if (win_count_ok == 0) error("no window within one of W: the case does not test the pulse rule");
        if (win_ok != 0) error($sformatf("%0d windows judged good while slipping", win_ok));
        if (!got) error("no fail flag after two acquisitions on the band (DR-7)");
        $display("  kept %0d, lock rises %0d (longest %0d cycles), searches %0d, fail %0d",
                 kept, lock_rises, lock_high_max, searches, fail);
        $display("  windows of W: %0d, %0d of them within one count of W, %0d good (no wide pulse)",
                 win_total, win_count_ok, win_ok);
      end

      // DR-7: a band that cannot hold the target: the second failed acquisition ends in fail
      "dr7_band_cannot_hold": begin
        top_band_short(0.37, 0.015);
        power_up();
        wait_fail(60000, got);
        if (!got) error("no fail flag within 60000 cycles");
        if (searches != 2) error($sformatf("%0d searches, not 2", searches));
        if (lock_rises) error("lock rose");
        cycles(4096);
        if (searches != 2 || !fail) error("searched again after fail");
        $display("  kept %0d, searches %0d, fail %0d after %0.1f us", kept, searches, fail,
                 now() / 1e3);
      end

      // references across the range
      "ref_220": case_ref(220e6);
      "ref_250": case_ref(250e6);
      "ref_280": case_ref(280e6);

      // DR-5: wake from standby, at the slowest and the fastest reference
      "dr5_wake_220": case_wake(220e6);
      "dr5_wake_280": case_wake(280e6);

      // DR-5: sleep held through reset: STANDBY with the band register's code, woken without a
      // search, the filter charged as a stored part's would be
      "dr5_wake_from_reset": begin
        int code;
        fref = 250e6;
        code = nearest_band(16.0 * fref);
        v_init = v_for(code, 16.0 * fref) - 0.005;     // locked vctrl less a short standby's droop
        #(0.1);  load = 1'b1;  #(1.0);  load = 1'b0;
        sleep = 1'b1;
        power_up();
        wait_state(S_STANDBY, 16, got);
        if (!got) error("not in STANDBY after reset with sleep held");
        if (ring_en || cp_en) error("ring or pump on in STANDBY");
        if (band != 5'd16) error("band after reset is not the band register's 16");
        wr(4'h0, 16'((code << 2) | 2));                  // CTRL: band override, the stored code
        cycles(4);
        if (int'(band) != code) error("band override not loaded in STANDBY");
        cycles(256);
        @(negedge clk_ref);
        sleep = 1'b0;
        wait_lock(int'(2e-6 * fref), got);
        if (!got) error("no lock within 2 us of the wake");
        else begin
          $display("  wake to lock: %0.1f ns, %0d cycles", t_lock - t_wake, c_lock - c_wake);
          if (t_lock - t_wake > 1000.0) error("lock later than 1 us after the wake (DR-5)");
          if (c_lock - c_wake < 128 + 64) error("lock before settling and a window of 64");
          holds(1024);
        end
        if (searches != 0) error($sformatf("%0d searches after a wake with a stored code", searches));
        if (int'(band) != code) error("band changed");
        if (wakes != 1) error($sformatf("%0d wakes, not 1", wakes));
      end

      // DR-6: the reference stops while locked, then returns
      "dr6_ref_lost": begin
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
          holds(512);
          @(posedge clk_ref);
          $display("  vctrl %0.4f V locked, before the reference stops", vctrl);
          v_lock = vctrl;
          t_stop = now();
          ref_on = 1'b0;
          t_cp = -1.0;  t_lk = -1.0;  t_en = -1.0;
          repeat (400) begin                              // 400 ns, in steps of 0.25 ns
            #(0.25);
            if (t_cp < 0.0 && !cp_en) t_cp = now();
            if (t_lk < 0.0 && !lock) t_lk = now();
            if (t_en < 0.0 && !en_cp) t_en = now();
          end
          $display("  reference stopped: the pump open (lost-reference flop) after %0.1f ns, cp_en low after %0.1f ns, lock low after %0.1f ns",
                   t_en - t_stop, t_cp - t_stop, t_lk - t_stop);
          // t_stop is a rising reference edge, so the missing edge is due a period after it (the
          // reference then stops low); the flop acts at the divider's q4 falling edge, half a
          // period after fb rises (design review RV-17, RV-22): within a period of the missing edge
          if (t_en < 0.0 || t_en - t_stop > 2.0e9 / fref) error("pump not opened within a reference period of the missing edge (RV-17)");
          if (t_cp < 0.0 || t_cp - t_stop > 100.0) error("cp_en not low within 100 ns (DR-6)");
          if (t_lk < 0.0 || t_lk - t_stop > 100.0) error("lock not low within 100 ns (DR-6)");
          $display("  holdover droop %0.2f mV (RV-17: at most 10)", (v_lock - vctrl) * 1e3);
          if (v_lock - vctrl > 10e-3 || vctrl - v_lock > 10e-3) error("holdover droop past 10 mV (RV-17)");
          d = cfg_rdata;                                  // parked on STATUS0; no clock to read on
          if (!d[11]) error("STATUS.ref_lost not set while the reference is away");
          v_hold = vctrl;
          #(2000.0);
          $display("  holdover: vctrl %0.4f V at cp_en low + 400 ns, %0.4f V 2 us later",
                   v_hold, vctrl);
          if (v_hold - vctrl > 2e-3 || vctrl - v_hold > 2e-3) error("filter not held");
          wakes = 0;  lock_rises = 0;
          ref_on = 1'b1;
          wait_lock(LOCK_BOUND, got);
          if (!got) error("no lock after the reference returned");
          if (wakes != 1) error($sformatf("%0d realignments as on a wake, not 1", wakes));
          if (seen[S_HOLD] == 0) error("HOLD not passed");
          rdt(4'h8, d);
          if (!d[11]) error("STATUS.ref_lost not held after the return");
          wr(4'h8, 16'h0800);
          rdt(4'h8, d);
          if (d[11]) error("STATUS.ref_lost not cleared by writing 1");
          if (searches != 1) error("searched again");
          $display("  relocked %0.2f us after the return, %0d wake", (t_lock - t_stop - 2400.0) / 1e3,
                   wakes);
        end
      end

      // RV-18: a cold start from power-up, the V-to-I's filtered mirrors at the rails: vtoi_fast
      // in RESET and FORCE charges them, so the search runs on a settled V-to-I
      "rv18_cold_250", "rv18_cold_280": begin
        fref = (case_name == "rv18_cold_280") ? 280e6 : 250e6;
        #(0.1);                                   // after the models' own start at time 0
        u_vtoi.power_up();
        power_up();
        wait_state(S_SEARCH, LOCK_BOUND, got);
        if (!got) error("no SEARCH");
        $display("  V-to-I at the search's start: %0.2f%% of its settled fixed current (ring at %0.2f%%)",
                 100.0 * u_vtoi.x, 100.0 * vscale);
        if (u_vtoi.x < 0.99) error("the V-to-I not within 1% when the search starts (RV-18)");
        wait_lock(LOCK_BOUND, got);
        if (!got) error($sformatf("no lock within %0d reference cycles", LOCK_BOUND));
        if (fail_rises) error("fail raised");
        if (got) holds(1024);
        $display("  kept %0d, lock after %0.2f us", kept, t_lock / 1e3);
      end

      // DR-7 above; sleep in odd places
      "sleep_one_cycle": begin
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
          holds(256);
          @(posedge clk_ref);  #(0.5);
          sleep = 1'b1;
          @(posedge clk_ref);  #(0.5);
          sleep = 1'b0;
          wait_state(S_STANDBY, 8, got);
          if (!got) error("STANDBY not reached after a one-cycle sleep");
          lock_rises = 0;
          wait_lock(4000, got);
          if (!got) error("no lock after a one-cycle sleep");
          else $display("  one-cycle sleep: standby, wake, lock again %0.1f ns after the wake",
                        t_lock - t_wake);
          if (wakes != 1) error($sformatf("%0d wakes, not 1", wakes));
          if (searches != 1) error("searched again");
          holds(512);
        end
      end
      "sleep_in_search": begin
        fref = 250e6;
        power_up();
        wait_state(S_SEARCH, 2000, got);
        cycles(300);
        @(negedge clk_ref);
        sleep = 1'b1;
        cycles(500);
        if (st() != S_STANDBY) error("not in STANDBY while asleep");
        @(negedge clk_ref);
        sleep = 1'b0;
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock after sleeping in the search");
        if (searches != 2) error($sformatf("%0d searches, not 2 (the interrupted one is redone)", searches));
        if (kept != nearest_band(16.0 * fref)) error("wrong band kept");
        if (got) holds(512);
      end
      "sleep_in_acquire": begin
        fref = 250e6;
        power_up();
        wait_state(S_ACQUIRE, 8000, got);
        cycles(100);
        @(negedge clk_ref);
        sleep = 1'b1;
        cycles(500);
        @(negedge clk_ref);
        sleep = 1'b0;
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock after sleeping in acquisition");
        if (searches != 1) error("searched again");
        if (wakes != 1) error($sformatf("%0d wakes, not 1", wakes));
        if (got) holds(512);
      end
      "sleep_released_early": begin
        // two cycles of sleep in FORCE: released before STANDBY is reached
        fref = 250e6;
        power_up();
        wait_state(S_FORCE, 100, got);
        cycles(50);
        @(negedge clk_ref);
        sleep = 1'b1;
        cycles(2);
        @(negedge clk_ref);
        sleep = 1'b0;
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock");
        if (seen[S_STANDBY] == 0) error("STANDBY not passed");
        if (kept != nearest_band(16.0 * fref)) error("wrong band kept");
        if (got) holds(512);
      end

      // CTRL band override: written in FORCE, it loads the band and FORCE goes straight to ALIGN
      "ovr_band_loaded": begin
        int code;
        fref = 250e6;
        code = nearest_band(16.0 * fref);
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h0, 16'((code << 2) | 2));
        cycles(2);
        if (int'(band) != code) error("override band not loaded in FORCE");
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock on the override band");
        if (searches != 0) error($sformatf("%0d searches with the band override", searches));
        if (seen[S_ALIGN] == 0) error("ALIGN not passed");
        if (int'(band) != code) error("band moved");
        if (got) holds(1024);
        $display("  override band %0d: lock after %0.2f us, no search", code, t_lock / 1e3);
      end
      // an override band that cannot hold the target: the re-search ignores the override (DR-7)
      "ovr_band_wrong": begin
        fref = 250e6;
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h0, 16'((2 << 2) | 2));                      // band 2: 9 bands short of 4 GHz
        wait_lock(40000, got);
        if (!got) error("no lock after the override band failed");
        if (searches != 1) error($sformatf("%0d searches, not 1", searches));
        if (kept != nearest_band(16.0 * fref)) error("wrong band kept by the re-search");
        if (got) holds(1024);
        $display("  override band 2 failed; re-search kept %0d, lock after %0.2f us", kept,
                 t_lock / 1e3);
      end
      // FAIL holds the pump off and lock low until a search is asked for; then it searches again
      "fail_search_request": begin
        speed = 0.45;
        power_up();
        wait_fail(LOCK_BOUND, got);
        if (!got) error("no fail flag");
        cycles(2000);
        if (!fail || cp_en || lock) error("FAIL not held");
        wr(4'h0, 16'h0001);
        cycles(4);
        if (fail) error("fail flag not cleared by the search request");
        wait_fail(LOCK_BOUND, got);
        if (!got) error("no fail flag after the second search");
        if (searches != 2) error($sformatf("%0d searches, not 2", searches));
        if (lock_rises) error("lock rose");
      end

      // register writes: 0 and too large to M, W, K and Tforce; every undefined address
      "regs_zero", "regs_too_large": begin
        bit zero;
        logic [15:0] m_v, w_v, k_v, tf_v;
        zero = (case_name == "regs_zero");
        fref = 250e6;
        power_up();
        cycles(8);
        m_v = zero ? 16'd0 : 16'd15;  w_v = zero ? 16'd0 : 16'd15;
        k_v = zero ? 16'd0 : 16'd15;  tf_v = zero ? 16'd0 : 16'hFFFF;
        wr(4'h1, (16'd16 << 8) | (16'd10 << 4) | m_v);   // SEARCH0: Tband 16, threshold 10, M
        wr(4'h2, tf_v);                                   // SEARCH1: Tforce
        wr(4'h3, (16'd8 << 8) | (k_v << 4) | w_v);        // LOCK: Tacq 8, K, W
        rdt(4'h1, d);
        if (d[3:0] != (zero ? 4'd6 : 4'd8)) error($sformatf("M_LOG2 read %0d", d[3:0]));
        if (d[15:4] != 12'h10A) error("SEARCH0's other fields moved");
        rdt(4'h2, d);
        if (d != (zero ? 16'd4 : 16'd1023)) error($sformatf("TFORCE read %0d", d));
        rdt(4'h3, d);
        if (d[3:0] != (zero ? 4'd5 : 4'd10)) error($sformatf("W_LOG2 read %0d", d[3:0]));
        if (d[7:4] != (zero ? 4'd1 : 4'd8)) error($sformatf("K read %0d", d[7:4]));
        begin
          logic [15:0] s0, s1, lk;
          rdt(4'h1, s0);  rdt(4'h2, s1);  rdt(4'h3, lk);
          $display("  read back: M 2^%0d, W 2^%0d, K %0d, Tforce %0d", s0[3:0], lk[3:0], lk[7:4], s1);
        end
        wr(4'h0, 16'h0001);                               // search request with these values
        wait_lock(60000, got);
        if (!got) error("no lock with the clamped values");
        else holds(zero ? 256 : 4096);
        if (fail_rises) error("fail raised");
      end
      "regs_undefined": begin
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        for (int a = 0; a < 4; a++) rdt(4'(a), r_before[a]);
        for (int a = 0; a < 16; a++)
          if (a >= 4 && a != 8) begin
            wr(4'(a), 16'hFFFF);
            rdt(4'(a), d);
            if (a != 9 && d != 16'd0) error($sformatf("undefined address %0d reads %h", a, d));
          end
        for (int a = 0; a < 4; a++) begin
          rdt(4'(a), r_after[a]);
          if (r_after[a] != r_before[a]) error($sformatf("register %0d changed", a));
        end
        if (got) holds(2048);
      end

      // ---- design review RV-19: registers written while a count runs ----------------------------
      // W written while locked, 2, 128 and 255 cycles into a window of 256 (255: the write lands
      // on the edge before the window's end compare) and on the edge that ends it (256): the
      // window ends at 256 and passes, the next runs 32; lock holds throughout
      "rv19_w_write_early", "rv19_w_write_middle", "rv19_w_write_last", "rv19_w_write_end": begin
        int j;
        j = (case_name == "rv19_w_write_early") ? 2 : (case_name == "rv19_w_write_middle") ? 128 :
            (case_name == "rv19_w_write_last") ? 255 : 256;
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
          holds(512);
          wait_win(S_LOCKED, -1, 1024, got);
          if (!got) error("no window begun in LOCKED");
          cycles(j);
          wr(4'h3, 16'h0825);                             // LOCK: Tacq 8, K 2, W 32
          holds(2048);
          check_next_window(wr_cyc, 256, 32, S_LOCKED, 1'b1);
        end
      end
      // W written during a wake's window of 64, 32 cycles in: that window runs 64 and the lock
      // comes after it; LOCKED's windows run the written W (1024)
      "rv19_w_write_wake": begin
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
          holds(256);
          @(posedge clk_ref);  #(0.5);
          sleep = 1'b1;
          @(posedge clk_ref);  #(0.5);
          sleep = 1'b0;
          lock_rises = 0;
          wait_win(S_WAKE, -1, 400, got);
          if (!got) error("no window begun in WAKE");
          cycles(32);
          wr(4'h3, 16'h082A);                             // LOCK: Tacq 8, K 2, W 1024
          wait_lock(400, got);
          if (!got) error("no lock after the wake's window");
          holds(2560);
          check_next_window(wr_cyc, 64, 1024, S_LOCKED, 1'b1);
          if (wakes != 1) error($sformatf("%0d wakes, not 1", wakes));
          if (searches != 1) error("searched again");
        end
      end

      // M written during the search (128 to 64): 2 cycles into the first trial's count, 64 into
      // the third's, 127 into the last's. Every count of that search runs 128, the nearest band
      // is kept and the loop locks; a search request then searches with M = 64
      "rv19_m_write_early", "rv19_m_write_middle", "rv19_m_write_last": begin
        int bp, j, n, e;
        bp = (case_name == "rv19_m_write_early") ? 4 : (case_name == "rv19_m_write_middle") ? 2 : 0;
        j  = (case_name == "rv19_m_write_early") ? 2 : (case_name == "rv19_m_write_middle") ? 64 : 127;
        fref = 250e6;
        e = nearest_band(16.0 * fref);
        power_up();
        wait_win(S_SEARCH, bp, 4000, got);
        if (!got) error("the trial under test never began its count");
        cycles(j);
        wr(4'h1, 16'h10A6);                               // SEARCH0: Tband 16, threshold 10, M 64
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock after the search the write landed in");
        if (!near_enough(kept, e, 16.0 * fref, 128)) error($sformatf("kept band %0d, nearest %0d", kept, e));
        check_search_windows(1, 128, n);
        $display("  search 1 (M written %0d cycles into trial %0d's count): %0d counts, kept %0d",
                 j, 5 - bp, n, kept);
        if (got) holds(512);
        wr(4'h0, 16'h0001);                               // the next search takes M = 64
        wait_state(S_SEARCH, 2000, got);
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock after the second search");
        if (searches != 2) error($sformatf("%0d searches, not 2", searches));
        if (!near_enough(kept, e, 16.0 * fref, 64)) error($sformatf("second search kept %0d, nearest %0d", kept, e));
        check_search_windows(2, 64, n);
        $display("  search 2: %0d counts, kept %0d", n, kept);
        if (got) holds(512);
        if (fail_rises) error("fail raised");
      end

      // K (with W and Tacq, one register) written during an acquisition begun with K = 3, W 256,
      // Tacq 8: 2 cycles into its first window, 128 into the window after one good one, and 255
      // into the window after two good ones (its last: it raises lock). That acquisition keeps
      // its windows of 256 and locks on exactly 3 good windows in a row, with no failed
      // acquisition; LOCKED's windows then take the written W, and the next acquisition (after a
      // search request) the written K and W. The last write is K 1, W 32, Tacq 1: Tacq = 288
      // cycles, far below the cycles the acquisition has spent, so a live read ended it at once.
      "rv19_k_write_early", "rv19_k_write_middle", "rv19_k_write_last": begin
        int key, j, n, g, k1, w1;
        logic [15:0] lk;
        key = (case_name == "rv19_k_write_early") ? 0 : (case_name == "rv19_k_write_middle") ? 1 : 2;
        j   = (case_name == "rv19_k_write_early") ? 2 : (case_name == "rv19_k_write_middle") ? 128 : 255;
        lk  = (key == 2) ? 16'h0115 : 16'h0447;            // K 1, W 32, Tacq 1 / K 4, W 128, Tacq 4
        k1  = (key == 2) ? 1 : 4;
        w1  = (key == 2) ? 32 : 128;
        fref = 250e6;
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h3, 16'h0838);                               // LOCK: Tacq 8, K 3, W 256
        wait_win(S_ACQUIRE, key, 8000, got);
        if (!got) error("the acquisition's window under test never began");
        cycles(j);
        wr(4'h3, lk);
        wait_lock(4000, got);
        if (!got) error("no lock in the acquisition the write landed in");
        if (searches != 1) error($sformatf("%0d searches: the acquisition failed", searches));
        holds(1024);
        check_acq_windows(1, 256, n, g);
        $display("  acquisition 1 (LOCK written %0d cycles into a window after %0d good): %0d windows, lock on %0d good in a row",
                 j, key, n, g);
        if (g != 3) error($sformatf("lock on %0d good windows in a row, not the latched K = 3", g));
        begin
          int k;
          k = -1;
          foreach (wins[m]) if (k < 0 && wins[m].s == S_LOCKED) k = m;
          if (k < 0) error("no window in LOCKED");
          else if (wins[k].len != w1)
            error($sformatf("LOCKED's first window ran %0d cycles, not the written W %0d", wins[k].len, w1));
        end
        wr(4'h0, 16'h0001);                               // the next acquisition takes K, W, Tacq
        wait_state(S_SEARCH, 2000, got);
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock in the next acquisition");
        if (searches != 2) error($sformatf("%0d searches, not 2", searches));
        check_acq_windows(2, w1, n, g);
        $display("  acquisition 2: %0d windows, lock on %0d good in a row", n, g);
        if (g != k1) error($sformatf("lock on %0d good windows in a row, not the written K = %0d", g, k1));
        if (got) holds(512);
        if (fail_rises) error("fail raised");
      end

      // the fail threshold written during the search: every band 4% short of the target (ring
      // speed), M = 256, the search begun with threshold 15 (5.9%); threshold 7 (2.7%, the floor
      // at M = 256) written 2 cycles into the first trial's count, 128 into the third's, 255 into
      // the last's. That search keeps band 31 and passes (its latched 15); the next, after a
      // search request, fails on the written 7
      "rv19_thr_write_early", "rv19_thr_write_middle", "rv19_thr_write_last": begin
        int bp, j, n;
        logic [15:0] d0;
        bp = (case_name == "rv19_thr_write_early") ? 4 : (case_name == "rv19_thr_write_middle") ? 2 : 0;
        j  = (case_name == "rv19_thr_write_early") ? 2 : (case_name == "rv19_thr_write_middle") ? 128 : 255;
        fref = 250e6;
        speed = 1.0;
        speed = 16.0 * fref / 1.04 / f_mid(31);
        $display("  ring speed %0.4f: band 31 at mid-rail %0.4f GHz, 4%% short", speed, f_mid(31) / 1e9);
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h1, 16'h10F8);                               // SEARCH0: Tband 16, threshold 15, M 256
        wait_win(S_SEARCH, bp, 4000, got);
        if (!got) error("the trial under test never began its count");
        cycles(j);
        wr(4'h1, 16'h1078);                               // SEARCH0: Tband 16, threshold 7, M 256
        rdt(4'h1, d0);
        if (d0 != 16'h1078) error($sformatf("SEARCH0 read %h, not 1078", d0));
        wait_state(S_ALIGN, 4000, got);
        if (!got) error("the search the write landed in did not end in ALIGN (its threshold is 15)");
        if (kept != 31) error($sformatf("kept band %0d, not 31", kept));
        if (fail_rises) error("fail raised by the search the write landed in");
        check_search_windows(1, 256, n);
        wait_lock(LOCK_BOUND, got);
        $display("  search 1: kept %0d, fail %0d, lock %0b", kept, fail_rises, got);
        if (!got) error("no lock on band 31");
        if (over_thr) error("the first search's band was judged past threshold 15");
        wr(4'h0, 16'h0001);                               // the next search takes threshold 7
        wait_state(S_ALIGN, LOCK_BOUND, got);
        if (!got) error("the next search did not end");
        if (!over_thr) error("the next search did not judge band 31 past the written threshold 7");
        if (searches != 2) error($sformatf("%0d searches, not 2", searches));
        if (kept != 31) error($sformatf("second search kept %0d, not 31", kept));
        $display("  search 2: kept %0d, past the threshold %0b, count %0d of 256", kept, over_thr, dut.count);
        // an end band past the threshold gets one acquisition (RV-23); this one reaches 4 GHz
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock in the end band's one acquisition");
        if (fail_rises) error("fail raised");
        if (searches != 2) error("searched again");
      end

      // the fail threshold's floor: written 0 it reads 10 at M = 64, 8 at 128, 7 at 256 (half the
      // largest band step, 2%, plus one count of M, rounded up in 1/256 of M). Then M = 64 with a
      // written threshold of 1 (the old floor, 0.4%) and the target midway between bands 3 and 4,
      // the largest step in the reference's range (3.5%): the nearest band passes and locks
      "rv19_thr_floor_m64": begin
        int e;
        logic [15:0] d0;
        fref = f_at(3.5) / 16.0;
        e = nearest_band(16.0 * fref);
        $display("  target at band position 3.50 (step %0.2f%%): fref %0.2f MHz, nearest band %0d",
                 100.0 * (f_mid(4) / f_mid(3) - 1.0), fref / 1e6, e);
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h1, 16'h1006);  rdt(4'h1, d0);
        if (d0[7:4] != 4'd10) error($sformatf("threshold 0 at M = 64 read %0d, not 10", d0[7:4]));
        wr(4'h1, 16'h1007);  rdt(4'h1, d0);
        if (d0[7:4] != 4'd8) error($sformatf("threshold 0 at M = 128 read %0d, not 8", d0[7:4]));
        wr(4'h1, 16'h1008);  rdt(4'h1, d0);
        if (d0[7:4] != 4'd7) error($sformatf("threshold 0 at M = 256 read %0d, not 7", d0[7:4]));
        wr(4'h1, 16'h1016);  rdt(4'h1, d0);               // threshold 1 at M = 64
        if (d0 != 16'h10A6) error($sformatf("SEARCH0 read %h, not 10A6", d0));
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock: the nearest band failed the threshold");
        if (fail_rises) error("fail raised on the nearest band");
        if (!near_enough(kept, e, 16.0 * fref, 64)) error($sformatf("kept band %0d, nearest %0d", kept, e));
        foreach (wins[i])
          if (wins[i].s == S_SEARCH)
            $display("  search count %0d of %0d", wins[i].count, wins[i].len);
        $display("  kept %0d, fail %0d, lock %0b", kept, fail_rises, got);
        if (got) holds(1024);
      end

      // RV-21: rst_n pulsed while asleep after a lock, then a wake with no write: band holds the
      // reset value, so the wake must run FORCE and SEARCH
      "rv21_reset_asleep_wake", "rv21_reset_asleep_band_written": begin
        int code;
        bit written;
        written = (case_name == "rv21_reset_asleep_band_written");
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
          code = kept;
          holds(256);
          @(negedge clk_ref);
          sleep = 1'b1;
          wait_state(S_STANDBY, 8, got);
          cycles(100);
          rst_n = 1'b0;
          cycles(10);
          #(0.5);
          rst_n = 1'b1;
          searches = 0;  lock_rises = 0;  wakes = 0;
          wait_state(S_STANDBY, 16, got);
          if (!got) error("not in STANDBY after a reset with sleep held");
          if (band != 5'd16) error("band after reset is not 16");
          if (written) wr(4'h0, 16'((code << 2) | 2));
          cycles(int'(2e-6 * fref));
          rv21_wake(written, got);
          if (int'(band) != code) error($sformatf("locked on band %0d, not %0d", band, code));
          if (got) holds(1024);
          $display("  band %0d, searches %0d, wakes %0d, lock %0.2f us after sleep fell, vtoi_fast pulses %0d (shortest %0.0f ns)",
                   band, searches, wakes, (t_lock - t_rv21) / 1e3, fast_pulses, fast_ns_min);
        end
      end

      // RV-21: power-up with sleep held and the V-to-I at the rails; the wake with no write searches,
      // the wake on a written band (the host's step for a stored band) locks within 1 us
      "rv21_power_up_asleep_wake", "rv21_power_up_asleep_band_written": begin
        int code;
        bit written;
        written = (case_name == "rv21_power_up_asleep_band_written");
        fref = 250e6;
        code = nearest_band(16.0 * fref);
        if (written) begin
          v_init = v_for(code, 16.0 * fref) - 0.005;      // a stored part's filter, 5 mV drooped
          #(0.1);  load = 1'b1;  #(1.0);  load = 1'b0;
        end
        #(0.1);
        u_vtoi.power_up();
        sleep = 1'b1;
        power_up();
        wait_state(S_STANDBY, 16, got);
        if (!got) error("not in STANDBY after reset with sleep held");
        if (written) wr(4'h0, 16'((code << 2) | 2));
        cycles(written ? FAST_CYC + 16 : int'(10e-6 * fref));
        $display("  V-to-I at the wake: %0.3f%% of its settled fixed current", 100.0 * u_vtoi.x);
        if (u_vtoi.x < 0.99) error("the V-to-I not within 1% at the wake");
        rv21_wake(written, got);
        if (!written && !near_enough(kept, code, 16.0 * fref, 128)) error("wrong band kept");
        if (got) holds(1024);
        $display("  band %0d, searches %0d, wakes %0d, vtoi_fast pulses %0d (shortest %0.0f ns)",
                 band, searches, wakes, fast_pulses, fast_ns_min);
      end

      // RV-21: sleep held through power-up and released one reference cycle after rst_n
      "rv21_reset_sleep_one_cycle": begin
        fref = 250e6;
        #(0.1);
        u_vtoi.power_up();
        sleep = 1'b1;
        power_up();
        @(posedge clk_ref);  #(0.5);
        sleep = 1'b0;
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock");
        if (searches != 1) error($sformatf("%0d searches, not 1", searches));
        if (!near_enough(kept, nearest_band(16.0 * fref), 16.0 * fref, 128)) error("wrong band kept");
        if (fail_rises) error("fail raised");
        if (got) holds(1024);
        $display("  standby passed %0d cycles, band %0d, lock after %0.2f us, shortest vtoi_fast %0.0f ns",
                 seen[S_STANDBY], kept, t_lock / 1e3, fast_ns_min);
      end

      // RV-23: every band beyond the target, band 0 5.5% fast at mid-rail, past the default
      // threshold (3.9%) but reaching the target inside the window: one acquisition, lock.
      // At 4.5% (5.8 counts of 128 against the threshold's 5) the count read 133 once the filter
      // was recomputed for issue 23, as vctrl was a little further from mid-rail at the count.
      "rv23_band0_past_threshold": begin
        fref = f_mid(0) / 1.055 / 16.0;
        $display("  fref %0.2f MHz: band 0 at mid-rail %0.2f%% fast, reaches the target at %0.3f V",
                 fref / 1e6, 100.0 * (f_mid(0) / (16.0 * fref) - 1.0), v_for(0, 16.0 * fref));
        power_up();
        wait_lock(LOCK_BOUND, got);
        if (!got) error("no lock on band 0");
        if (kept != 0) error($sformatf("kept band %0d, not 0", kept));
        if (!over_thr) error("band 0 not judged past the threshold: the case does not test RV-23");
        if (fail_rises) error("fail raised");
        if (searches != 1) error($sformatf("%0d searches, not 1", searches));
        if (got) holds(2048);
        $display("  kept %0d past the threshold %0b, lock after %0.2f us, vctrl %0.3f V", kept,
                 over_thr, t_lock / 1e3, vctrl_at_lock);
      end

      // RV-24: LOCK at its extremes, written in FORCE: the acquisition still locks
      "rv24_lock_0128", "rv24_lock_011a", "rv24_lock_042a": begin
        logic [15:0] v;
        v = (case_name == "rv24_lock_0128") ? 16'h0128 : (case_name == "rv24_lock_011a") ? 16'h011A : 16'h042A;
        fref = 250e6;
        power_up();
        wait_state(S_FORCE, 16, got);
        wr(4'h3, v);
        wait_lock(LOCK_BOUND, got);
        if (!got) error($sformatf("no lock with LOCK = %h", v));
        if (fail_rises) error("fail raised");
        if (searches != 1) error($sformatf("%0d searches, not 1 (an acquisition timed out)", searches));
        if (aligns != 1) error($sformatf("%0d acquisitions, not 1", aligns));
        if (got) holds(2048);
        $display("  LOCK %h: lock after %0.2f us, %0d search, %0d acquisition", v, t_lock / 1e3,
                 searches, aligns);
      end

      // RV-24: K 8, W 1024, TACQ 1 written asleep, and a search requested in WAKE
      "rv24_k8_w1024_wake": begin
        fref = 250e6;
        cold_lock(nearest_band(16.0 * fref), got);
        if (got) begin
        holds(256);
        @(negedge clk_ref);
        sleep = 1'b1;
        wait_state(S_STANDBY, 8, got);
        wr(4'h3, 16'h018A);
        cycles(64);
        @(negedge clk_ref);
        sleep = 1'b0;
        wait_state(S_WAKE, 8, got);
        if (!got) error("no WAKE");
        cycles(16);
        wr(4'h0, 16'h0001);
        t_stop = now();
        lock_rises = 0;  fail_rises = 0;
        wait_lock(40000, got);
        if (!got) error("no lock with K 8, W 1024, TACQ 1");
        if (fail_rises) error("fail raised");
        if (searches != 2) error($sformatf("%0d searches, not 2 (the requested one timed out)", searches));
        if (got) holds(2048);
        $display("  lock %0.2f us after the request, searches %0d, acquisitions %0d",
                 (t_lock - t_stop) / 1e3, searches, aligns);
        end
      end

      default: begin
        if (case_name.substr(0, 8) == "reset_in_") reset_case(case_name.substr(9, case_name.len() - 1));
        else error("unknown case");
      end
    endcase
    $display("RESULT %s %s", case_name, errs == 0 ? "PASS" : "FAIL");
    $finish;
  end

  // ---- reset in every state: outputs at once to RESET's, then a normal start --------------------
  task automatic reset_case(input string s_name);
    bit got;
    int s;
    case (s_name)
      "reset": s = S_RESET;     "force": s = S_FORCE;       "search": s = S_SEARCH;
      "align": s = S_ALIGN;     "acquire": s = S_ACQUIRE;   "locked": s = S_LOCKED;
      "stop": s = S_STOP;       "standby": s = S_STANDBY;   "wake": s = S_WAKE;
      "hold": s = S_HOLD;       "fail": s = S_FAIL;
      default: begin error("unknown state"); return; end
    endcase
    fref = 250e6;
    if (s == S_FAIL) speed = 0.45;
    power_up();
    case (s)
      S_RESET: begin @(posedge clk_ref); #(0.5); got = (st() == S_RESET); end
      S_STOP, S_STANDBY, S_WAKE: begin
        wait_lock(LOCK_BOUND, got);
        @(negedge clk_ref);
        sleep = 1'b1;
        if (s == S_STOP) wait_state(S_STOP, 8, got);
        else if (s == S_STANDBY) begin wait_state(S_STANDBY, 8, got); cycles(20); end
        else begin
          wait_state(S_STANDBY, 8, got);
          cycles(20);
          @(negedge clk_ref);
          sleep = 1'b0;
          wait_state(S_WAKE, 8, got);
          cycles(60);
        end
      end
      S_HOLD: begin
        wait_lock(LOCK_BOUND, got);
        ref_on = 1'b0;
        #(500.0);
        ref_on = 1'b1;
        wait_state(S_HOLD, 8, got);
      end
      default: wait_state(s, LOCK_BOUND, got);
    endcase
    if (!got) begin error($sformatf("state %s not reached", s_name)); return; end
    #(0.3);
    $display("  reset asserted at %0.1f ns in state %0d", now(), st());
    if (st() != s) error("not in the state under test when reset was asserted");
    rst_n = 1'b0;
    #(0.5);
    if (band != 5'd16 || cp_en || !pfd_rst || !force_mid || !ring_en || !div_rst || lock || fail)
      error("outputs not at RESET's values at once");
    cycles(8);
    if (st() != S_RESET) error("not in RESET");
    sleep = 1'b0;
    lock_rises = 0;  fail_rises = 0;  searches = 0;  kept = -1;
    #(0.5);
    rst_n = 1'b1;
    if (s == S_FAIL) begin
      wait_fail(LOCK_BOUND, got);
      if (!got) error("no fail flag after reset (all bands short)");
      if (lock_rises) error("lock rose");
    end else begin
      wait_lock(LOCK_BOUND, got);
      if (!got) error("no lock after reset");
      if (kept != nearest_band(16.0 * fref)) error("wrong band kept after reset");
      if (searches != 1) error($sformatf("%0d searches after reset, not 1", searches));
    end
  endtask

  // every case ends within its own bounds; this is the last guard (simulated time, not wall)
  initial begin
    real max_ns;
    if (!$value$plusargs("max_ns=%f", max_ns)) max_ns = 400000.0;
    #(max_ns);
    error($sformatf("ran past %0.0f ns of simulated time", max_ns));
    $display("RESULT %s FAIL", case_name);
    $finish;
  end
endmodule
