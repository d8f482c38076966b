// bosring_ctrl: the control logic of bosring, on the reference clock (the architecture, "Logic:
// bosring_ctrl"; rtl/README.md holds the register map and the rules it keeps).
//   seq          start-up sequencer, standby, wake and divider realignment; owns every output
//   band_search  binary search of the band, ending on the nearer of the bracketing pair (DR-2)
//   lock_detect  fb counted in its own domain (Gray), windows judged by count and by pd_wide
//   ref_watch    the reference watchdog in the fb domain (DR-6)
//   regs         CTRL, SEARCH, LOCK, STATUS
//   sync         two-flop synchronisers: reset release, sleep, pd_wide, the Gray counts
// pd_wide is the one input beyond the plan's ports: the window flop beside the detector gives 1
// when the last detector pulse (up or dn) was wider than 200 ps, which no reference-clocked
// logic can measure; lock needs it low through every window (rtl/README.md). ref_lost, from the
// lost-reference flop beside the detector (design review RV-17), and vtoi_fast, the V-to-I's fast
// start (RV-18), are the two the design reviews added.
module bosring_ctrl (
  input  logic        clk_ref,         // the reference, 220 to 280 MHz
  input  logic        rst_n,           // asynchronous, active low
  input  logic        fb,              // divider output, asynchronous to clk_ref
  input  logic        sleep,           // asynchronous: standby while high
  input  logic        pd_wide,         // asynchronous: last detector pulse wider than 200 ps
  input  logic        ref_lost,        // asynchronous: a reference edge missed while locked (RV-17)
  input  logic        cfg_we,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata,
  output logic [4:0]  band,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        force_mid,
  output logic        vtoi_fast,       // the V-to-I's gate filters shorted (RV-18)
  output logic        ring_en,
  output logic        div_rst,
  output logic        lock,
  output logic        fail
);
  // resets: asserted at once, released on each domain's own clock
  logic rst_ref_n, rst_fb_n;
  sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync u_rst_fb  (.clk(fb),      .rst_n(rst_n), .d(1'b1), .q(rst_fb_n));

  logic sleep_s;
  sync u_sleep (.clk(clk_ref), .rst_n(rst_ref_n), .d(sleep), .q(sleep_s));

  // registers
  logic        search_req, ovr, ovr_load, lost_clr;
  logic [4:0]  ovr_band;
  logic [3:0]  m_log2, fail_thr, w_log2, k_win, tacq;
  logic [7:0]  tband;
  logic [15:0] tforce;
  logic [3:0]  state;
  logic [11:0] count;
  logic        ref_lost_fb, lost_ref, lost_sticky;

  regs u_regs (
    .clk_ref, .rst_ref_n, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata,
    .search_req, .ovr, .ovr_band, .ovr_load,
    .m_log2, .fail_thr, .tband, .tforce, .w_log2, .k_win, .tacq,
    .st_state(state), .st_band(band), .st_lock(lock), .st_fail(fail),
    .st_ref_lost(lost_ref | lost_sticky), .st_count(count), .lost_clr);

  // STATUS.ref_lost: held after the reference returns, until written 1 to clear
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)    lost_sticky <= 1'b0;
    else if (lost_ref) lost_sticky <= 1'b1;
    else if (lost_clr) lost_sticky <= 1'b0;

  ref_watch u_watch (.clk_ref, .rst_ref_n, .fb, .rst_fb_n, .ref_lost_pd(ref_lost), .ref_lost_fb,
                     .lost_ref);

  // the fb counter serves the search (windows of M) and the lock tests (W, or 64 after a wake)
  logic       bs_run, bs_start, bs_meas_start, bs_done, bs_fail;
  logic [4:0] bs_trial, bs_kept;
  logic [3:0] bs_log2;                 // the search's M, latched at its start (RV-19)
  logic       ld_run, ld_start, ld_done, ld_ok;
  logic [3:0] ld_log2;

  lock_detect u_lock (
    .clk_ref, .rst_ref_n, .fb, .rst_fb_n, .pd_wide,
    .run(ld_run), .start(ld_start | bs_meas_start),
    .len_log2(bs_run ? bs_log2 : ld_log2),
    .done(ld_done), .count, .ok(ld_ok));

  band_search u_search (
    .clk_ref, .rst_ref_n, .run(bs_run), .start(bs_start),
    .cfg_m_log2(m_log2), .tband, .cfg_fail_thr(fail_thr),
    .meas_start(bs_meas_start), .meas_log2(bs_log2), .meas_done(ld_done), .meas_count(count),
    .trial(bs_trial), .done(bs_done), .kept(bs_kept), .fail(bs_fail));

  seq u_seq (
    .clk_ref, .rst_ref_n, .ref_lost_fb, .lost_ref, .sleep_s,
    .search_req, .ovr, .ovr_band, .ovr_load, .tforce, .w_log2, .k_win, .tacq,
    .bs_run, .bs_start, .bs_trial, .bs_done, .bs_kept, .bs_fail,
    .ld_run, .ld_start, .ld_log2, .ld_done, .ld_ok,
    .band, .cp_en, .pfd_rst, .force_mid, .vtoi_fast, .ring_en, .div_rst, .lock, .fail, .state);
endmodule
