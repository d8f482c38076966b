// checks: the real-number loop's assertions (the design review, DR-1, DR-3 to DR-6), and its
// phase meter. Each assertion counts in `fails` and prints one line `ASSERT NAME: ...` each time
// it fires; a condition that stays false fires once a lock, wake or loss, not once a cycle.
//   phase error  e = t_fb - t_ref of each comparison: a rising fb edge paired with the rising
//                reference edge within half a reference period of it (either order).
//   DR-1  vctrl inside the window while locked: WIN_LO <= vctrl <= WIN_HI at every reference
//         edge with lock high.
//   DR-3  static phase error <= SPE_MAX wherever it locks: once lock has held SPE_SETTLE
//         comparisons, |mean e| over each following window of SPE_WIN comparisons.
//   DR-4  first comparison after a wake within one ring period: a wake is ring_en rising (the
//         logic restarts ring, divider, detector and pump on one reference edge, j); the first
//         rising fb edge after it lies within one ring period (1 / f_ring, the model ring's
//         frequency then) of reference edge j + 1, the first after ring_en rose. Judged on wakes
//         from standby; the realignment after a lost reference (the reference absent more than
//         T_REF_GONE since the last lock) is the same sequence, but its first comparison is set by
//         how far vctrl moved while the reference was away (the detector holds DN until the
//         watchdog clears cp_en), which DR-4 does not budget: it is measured (realign_err_worst)
//         and printed, not asserted.
//         The release after ALIGN is the same sequence (the logic stops the ring in ALIGN and
//         releases ring, divider, detector and pump on one edge into ACQUIRE, design review RV-14):
//         its first comparison is judged by the same bound whenever it comes, before a first lock
//         too (counted in aligns and align_err_worst, asserted as DR-4).
//   DR-5  lock flag within T_LOCK_WAKE of a wake: lock rises within T_LOCK_WAKE of ring_en rising
//         (every wake, the realignment after a lost reference included; not the release after
//         ALIGN, where ACQUIRE asks K windows of W, the plan's lock after a search).
//   DR-6  no lock flag while the reference is absent: lock high more than T_REF_GONE after the
//         last rising reference edge (polled every T_POLL).
// Wakes are counted only after the first lock (armed): the logic's reset brings ring_en up from
// unknown flop values, which is no wake. ARM_AT_START = 1 arms them from the start, for a bench
// that holds its ring_en input at 1 through the logic's reset and starts in standby (the step and
// wake benches' start, bench/model/tb_start.sv): its first wake is a wake from standby.
module checks #(
  parameter real WIN_LO      = 0.20,       // V
  parameter real WIN_HI      = 0.50,       // V: vdd - 0.20 V
  parameter real SPE_MAX     = 8e-12,      // s
  parameter int  SPE_SETTLE  = 512,        // comparisons with lock high before the first window
  parameter int  SPE_WIN     = 256,        // comparisons a window
  parameter real T_LOCK_WAKE = 1e-6,       // s
  parameter real T_REF_GONE  = 100e-9,     // s
  parameter real T_POLL      = 5e-9,       // s
  parameter bit  ARM_AT_START = 1'b0       // wakes judged before the first lock
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic ring_en,
  input  logic align,                      // the logic is in ALIGN (its state): the next ring_en
                                           // rise is ALIGN's release, not a wake
  input  logic lock,
  input  real  vctrl,                      // V
  input  real  f_ring,                     // Hz, the model ring's frequency now
  output int   fails,                      // assertions fired, all kinds
  output int   fails_dr1, fails_dr3, fails_dr4, fails_dr5, fails_dr6,
  output real  phase_err,                  // s, the last comparison's e
  output logic phase_tick,                 // toggles at each comparison
  output int   spe_windows,                // DR-3 windows checked
  output real  spe_last,                   // s, the last window's mean e
  output real  spe_worst,                  // s, the largest |mean e| of any window
  output int   wakes,                      // DR-4 wakes checked
  output real  wake_err_worst,             // s, the largest |first fb - ref j + 1| of a wake
  output int   realigns,                   // realignments after a lost reference
  output real  realign_err_worst,          // s, the same for those
  output int   aligns,                     // releases after ALIGN checked
  output real  align_err_worst             // s, the same for those
);
  timeunit 1ns; timeprecision 1fs;

  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  real t_ref, t_fb, t_ref_prev, t_ref_last, t_half;
  bit  ref_open, fb_open;
  bit  armed;                              // a lock has been seen
  bit  dr1_fired, dr6_fired;
  int  n_locked, n_win;
  real sum_win;
  real t_wake, t_wake_ref, t_wake_fb, t_lock_rise;
  bit  wake_ref_wait, wake_fb_wait, wake_judged;
  bit  gap_seen, wake_after_gap;           // the reference was absent since the last lock
  bit  align_seen, wake_is_align;          // ALIGN since the ring stopped; this rise is its release

  initial begin
    fails = 0; fails_dr1 = 0; fails_dr3 = 0; fails_dr4 = 0; fails_dr5 = 0; fails_dr6 = 0;
    phase_err = 0.0; phase_tick = 1'b0; spe_windows = 0; spe_last = 0.0; spe_worst = 0.0;
    wakes = 0; wake_err_worst = 0.0; realigns = 0; realign_err_worst = 0.0;
    gap_seen = 0; wake_after_gap = 0; align_seen = 0; wake_is_align = 0;
    aligns = 0; align_err_worst = 0.0;
    t_ref = -1.0; t_fb = -1.0; t_ref_prev = -1.0; t_ref_last = -1.0; t_half = 2e-9;
    ref_open = 0; fb_open = 0; armed = ARM_AT_START; dr1_fired = 0; dr6_fired = 0;
    n_locked = 0; n_win = 0; sum_win = 0.0;
    t_wake = -1.0; t_wake_ref = -1.0; t_wake_fb = -1.0; t_lock_rise = -1.0;
    wake_ref_wait = 0; wake_fb_wait = 0; wake_judged = 1;
  end

  task automatic fire(input string name, input string msg);
    fails++;
    $display("ASSERT %s: %s (t = %0.3f us)", name, msg, now_s() * 1e6);
  endtask

  // one comparison: the phase meter and DR-3
  task automatic compare(input real e);
    phase_err = e;
    phase_tick = !phase_tick;
    if (!lock) begin
      n_locked = 0; n_win = 0; sum_win = 0.0;
      return;
    end
    n_locked++;
    if (n_locked <= SPE_SETTLE) return;
    sum_win += e;
    n_win++;
    if (n_win == SPE_WIN) begin
      spe_last = sum_win / SPE_WIN;
      spe_windows++;
      if ((spe_last < 0.0 ? -spe_last : spe_last) > spe_worst)
        spe_worst = spe_last < 0.0 ? -spe_last : spe_last;
      if (spe_last > SPE_MAX || spe_last < -SPE_MAX) begin
        fails_dr3++;
        fire("DR-3", $sformatf("static phase error %0.2f ps beyond %0.1f ps while locked",
                               spe_last * 1e12, SPE_MAX * 1e12));
      end
      n_win = 0; sum_win = 0.0;
    end
  endtask

  // DR-4: both edges of a wake known
  task automatic judge_wake();
    real err, t_ring;
    if (wake_judged || wake_ref_wait || wake_fb_wait) return;
    wake_judged = 1;
    err = t_wake_fb - t_wake_ref;
    t_ring = 1.0 / f_ring;
    if (wake_is_align) begin
      aligns++;
      if ((err < 0.0 ? -err : err) > align_err_worst) align_err_worst = err < 0.0 ? -err : err;
      $display("# release after ALIGN at %0.3f us: first fb edge %0.1f ps from reference edge j + 1 (ring period %0.1f ps)",
               t_wake * 1e6, err * 1e12, t_ring * 1e12);
      if (err > t_ring || err < -t_ring) begin
        fails_dr4++;
        fire("DR-4", $sformatf("first comparison after ALIGN %0.1f ps apart, beyond one ring period (%0.1f ps)",
                               err * 1e12, t_ring * 1e12));
      end
      return;
    end
    if (wake_after_gap) begin
      realigns++;
      if ((err < 0.0 ? -err : err) > realign_err_worst) realign_err_worst = err < 0.0 ? -err : err;
      $display("# realignment after the reference's return at %0.3f us: first fb edge %0.1f ps from reference edge j + 1 (ring period %0.1f ps; not asserted)",
               t_wake * 1e6, err * 1e12, t_ring * 1e12);
      return;
    end
    wakes++;
    if ((err < 0.0 ? -err : err) > wake_err_worst) wake_err_worst = err < 0.0 ? -err : err;
    $display("# wake at %0.3f us: first fb edge %0.1f ps from reference edge j + 1 (ring period %0.1f ps)",
             t_wake * 1e6, err * 1e12, t_ring * 1e12);
    if (err > t_ring || err < -t_ring) begin
      fails_dr4++;
      fire("DR-4", $sformatf("first comparison after the wake %0.1f ps apart, beyond one ring period (%0.1f ps)",
                             err * 1e12, t_ring * 1e12));
    end
  endtask

  always @(posedge ref_clk) begin : on_ref
    real t;
    t = now_s();
    if (t_ref_last > 0.0) t_half = 0.5 * (t - t_ref_last);
    t_ref_last = t;
    if (fb_open && t - t_fb < t_half) begin
      fb_open = 0;
      compare(t_fb - t);
    end else begin
      ref_open = 1; t_ref = t; fb_open = 0;
    end
    // DR-1
    if (lock && (vctrl < WIN_LO || vctrl > WIN_HI)) begin
      if (!dr1_fired) begin
        dr1_fired = 1;
        fails_dr1++;
        fire("DR-1", $sformatf("locked with vctrl %0.4f V outside %0.2f to %0.3f V", vctrl, WIN_LO, WIN_HI));
      end
    end
    if (!lock) dr1_fired = 0;
    // DR-4: reference edge j + 1
    if (wake_ref_wait) begin
      wake_ref_wait = 0; t_wake_ref = t;
      judge_wake();
    end
  end

  always @(posedge fb) begin : on_fb
    real t;
    t = now_s();
    if (ref_open && t - t_ref < t_half) begin
      ref_open = 0;
      compare(t - t_ref);
    end else begin
      fb_open = 1; t_fb = t; ref_open = 0;
    end
    if (wake_fb_wait && t > t_wake) begin
      wake_fb_wait = 0; t_wake_fb = t;
      judge_wake();
    end
  end

  always @(posedge lock) begin
    armed = 1;
    gap_seen = 0;
    t_lock_rise = now_s();
  end

  always @(align) if (align) align_seen = 1;

  // DR-4 and DR-5: each wake; DR-4 alone for the release after ALIGN
  always @(posedge ring_en) begin : on_wake
    real tw;
    if (align_seen) begin
      align_seen = 0;
      t_wake = now_s();
      wake_is_align = 1; wake_after_gap = 0;
      wake_ref_wait = 1; wake_fb_wait = 1; wake_judged = 0;
    end else if (armed && now_s() > 0.0) begin   // time 0: the flops' first values, no wake
      wake_is_align = 0;
      tw = now_s();
      t_wake = tw;
      wake_after_gap = gap_seen;
      wake_ref_wait = 1; wake_fb_wait = 1; wake_judged = 0;
      #(T_LOCK_WAKE * 1e9);
      if (!(t_lock_rise > tw)) begin
        fails_dr5++;
        fire("DR-5", $sformatf("no lock flag within %0.2f us of the wake at %0.3f us",
                               T_LOCK_WAKE * 1e6, tw * 1e6));
      end
    end
  end

  // DR-6: the reference absent, lock high
  initial forever begin
    #(T_POLL * 1e9);
    if (t_ref_last > 0.0 && now_s() - t_ref_last > T_REF_GONE) gap_seen = 1;
    if (lock && t_ref_last > 0.0 && now_s() - t_ref_last > T_REF_GONE) begin
      if (!dr6_fired) begin
        dr6_fired = 1;
        fails_dr6++;
        fire("DR-6", $sformatf("lock high %0.1f ns after the last reference edge",
                               (now_s() - t_ref_last) * 1e9));
      end
    end else if (!lock) dr6_fired = 0;
  end
endmodule
