// tb_start: the real-number loop from the transistor benches' own start (the architecture,
// "Benches and models": loop, step and wake). bosring_ctrl (rtl/) and the host's register writes
// (bench/cosim/cfg_loader.sv, as the transistor decks' d_cosim runs them) closed around the
// fitted models (model/), with model_fit.svh and ring_table.svh from the fit's folder first on
// the include path, as bench/model/tb.sv takes them. One run a start, set by plusargs:
//   +fref=HZ      reference, default 250e6
//   +band=B       band_in, the band cfg_loader writes with BAND_OVR (default 16)
//   +v0=V         C1 and C2 at t = 0 (the decks' .ic), default vdd/2
//   +t_wake=NS    sleep high from 0, falling at t_wake; 0: sleep low from the start (the loop
//                 bench's case: FORCE, ALIGN, ACQUIRE, lock), default 0
//   +t_step=NS    from t_step on, every reference edge comes step_ps later; 0: no step
//   +step_ps=PS   the phase step, default 50 (the reference late)
//   +t_end=NS     the run's end, default 600
//   +tcq_ps=PS    the logic's outputs reach the analog blocks this long after its clock edge
//                 (bench/model/tb.sv's 20 ps by default; in a deck, d_cosim's delay and the
//                 bridges' to vdd/2: it adds one for one to the first comparison after a wake)
// The reference is the decks' ideal square: rising edges (their vdd/2 crossings) at
// T_REF0 + k / fref, falling edges half a period later; an edge whose own time is at or past
// t_step comes step_ps later. rst_n is low from 0 and rises at T_RST_N. The analog blocks see the
// logic's outputs tcq after it moves them (the cosim's output delay).
// Prints, one line each:
//   E t_ns e_ps       every comparison of model/checks.sv's phase meter (its phase_err): a rising
//                     fb edge paired with the rising reference edge within half a reference
//                     period of it, either order; t_ns is that reference edge's time, e = t_fb -
//                     t_ref. (The transistor decks pair each reference edge with the nearest fb
//                     edge: the same pairs wherever |e| is under half a period.)
//   WAKE_NS t vctrl v c1 v   ring_en rising at the analog blocks (the wake of the core), if it
//                     rises, and the filter's two voltages then
//   VCTRL_MIN, VCTRL_MAX   vctrl's range at the reference edges once rst_n has risen
//   LOCK_RISE_NS t    the lock flag's rise, if it rises
//   VCTRL_END v, VC1_END v   vctrl (on C2) and C1's plate at t_end
//   ASSERT ...        model/checks.sv's assertions as they fire (judged as in the model bench;
//                     wakes from the start, since the logic starts in standby), ASSERT_FAILS n
//   BAND_MOVED ...    the band left band_in (the fit has only band_in and its neighbours measured)
//   DONE              the run reached t_end
module tb_start;
  timeunit 1ns; timeprecision 1fs;
  `include "model_fit.svh"

  localparam real VDD     = FIT_VDD;
  localparam real T_REF0  = 0.51;           // ns: the decks' first rising reference edge at vdd/2
  localparam real T_RST_N = 2.0;            // ns: rst_n rises
  localparam real WIN_LO  = 0.20, WIN_HI = VDD - 0.20;   // the control window, V

  // ---- the start ------------------------------------------------------------------------------
  real fref = 250e6, v0 = VDD / 2.0, t_wake = 0.0, t_step = 0.0, step_ps = 50.0, t_end = 600.0;
  real tcq = 0.020;                         // ns: the logic's outputs to the analog blocks (+tcq_ps)
  int  band_arg = 16;
  logic [4:0] band_in;

  // ---- the logic and the host's writes ---------------------------------------------------------
  logic        clk_ref = 1'b0, rst_n = 1'b0, sleep = 1'b0;
  logic        cfg_we;
  logic [3:0]  cfg_addr;
  logic [15:0] cfg_wdata, cfg_rdata;
  logic [4:0]  band;
  logic        cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail;
  logic        fb, q4, pd_wide, ref_lost;   // q4: the divider's last stage, the flop's clock (RV-22)

  cfg_loader u_cfg (.clk_ref, .rst_n, .band_in, .cfg_we, .cfg_addr, .cfg_wdata);
  bosring_ctrl dut (.clk_ref, .rst_n, .fb, .sleep, .pd_wide, .ref_lost, .cfg_we, .cfg_addr,
                    .cfg_wdata, .cfg_rdata, .band, .cp_en, .pfd_rst, .force_mid, .vtoi_fast,
                    .ring_en, .div_rst, .lock, .fail);

  // ---- the analog blocks, a clock-to-output after the logic -----------------------------------
  // Their start is the logic's RESET state (rtl/README.md), which the logic enters on its first
  // reference edge with rst_n low.
  logic [4:0] band_d = 5'd16;
  logic       cp_en_d = 1'b0, pfd_rst_d = 1'b1, force_mid_d = 1'b1, ring_en_d = 1'b1,
              div_rst_d = 1'b1;
  always @(band)      band_d      <= #(tcq) band;
  always @(cp_en)     cp_en_d     <= #(tcq) cp_en;
  always @(pfd_rst)   pfd_rst_d   <= #(tcq) pfd_rst;
  always @(force_mid) force_mid_d <= #(tcq) force_mid;
  always @(ring_en)   ring_en_d   <= #(tcq) ring_en;
  always @(div_rst)   div_rst_d   <= #(tcq) div_rst;

  // v_lo, v_hi: as in bench/model/tb.sv (the pump's stacks leave saturation about 0.15 V from
  // either rail, ip/cp.sp)
  real  speed = 1.0, v_lo = 0.15, v_hi = VDD - 0.15, v_init = 0.0;
  real  i_cp, g_mid, v_th, vctrl, v_c1, f_ring;
  logic ck, up, dn, load = 1'b0, tick, en_cp;
  real  vscale;

  // the transistor deck starts from its operating point, the V-to-I settled: the model's default
  vtoi  u_vtoi (.fast(vtoi_fast_d), .scale(vscale));
  ring  #(.FIRST(FIT_FIRST)) u_ring (.en(ring_en_d), .far(1'b0), .band(band_d), .vctrl, .speed, .vscale, .v_lo, .v_hi, .ck);
  div16 #(.T_DIV(FIT_T_DIV)) u_div (.clk(ck), .rst(div_rst_d), .fb, .q4);
  pfd   #(.T_RST(FIT_T_RST), .T_SKEW(FIT_T_SKEW), .T_WIDE(FIT_T_WIDE)) u_pfd (.ref_clk(clk_ref), .fb, .rst(pfd_rst_d), .up, .dn, .pd_wide);
  cp    #(.V0(FIT_V0), .V1(FIT_V1), .V2(FIT_V2),
          .IUP0(FIT_IUP0), .IUP1(FIT_IUP1), .IUP2(FIT_IUP2),
          .IDN0(FIT_IDN0), .IDN1(FIT_IDN1), .IDN2(FIT_IDN2),
          .INET0(FIT_INET0), .INET1(FIT_INET1), .INET2(FIT_INET2))
        u_cp (.up, .dn, .en(en_cp), .vctrl, .i_out(i_cp));
  reflost u_rl (.clk(q4), .dn, .lock(lock_d), .cp_en(cp_en_d), .en_cp, .ref_lost);
  vmid  #(.RS(FIT_RS), .VDD(VDD), .V_TH(FIT_VTH)) u_vmid (.force_mid(force_mid_d), .g(g_mid), .v_th);
  assign tick = ck ^ clk_ref;
  lpf   #(.R1(FIT_R1), .C1(FIT_C1), .C2(FIT_C2), .V0(FIT_V0), .V1(FIT_V1), .V2(FIT_V2),
          .ILK0(FIT_ILK0), .ILK1(FIT_ILK1), .ILK2(FIT_ILK2), .VDD(VDD))
        u_lpf (.i_cp, .g(g_mid), .v_th, .tick, .load, .v_init, .vctrl, .v_c1);
  always @(vctrl or band_d) f_ring = u_ring.f_hz(band_d, vctrl);

  // ---- the assertions and the phase meter -----------------------------------------------------
  // checks sees ring_en as 1 until rst_n rises (the logic's RESET value), so that the flops'
  // first values are no wake; its first rise after that is the wake from standby.
  int   fails, fails_dr1, fails_dr3, fails_dr4, fails_dr5, fails_dr6, spe_windows, wakes, realigns;
  int   aligns;
  real  phase_err, spe_last, spe_worst, wake_err_worst, realign_err_worst, align_err_worst;
  logic in_align;                           // the logic in ALIGN (STATUS.STATE 3): checks tells
  assign in_align = (dut.state == 4'd3);    // ALIGN's release from a wake
  logic phase_tick, ring_en_chk;
  assign ring_en_chk = rst_n ? ring_en_d : 1'b1;
  checks #(.WIN_LO(WIN_LO), .WIN_HI(WIN_HI), .ARM_AT_START(1'b1)) u_chk (
    .ref_clk(clk_ref), .fb, .ring_en(ring_en_chk), .align(in_align), .lock, .vctrl, .f_ring, .fails, .fails_dr1,
    .fails_dr3, .fails_dr4, .fails_dr5, .fails_dr6, .phase_err, .phase_tick, .spe_windows,
    .spe_last, .spe_worst, .wakes, .wake_err_worst, .realigns, .realign_err_worst,
    .aligns, .align_err_worst);

  function automatic real now();            // ns ($realtime read into a real first)
    real t;
    t = $realtime;
    return t;
  endfunction

  // each comparison: checks' meter ticks at the later of its two edges, so the reference edge is
  // now - e when fb came late (e > 0) and now when fb came early
  always @(phase_tick) begin : print_e
    real e_ns;
    e_ns = phase_err * 1e9;
    if (now() > 0.0)                        // not checks' own first value at t = 0
      $display("E %0.6f %0.4f", now() - ((e_ns > 0.0) ? e_ns : 0.0), phase_err * 1e12);
  end

  // ---- the reference: the decks' edges, the step included --------------------------------------
  function automatic real edge_at(input real t0);   // ns: an edge due at t0, the step applied
    return (t_step > 0.0 && t0 >= t_step) ? t0 + step_ps * 1e-3 : t0;
  endfunction

  initial begin : reference
    real tp, t_r, t_f;
    int  k;
    // the plusargs are read at time 0 by the main process below; wait for them
    #(0.001);
    tp = 1e9 / fref;
    for (k = 0; ; k++) begin
      t_r = edge_at(T_REF0 + k * tp);
      t_f = edge_at(T_REF0 + (k + 0.5) * tp);
      #(t_r - now());
      clk_ref = 1'b1;
      #(t_f - now());
      clk_ref = 1'b0;
    end
  end

  always @(posedge ring_en_d) if (rst_n) $display("WAKE_NS %0.6f vctrl %0.6f c1 %0.6f", now(), vctrl, v_c1);
  // vctrl's range once rst_n has risen, at every reference edge: the ring's fit must cover it
  real v_min = 10.0, v_max = -10.0;
  always @(posedge clk_ref) if (rst_n) begin
    if (vctrl < v_min) v_min = vctrl;
    if (vctrl > v_max) v_max = vctrl;
  end
  always @(posedge lock) $display("LOCK_RISE_NS %0.6f", now());
  always @(band_d) if (rst_n && now() > 0.0 && band_d != band_in)
    $display("BAND_MOVED %0d at %0.3f ns (band_in %0d)", band_d, now(), band_in);

  initial begin : main
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("band=%d", band_arg));
    void'($value$plusargs("v0=%f", v0));
    void'($value$plusargs("t_wake=%f", t_wake));
    void'($value$plusargs("t_step=%f", t_step));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("t_end=%f", t_end));
    if ($value$plusargs("tcq_ps=%f", tcq)) tcq = tcq * 1e-3;
    band_in = 5'(band_arg);
    sleep = (t_wake > 0.0);
    $display("START fref %0.6e band %0d v0 %0.6f t_wake %0.4f t_step %0.4f step_ps %0.3f t_end %0.3f tcq_ps %0.3f",
             fref, band_arg, v0, t_wake, t_step, step_ps, t_end, tcq * 1e3);
    $display("RING_BAND_GHZ %0.6f", u_ring.f_hz(band_in, v0) / 1e9);
    // C1 and C2 at v0 from t = 0 (the decks' .ic)
    v_init = v0;
    #(0.0001); load = 1'b1; #(0.0001); load = 1'b0;
    #(T_RST_N - now());
    rst_n = 1'b1;
    if (t_wake > 0.0) begin
      #(t_wake - now());
      sleep = 1'b0;
    end
    #(t_end - now());
    $display("VCTRL_END %0.6f", vctrl);
    $display("VC1_END %0.6f", v_c1);
    $display("VCTRL_MIN %0.6f", v_min);
    $display("VCTRL_MAX %0.6f", v_max);
    $display("SPE_WINDOWS %0d", spe_windows);
    $display("WAKES_CHECKED %0d", wakes);
    $display("WAKE_ERR_WORST_PS %0.2f", wake_err_worst * 1e12);
    $display("FAILS_DR %0d %0d %0d %0d %0d", fails_dr1, fails_dr3, fails_dr4, fails_dr5, fails_dr6);
    $display("ASSERT_FAILS %0d", fails);
    $display("DONE");
    $finish;
  end
endmodule
