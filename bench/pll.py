#!/usr/bin/env python3
"""The whole transistor loop with its logic: the loop, step and wake benches (and the dispatch of
the model bench and of `make search`).

    python3 bench/pll.py loop | step | wake     (signoff, at each corner of their rows)
    python3 bench/pll.py model                 (signoff: bench/model/run.py)
    python3 bench/pll.py search                (make search: once at tt, not in CI)

Each of loop, step and wake runs one transistor deck of the whole core, bench/cosim/core.sp
around ip/bosring_core.sp, with the logic (rtl/) in Verilator through d_cosim
(bench/cosim/bosring_cosim.sv, built here by `ngspice vlnggen` into the run folder), at most
600 ns simulated (architecture, "Benches and models" and "Simulation cost"). Before it:
1. Band: the script's own ring measurement at this corner (bench/ring.sp at vctrl = vdd/2), the
   band that the logic's binary search over band[4:0] keeps (SEARCH, design review DR-2), the
   nearer of the bracketing pair; the search starts at band 15 as the logic does and then aims at
   that pair, so it runs about three ring decks where the halving runs five or six. The same deck
   at vdd/2 + 20 mV gives the band's gain, and from both the control voltage v_est that gives
   N fref. Each ring deck stops once its measure must be over, from the slowest the band can run
   beside the bands already measured. The host (bench/cosim/cfg_loader.sv) writes the band into
   CTRL with BAND_OVR.
2. Loop only: an open-loop run of the core (bench/loop.sp, ideal controls, the pump off, C1 and
   C2 at v_est) measures the core's own frequency and corrects v_est to v_lock, the locked vctrl
   of this corner (step and wake take v_lock from the real-number model fitted at the corner).
Then the deck (reference edges crossing vdd/2 at T_REF0 + k / fref; rst_n rises at 2 ns):
- loop: the operating point with force_mid on (the logic's reset state), C1 and C2 charged so
  that FORCE's pull toward mid-rail leaves them at v_lock when ACQUIRE starts (the filter and
  vmid's source fitted at this corner: force_charge); the logic runs
  RESET, FORCE (4 cycles, the register's least: the operating point has vctrl at mid-rail), ALIGN
  (the ring stopped, 2 cycles) and ACQUIRE and raises its lock flag after two good windows of
  32 cycles. (The plan's start at mid-rail needs about 750 ns at tt to show 64 settled cycles,
  past the bench's 600 ns and 45 minutes: Design failures, Logic and models.) The real-number
  model runs first from the same start (loop_model): the deck stops 64 cycles after the model
  enters 10 ps for good, with a margin (T_LOOP_MIN to T_LOOP_MAX). Prints phase_locked (|e_k| <=
  10 ps for at least 64 reference cycles in a row, to the end), lock_flag (the logic's flag high
  at the end), locked (both), lock_time_ns (from ACQUIRE to the start of that run of cycles),
  lock_flag_ns, and over the last 64 cycles static_phase_error_ps = |mean e_k| with the means of
  the window's halves (settled when they agree within 0.3 ps, design review RV-3: the figure is
  printed only then), and power_mw = vdd x mean supply current (the ideal 10 uA reference
  included).
- step: sleep held through reset (RESET, STOP, STANDBY with the band loaded), C1 and C2 charged
  by .ic near v_lock, sleep falls and the logic wakes the core (ring, divider, detector and pump on
  one reference edge, DR-4); T_PRE_STEP later the reference steps 50 ps late; the real-number model
  (bench/model/start.py) runs from the same start. The charge is the model's choice
  (start.v0_settled): its 16 comparisons before the step nearest its settled error. Prints the
  16 comparisons' mean, largest |e_k| and largest distance from the settled error (the deck's last
  16 less the model's step tail there), and model_error_pct and its parts only when every one of
  the 16 is within PRE_STEP_BAND_PS of it.
- wake: the same start with C1 and C2 at v_lock less the droop of a short standby (the filter's
  measured leakage over T_STANDBY); prints wake_relock_ns (from the wake edge to the first
  comparison after which the error stays within 10 ps of its final value, the mean of the last
  16) and model_error_pct against the model's wake from the same start.
e_k = t_fb - t_ref at the detector's inputs (ref and fb crossing vdd/2), each reference rising
edge paired with the nearest fb edge. Every run prints its instances, simulated ns and their
product (the plan's budget is about 150,000), and the wall and CPU seconds.
Prints name = number; exits non-zero when a simulation fails or a figure cannot be made.
Env (design aids, not for sign-off): BOSRING_SEARCH=1 turns the loop bench into make search's
run; LOOP_MODEL_ONLY=1 runs the real-number model from the loop deck's start in place of the deck;
START_ONLY=1 stops the step and wake benches once their start is chosen, before the logic build;
LOOP_TSTEP (maximum step, default TSTEP), LOOP_TSTOP (the loop deck's stop
time), LOOP_PLOT (a PNG path), SEARCH_TSTOP (make search's stop time).
"""
import os, re, resource, subprocess, sys, time
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import ring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6
N = 16
T_OPEN = 7e-9             # open-loop run: the ring starts at 1 ns; its frequency from the lane
                          # phase ph0 over the last 5 ns (20 periods). Its periods show no start
                          # transient, and this window read within 4 ppm of a 13 ns run's last
                          # 9 ns at tt and ff (6 uV of v_lock)
T_OPEN_SETTLE = 1e-9      # from the ring's start to the first edge counted
DV_GAIN = 0.02            # the band's gain from the ring deck at vdd/2 and vdd/2 + 20 mV
RING_EN = 120e-12         # bench/ring.sp: en high, the ring started
RING_SPAN = 6.5           # periods from the start to the end of the ring deck's measure (the sixth
                          # rising ph0 edge; the first comes within a period of the start)
BAND_STEP = 1.025         # the band step the search aims with
BAND_STEP_MAX = 1.05      # a bound on one band step (the ring bench's largest is 3.5%)
NO_OP_ITER = ".options noopiter"
# The open-loop deck starts its operating point at gmin stepping, where plain Newton failed after
# itl1's 1000 iterations in every run. The ring decks keep the plain start: gmin stepping moved
# their edges by some fs, which shifted a printed edge and the gain by 0.1%.
LOCK_PS = 10.0            # detector phase error bound for lock
LOCK_CYCLES = 64
SIGN_CYCLES = 10          # the comparisons after ACQUIRE whose correction's sign is checked
SIGN_PS = 2.0             # each one's error at least this: vctrl must move with its sign
T_REF0 = 0.51e-9          # the reference's first rising edge at vdd/2 (bench/cosim/core.sp)
T_SLEEP = 38e-9           # step, wake: sleep falls after the band is loaded in STANDBY (the host's
                          # second CTRL write lands on the ninth reference edge, 36.51 ns)
T_LOOP_MIN = 340e-9       # loop: the deck's least stop time: the logic's lock flag, two windows of
                          # 32 from one cycle after ACQUIRE (48.5 ns), rises at 324.5 ns
T_LOOP_MAX = 470e-9       # and its most: 150,000 instance-ns at 319 instances (loop-step-cpu)
LOOP_MARGIN = 24e-9       # the deck runs past the model's 64 settled cycles by this, and by
LOOP_MARGIN_FRAC = 0.15   # this share of the model's way into lock (the model is within about 8 %
                          # of the transistors on a step and a wake, design runs of d5d24e0)
MODEL_BAND_PS = 1.0       # the model's way into lock is read with LOCK_PS + this: its undershoot
                          # after a large first comparison reads about 1 ps deeper than the
                          # transistors' (ss: -10.08 against -8.91 ps), and a model that just
                          # grazed 10 ps there had lengthened the deck by 69 ns
T_PRE_STEP = 140e-9       # step: from the wake edge to the reference step. The wake's first
                          # comparison is +46 ps at ss and its undershoot decays through the
                          # filter's zero, so the best start leaves the model's 16 comparisons
                          # before the step 4.6 ps from its settled error at 120 ns, 1.8 at 140
PRE_STEP_BAND_PS = 5.0    # step: each of those 16 within this of the settled error, the step's own
                          # settling band (start.SETTLE_FRAC of the step), or no figure
T_POST_STEP = 170e-9      # step: from the step to the end
T_WAKE_RUN = 260e-9       # wake: from the wake edge to the end. At 180 ns the final phase (the
                          # last 16 comparisons) still rides the filter zero's tail and moved ff's
                          # model settling by one cycle of two (model_error_pct 50.1%)
T_STANDBY = 10e-6         # wake: the short standby whose droop the filter starts with
STEP_S = 50e-12           # the reference phase step (bench/cosim/core.sp's refb)
T_SEARCH = 1.9e-6         # make search
TSTEP = 1.97e-12          # maximum step: under 2 ps (design review, RV-3) and no divisor of the
                          # sources' times (whole multiples of 10 ps): at 2 ps, floating-point
                          # sums of whole steps landed 1e-24 s short of a source's corner and the
                          # run stopped there with "Timestep too small" (ff; Design failures)
E_ALIGN = 10              # the reference edge on which the logic enters ALIGN: rst_n at 2 ns, two
                          # edges of reset synchroniser and RESET's 4 cycles end on edge 6, then
                          # FORCE's 4 (bench/cosim/cfg_loader.sv writes TFORCE = 4; rtl/seq.sv)
E_ACQUIRE = 12            # ALIGN's 2 cycles (rtl/seq.sv, ALIGN_CYC): ring, divider, detector and
                          # pump released together
T_MODEL_LOOP = 800e-9     # the model's run from the loop deck's start
TCQ_PS = 21.0             # the logic's clock edge to its outputs at vdd/2 in the deck: the
                          # adc_bridge's 1 ps, d_cosim's 10 ps and half the dac_bridge's 20 ps ramp
                          # (cp_en crosses vdd/2 20.3 ps after the reference edge in the wake deck
                          # at tt). The 12 ps used before was read off ring_en when its bridge
                          # stepped instead of ramping (bench/cosim/core.sp; Design failures,
                          # Simulator and benches).
                          # bench/model/start.py's TCQ_PS is the same


def fail(msg):
    print(f"pll.py: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    try:
        return spice.env(name)
    except spice.SimError as e:
        fail(str(e))


def ring_freq(band, vc, out, tag="mid", f_low=None):
    """The ring bench's deck at one band and control voltage: frequency in Hz. f_low (Hz), the
    slowest the ring can run there, stops the deck once its measure must be over; a ring slower
    than that leaves the measure open, and the deck runs again to the slowest band's stop time."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    stops = [spice.RING_TSTOP]
    if f_low and RING_EN + RING_SPAN / f_low < spice.RING_TSTOP:
        stops.insert(0, RING_EN + RING_SPAN / f_low)
    for tstop in stops:
        try:
            log, _ = spice.run(os.path.join(out, f"ring_b{band:02d}_{tag}"), f"ring at band {band}",
                               f"{bits} vc={vc:.5f} tstop={tstop:.4e}", ["bench/ring.sp"], tstop)
            t1, t2 = spice.measures(log, ["t1", "t2"])
            return 4 / (t2 - t1)
        except spice.SimError as e:
            if tstop == spice.RING_TSTOP:
                fail(f"ring at band {band}: {e}")
            print(f"# ring at band {band}: no sixth edge by {tstop * 1e9:.2f} ns, run again to "
                  f"{spice.RING_TSTOP * 1e9:g} ns")


def slowest(band, f):
    """A floor under band's frequency at vdd/2 from the bands measured there (f, Hz)."""
    below = [b for b in f if b < band]
    above = [b for b in f if b > band]
    floor = ring.f_floor_units(band)
    if below:
        return max(floor, f[max(below)])
    if above:
        return max(floor, f[min(above)] / BAND_STEP_MAX ** (min(above) - band))
    return floor


def search_band(vdd, target, out):
    """The band the logic's binary search at vctrl = vdd/2 keeps: the nearer of the bracketing
    pair. The ring rises with the band, so any search that measures both bands of the pair finds
    the same one; this one starts where the logic does and then aims at the pair."""
    f = {}
    band = 15
    while True:
        f[band] = ring_freq(band, vdd / 2, out, f_low=slowest(band, f))
        lo = max([b for b in f if f[b] < target], default=-1)
        hi = min([b for b in f if f[b] >= target], default=32)
        if hi - lo == 1:
            break
        if hi < lo:
            fail(f"band search: the ring at vdd/2 does not rise with the band ({lo}, {hi})")

        # aim between the nearest bands measured on either side, or by band steps from one side
        if lo >= 0 and hi <= 31:
            aim = lo + (hi - lo) * np.log(target / f[lo]) / np.log(f[hi] / f[lo])
        elif lo >= 0:
            aim = lo + np.log(target / f[lo]) / np.log(BAND_STEP)
        else:
            aim = hi + np.log(target / f[hi]) / np.log(BAND_STEP)
        band = int(min(max(np.floor(aim), lo + 1), hi - 1))
        if band in f:
            fail(f"band search: band {band} measured twice")
    pair = [b for b in (lo, hi) if 0 <= b <= 31]
    return min(pair, key=lambda b: abs(f[b] - target)), f


def band_gain(vdd, out):
    """Step 1: the band, its gain and v_est, from the ring deck."""
    target = N * FREF
    band, fmeas = search_band(vdd, target, out)
    print(f"# band search at vctrl = vdd/2: " +
          ", ".join(f"{b}: {fmeas[b]/1e9:.3f} GHz" for b in sorted(fmeas)))
    print(f"band = {band}")
    print(f"band_error_pct = {100 * (fmeas[band] / target - 1):.3f}")
    f_gain = ring_freq(band, vdd / 2 + DV_GAIN, out, "gain", f_low=fmeas[band])
    kvco = (f_gain - fmeas[band]) / DV_GAIN
    if kvco <= 0:
        fail(f"band {band}: gain {kvco:g} Hz/V is not positive")
    v_est = vdd / 2 + (target - fmeas[band]) / kvco
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_ring_deck_v = {v_est:.5f}")
    return band, kvco, v_est


def rising_edges(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(t, v, level):
    return rising_edges(t, -v, -level)


def pair_errors(tr, tf, t0):
    """e_k = t_fb - t_ref (ps) of each reference edge after t0, paired with the nearest feedback
    edge, over the reference edges the fb edges cover."""
    tr = tr[tr > t0]
    tf = tf[tf > t0 - 2e-9]
    if len(tr) < 8 or len(tf) < 2:
        raise ValueError("too few reference or feedback edges")
    tr = tr[tr < tf[-1] + 0.5 * (tf[-1] - tf[-2])]
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - tr) < np.abs(tf[j - 1] - tr), tf[j], tf[j - 1])
    return tr, (near - tr) * 1e12


def correction_signs(t, vctrl, tr, e, cycles=SIGN_CYCLES, min_ps=SIGN_PS):
    """For each of the first comparisons whose error is at least min_ps: does vctrl move with the
    error's sign across it (fb late, e > 0: UP, vctrl rises)? vctrl 0.1 ns before the reference
    edge against 0.5 ns after it, past the pulse and within C2's share of the kick."""
    out = []
    for tk, ek in zip(tr[:cycles], e[:cycles]):
        if abs(ek) >= min_ps:
            dv = np.interp(tk + 0.5e-9, t, vctrl) - np.interp(tk - 0.1e-9, t, vctrl)
            out.append(bool(np.sign(dv) == np.sign(ek)))
    return out


def window_fb_edges(tf, t0, t1):
    """fb edges from half a period before the window's first reference edge t0 to half a period
    before its end t1: one a reference cycle when the count is right, fb early or late."""
    return int(np.count_nonzero((tf >= t0 - 0.5 / FREF) & (tf < t1 - 0.5 / FREF)))


def settled_run(e, bound=LOCK_PS):
    """Index where the last run of |e_k| <= bound begins, if it lasts to the end and is at
    least LOCK_CYCLES long; None otherwise."""
    bad = np.nonzero(np.abs(e) > bound)[0]
    start = bad[-1] + 1 if len(bad) else 0
    return start if len(e) - start >= LOCK_CYCLES else None


def run_open(d, bits, tring, trel, tstop, tstep, v0):
    """One run of bench/loop.sp (ideal controls); returns its columns and wall seconds."""
    ic = f".ic v(vctrl)={v0:.6f} v(xcore.xlpf.nz)={v0:.6f}"
    try:
        log, wall = spice.run(d, "loop deck, open loop", f"{bits} fref={FREF:g} tring={tring:.6e} "
                              f"trel={trel:.6e} tstop={tstop:.6e} tstep={tstep:g}",
                              ["ip/bosring_core.sp", "bench/loop.sp"], tstop, lines=[ic, NO_OP_ITER])
    except spice.SimError as e:
        fail(str(e))
    return np.loadtxt(os.path.join(d, "loop.dat"), skiprows=1).T, wall


def open_loop(vdd, out, band, kvco, v_est, tstep):
    """Step 2: the core's own frequency at v_est (pump off) corrects v_est to v_lock."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    t0 = 1e-9
    (t, vref, vfb, vctrl, idd, vph0), wall = run_open(os.path.join(out, "open"), bits, t0, 2 * T_OPEN,
                                                      T_OPEN, tstep, v_est)
    tp = rising_edges(t, vph0, vdd / 2)
    tp = tp[tp > t0 + T_OPEN_SETTLE]
    if len(tp) < 16:
        fail("open loop: fewer than 16 rising ph0 edges after the ring's start")
    f_open = (len(tp) - 1) / (tp[-1] - tp[0])
    v_lock = v_est + (N * FREF - f_open) / kvco
    print(f"f_open_ghz = {f_open / 1e9:.5f}")
    print(f"open_vctrl_drift_mv = {1e3 * (vctrl[-1] - vctrl[0]):.3f}")
    print(f"vctrl_lock_v = {v_lock:.5f}")
    print(f"open_wall_s = {wall:.1f}")
    return v_lock


def build_logic(out, top="bosring_cosim"):
    """The logic for d_cosim: `ngspice vlnggen` (Verilator, -Os, no -march) in out/top. vlnggen
    names the library after the first .v file it is given, so the top is linked in as top.v."""
    d = os.path.join(out, top)
    os.makedirs(d, exist_ok=True)
    v = os.path.join(d, f"{top}.v")
    if not os.path.exists(v):
        os.symlink(os.path.join(ROOT, "bench", "cosim", f"{top}.sv"), v)
    rtl = sorted(os.path.join(ROOT, "rtl", x) for x in os.listdir(os.path.join(ROOT, "rtl"))
                 if x.endswith(".sv"))
    t0 = time.time()
    r = subprocess.run(["ngspice", "vlnggen", f"{top}.v",
                        os.path.join(ROOT, "bench", "cosim", "cfg_loader.sv"), *rtl],
                       cwd=d, capture_output=True, text=True)
    open(os.path.join(d, "build.log"), "w").write(r.stdout + r.stderr)
    so = os.path.join(d, f"{top}.so")
    if r.returncode != 0 or not os.path.exists(so) or re.search(r"^%Error", r.stdout + r.stderr, re.M):
        fail(f"the logic did not build for d_cosim (see {d}/build.log)")
    print(f"# logic built for d_cosim in {time.time() - t0:.0f} s ({so})")
    return so


def count_instances():
    """Device instances (BSIM-CMG, names N...) in one bosring_core, counted through its
    subcircuits in the sign-off netlist and ip/bosring_core.sp."""
    subs = spice.subckts([env("SIGNOFF_NETLIST"), os.path.join(ROOT, "ip", "bosring_core.sp")])
    try:
        return spice.device_count(subs, "bosring_core")
    except spice.SimError as e:
        fail(str(e))


COLS = ["t", "ref", "fb", "vctrl", "idd", "lock", "cp_en", "ring_en", "pfd_rst", "force_mid",
        "div_rst", "b0", "b1", "b2", "b3", "b4", "fail"]


def run_cosim(d, title, so, band, tstop, tstep, sleep0, twake=1.0, tshift=1.0, v0=None):
    """One run of bench/cosim/core.sp; returns its columns (a dict) and the wall seconds."""
    bits = " ".join(f"bi{i}={(band >> i) & 1}" for i in range(5))
    lines = [f'.model ctrl d_cosim(simulation="{so}" delay=10p)']
    if v0 is not None:
        lines.append(f".ic v(vctrl)={v0:.6f} v(xcore.xlpf.nz)={v0:.6f}")
    try:
        log, wall = spice.run(d, title, f"{bits} fref={FREF:g} sleep0={sleep0} twake={twake:.6e} "
                              f"tshift={tshift:.6e} tstop={tstop:.6e} tstep={tstep:g}",
                              ["ip/bosring_core.sp", "bench/cosim/core.sp"], tstop, lines=lines)
    except spice.SimError as e:
        fail(str(e))
    data = np.loadtxt(os.path.join(d, "core.dat"), skiprows=1).T
    if data.shape[0] != len(COLS):
        fail(f"{title}: core.dat has {data.shape[0]} columns, not {len(COLS)}")
    return dict(zip(COLS, data)), wall


def cost(n_inst, tstop, wall):
    ns = tstop * 1e9
    print(f"instances = {n_inst}")
    print(f"simulated_ns = {ns:.1f}")
    print(f"instance_ns = {n_inst * ns:.0f}")
    print(f"sim_wall_s = {wall:.1f}")
    print(f"sim_s_per_us = {wall / (tstop * 1e6):.1f}")


def cpu_s():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def first_rise(t, v, level, after=0.0):
    r = rising_edges(t, v, level)
    r = r[r > after]
    return r[0] if len(r) else None


def force_charge(fitted, v_lock, t_off, t_rel):
    """The charge of C1 and C2 at t = 0 that FORCE's pull leaves at v_lock when the pump is
    released: C1, C2 and R1 (ip/lpf.sp at the corner) with vmid's fitted source (vmid_rs to
    vmid_vth) on vctrl until force_mid falls at t_off, then C1 and C2 alone until t_rel. The
    network is linear, so the charge-weighted voltage at t_rel is affine in the start v0; two
    evaluations solve it. (The model's own settling search, start.v0_settled, judged the loop
    settled where the acquisition's error peaked: a peak is flat too.)"""
    import scipy.linalg as sl
    r1, c1, c2, rs, vth = fitted["r1"], fitted["c1"], fitted["c2"], fitted["rs"], fitted["vth"]
    a_on = np.array([[-(1 / r1 + 1 / rs) / c2, 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
    a_off = np.array([[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
    x_eq = -np.linalg.solve(a_on, np.array([vth / (rs * c2), 0.0]))

    def mean_at_release(v0):
        x = x_eq + sl.expm(a_on * t_off) @ (np.array([v0, v0]) - x_eq)
        x = sl.expm(a_off * (t_rel - t_off)) @ x
        return (c2 * x[0] + c1 * x[1]) / (c1 + c2)
    m0, m1 = mean_at_release(vth), mean_at_release(vth + 0.1)
    return vth + 0.1 * (v_lock - m0) / (m1 - m0)


def loop_bench(vdd, out, tstep):
    band, kvco, v_est = band_gain(vdd, out)
    v_lock = open_loop(vdd, out, band, kvco, v_est, tstep)
    sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
    import start  # noqa: E402  (bench/model/start.py: the block fit gives vmid's source)
    fitted = start.fit(band, v_center=v_lock)
    t_align = T_REF0 + E_ALIGN / FREF + TCQ_PS * 1e-12  # FORCE's cycles end: ALIGN stops the ring
    t_acq = T_REF0 + E_ACQUIRE / FREF + TCQ_PS * 1e-12  # ALIGN's cycles end: the release
    v0 = force_charge(fitted, v_lock, t_align, t_acq)
    print(f"vctrl_start_v = {v0:.6f}")
    m = loop_model(start, fitted, band, v0, t_acq)
    if os.environ.get("LOOP_MODEL_ONLY") == "1":
        print(f"# LOOP_MODEL_ONLY: {cpu_s():.0f} s of CPU, no deck")
        return True
    if "LOOP_TSTOP" in os.environ:
        tstop = float(os.environ["LOOP_TSTOP"])
    elif m["lock_ns"] is None:
        tstop = T_LOOP_MAX
    else:
        need = t_acq + (m["lock_ns"] * 1e-9) * (1 + LOOP_MARGIN_FRAC) + LOCK_CYCLES / FREF + LOOP_MARGIN
        tstop = min(max(need, T_LOOP_MIN), T_LOOP_MAX)
    tstop = round(tstop * 1e9) * 1e-9
    print(f"# the deck's stop time from the model's way into lock: {tstop * 1e9:.0f} ns")
    so = build_logic(out)
    n_inst = count_instances()
    print(f"# before the deck: {cpu_s():.0f} s of CPU")
    c, wall = run_cosim(os.path.join(out, "loop"), "loop bench", so, band, tstop, tstep, sleep0=0,
                        v0=v0)
    t = c["t"]
    c_acq = first_rise(t, c["cp_en"], vdd / 2)
    if c_acq is None:
        fail("the logic never released the pump (cp_en stayed low): no ACQUIRE")
    t_al = first_rise(t, c["div_rst"], vdd / 2)
    if t_al is None or abs(t_al - t_align) > 0.2e-9 or abs(c_acq - t_acq) > 0.2e-9:
        fail(f"the logic's ALIGN and ACQUIRE ({t_al}, {c_acq} s) are not on edges {E_ALIGN} and {E_ACQUIRE} "
             f"({t_align:.4e}, {t_acq:.4e} s): the precharge assumed them")
    print(f"align_ns = {t_al * 1e9:.2f}")
    print(f"acquire_ns = {c_acq * 1e9:.2f}")
    i = np.searchsorted(t, c_acq)
    print(f"vctrl_at_acquire_v = {c['vctrl'][i]:.5f}")
    t_acq = c_acq
    try:
        tr, e = pair_errors(rising_edges(t, c["ref"], vdd / 2), rising_edges(t, c["fb"], vdd / 2), t_acq)
    except ValueError as err:
        fail(str(err))
    np.savetxt(os.path.join(env("SIGNOFF_DIR"), "phase_error.csv"), np.column_stack([tr, e]),
               delimiter=",", header="t_ref_s,error_ps", fmt="%.6e")
    cost(n_inst, tstop, wall)
    print(f"tstep_ps = {tstep * 1e12:g}")
    print(f"first_phase_error_ps = {e[0]:.2f}")
    print(f"peak_phase_error_ps = {np.max(np.abs(e)):.2f}")
    print(f"last_phase_error_ps = {e[-1]:.2f}")
    print(f"vctrl_final_v = {c['vctrl'][-1]:.4f}")
    lock_high = c["lock"][-1] > vdd / 2
    if lock_high:
        ups = rising_edges(t, c["lock"], vdd / 2)
        print(f"lock_flag_ns = {(ups[-1] - t_acq) * 1e9:.1f}")
    print(f"lock_flag = {int(lock_high)}")
    start = settled_run(e)
    print(f"phase_locked = {int(start is not None)}")
    print(f"locked = {int(start is not None and lock_high)}")
    last = slice(len(e) - LOCK_CYCLES, len(e))              # the last 64 cycles
    t0, t1 = tr[last][0], tr[last][-1] + 1 / FREF
    sel = (t >= t0) & (t < t1)
    # the supply power of the loop at 4 GHz: over the last 64 cycles, printed when the core runs
    # at N fref there (fb's mean frequency within 0.1%), locked in frequency, whether or not its
    # phase error has come within 10 ps
    tf = rising_edges(t, c["fb"], vdd / 2)
    tf = tf[(tf >= t0) & (tf < t1)]
    f_win = (len(tf) - 1) / (tf[-1] - tf[0]) if len(tf) > 2 else 0.0
    print(f"window_fb_mhz = {f_win / 1e6:.4f}")
    if abs(f_win / FREF - 1) <= 1e-3:
        p = -vdd * np.trapezoid(c["idd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print(f"power_mw = {p * 1e3:.4f}")
    else:
        print("# power_mw not printed: the core is not at 4 GHz over the last 64 cycles")
    # the two-run rule's transistor part: the right count and a correction of the right sign
    n_fb = window_fb_edges(rising_edges(t, c["fb"], vdd / 2), t0, t1)
    print(f"window_fb_edges = {n_fb}")
    print(f"count_right = {int(n_fb == LOCK_CYCLES and abs(f_win / FREF - 1) <= 1e-3)}")
    signs = correction_signs(t, c["vctrl"], tr, e)
    print(f"sign_checked = {len(signs)}")
    print(f"sign_right = {int(len(signs) > 0 and all(signs))}")

    # the window's halves, settled or not (the static error's figure is the settle bench's)
    half = LOCK_CYCLES // 2
    m1, m2 = np.mean(e[last][:half]), np.mean(e[last][half:])
    print(f"mean_phase_error_ps = {np.mean(e[last]):.3f}")
    print(f"first_half_mean_ps = {m1:.3f}")
    print(f"second_half_mean_ps = {m2:.3f}")
    print(f"halves_agree = {int(abs(m1 - m2) <= 0.3)}")
    print(f"phase_error_rms_ps = {np.std(e[last]):.3f}")
    if start is not None:
        print(f"lock_time_ns = {(tr[start] - t_acq) * 1e9:.1f}")
        print(f"locked_cycles = {len(e) - start}")
        if abs(m1 - m2) <= 0.3:
            print(f"static_phase_error_ps = {abs(np.mean(e[last])):.3f}")
        else:
            print(f"# static_phase_error_ps not printed: the window's halves differ by "
                  f"{abs(m1 - m2):.2f} ps (not settled, design review RV-3)")
    else:
        print(f"# not phase-locked at {tstop * 1e9:.0f} ns: the last {len(e) - (np.nonzero(np.abs(e) > LOCK_PS)[0][-1] + 1)} "
              f"cycles within {LOCK_PS:g} ps; static_phase_error_ps not printed")
    png = os.environ.get("LOOP_PLOT") or os.path.join(env("SIGNOFF_DIR"), "lock.png")
    plot(png, t, c["vctrl"], tr, e, t_acq, start, "from reset with the logic (bench/pll.py loop)",
         model=m)
    return True                     # phase_locked and locked are figures either way


def loop_model(start, fitted, band, v0, t_acq):
    """The real-number model (bench/model/start.py, fitted at this corner) from the loop deck's own
    start: its first comparison after ALIGN, when it enters LOCK_PS + MODEL_BAND_PS for good (lock_ns, from ACQUIRE),
    and the length the deck needs for 64 cycles within 10 ps; the deck's stop time is set from it.
    LOOP_MODEL_ONLY=1 (a design aid) runs this alone, in place of the deck."""
    sim = start.build(fitted)
    t_end = T_MODEL_LOOP * 1e9
    m = start.run(sim, fitted, band, v0, t_wake=0.0, t_end=t_end, tcq_ps=TCQ_PS)
    t, e = np.asarray(m["t"]), np.asarray(m["e"])
    sel = t > t_acq * 1e9
    t, e = t[sel], e[sel]
    if len(e) == 0:
        fail(f"loop model: no comparison after ACQUIRE ({t_acq * 1e9:.1f} ns) by {t_end:.0f} ns")
    print(f"model_first_phase_error_ps = {e[0]:.2f}")
    print(f"model_peak_phase_error_ps = {np.max(np.abs(e)):.2f}")
    start_i = settled_run(e, LOCK_PS + MODEL_BAND_PS)
    lock_ns = None
    if start_i is None:
        print(f"# model: not within {LOCK_PS + MODEL_BAND_PS:g} ps for {LOCK_CYCLES} cycles by {t_end:.0f} ns")
    else:
        lock_ns = t[start_i] - t_acq * 1e9
        print(f"model_lock_time_ns = {lock_ns:.1f}")
        print(f"model_deck_ns_needed = {t[start_i] + LOCK_CYCLES / FREF * 1e9:.1f}")
    if m["lock_rise_ns"] is not None:
        print(f"model_lock_flag_ns = {m['lock_rise_ns'] - t_acq * 1e9:.1f}")
    print(f"model_assert_failures = {m['assert_failures']}")
    for a in m["asserts"]:
        print(f"# {a}")
    if os.environ.get("LOOP_MODEL_ONLY") == "1":
        for ti, ei in list(zip(t, e))[:40]:
            print(f"# model e {ti:.2f} ns {ei:+.2f} ps")
    return {"lock_ns": lock_ns, "t": t, "e": e}


def wake_edge_expected():
    """The reference edge on which the logic wakes the core when sleep falls at T_SLEEP: sleep's
    two-flop synchroniser takes two edges, and STANDBY leaves on the third (rtl/seq.sv)."""
    k = int(np.ceil((T_SLEEP - T_REF0) * FREF))          # the first edge after sleep falls
    return T_REF0 + (k + 2) / FREF


def model_start(out, band, v_est):
    """The real-number model at this corner for the band (bench/model/start.py: the ring at the
    band about v_est, the block decks, the fit, the Verilator build), its locked C1 and its
    settled static error (ps)."""
    sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
    import start  # noqa: E402
    fitted = start.fit(band, v_center=v_est)
    sim = start.build(fitted)
    v_lock, locked = start.locked_vctrl(sim, fitted, band)
    e_static = start.static_error(locked)
    print(f"model_vctrl_lock_v = {v_lock:.5f}")
    print(f"model_static_error_ps = {e_static:.3f}")
    return start, fitted, sim, v_lock, e_static


def wake_run(vdd, out, tstep, case):
    """The step and wake benches' deck: sleep held through reset, C1 and C2 charged, the wake.
    step: C1 and C2 charged so that the loop has settled by the step (start.v0_settled: RESET's
    force_mid pulls them toward mid-rail first, the wake's first comparison kicks them); wake: at
    the model's locked vctrl less the droop of T_STANDBY of standby at the measured leakage."""
    band, kvco, v_est = band_gain(vdd, out)
    start, fitted, sim, v_lock, e_static = model_start(out, band, v_est)
    t_wake0 = wake_edge_expected()
    if case == "step":
        k = int(np.ceil((t_wake0 + T_PRE_STEP - T_REF0 - 3e-9) * FREF))
        tshift = T_REF0 + 3e-9 + k / FREF                 # inside the reference's low half
        tstop = tshift + T_POST_STEP
        v0, offset, _ = start.v0_settled(sim, fitted, band, v_lock, e_static, t_wake=T_SLEEP * 1e9,
                                         t_step=tshift * 1e9)
        print(f"model_pre_step_offset_ps = {offset:.3f}")
    else:
        tshift = 1.0
        tstop = t_wake0 + T_WAKE_RUN
        ilk = float(mb_par3(fitted["pts"], fitted["ilk"], v_lock))   # A off vctrl in standby
        droop = ilk * T_STANDBY / (fitted["c1"] + fitted["c2"])
        v0 = v_lock - droop
        print(f"standby_leak_na = {ilk * 1e9:.4f}")
        print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"vctrl_start_v = {v0:.6f}")
    if os.environ.get("START_ONLY") == "1":
        print(f"# START_ONLY: {cpu_s():.0f} s of CPU, no deck")
        return None
    so = build_logic(out)
    n_inst = count_instances()
    print(f"# before the deck: {cpu_s():.0f} s of CPU")
    c, wall = run_cosim(os.path.join(out, case), f"{case} bench", so, band, tstop, tstep, sleep0=1,
                        twake=T_SLEEP, tshift=tshift, v0=v0)
    t = c["t"]
    t_wake = first_rise(t, c["ring_en"], vdd / 2, after=T_SLEEP)
    if t_wake is None or abs(t_wake - t_wake0) > 0.2e-9:
        fail(f"the logic did not wake the core on the expected edge ({t_wake0 * 1e9:.2f} ns): "
             f"ring_en rose at {t_wake}")
    if first_rise(t, c["cp_en"], vdd / 2) is None:
        fail("the pump was never enabled after the wake")
    print(f"wake_edge_ns = {t_wake * 1e9:.3f}")
    try:
        tr, e = pair_errors(rising_edges(t, c["ref"], vdd / 2), rising_edges(t, c["fb"], vdd / 2), t_wake)
    except ValueError as err:
        fail(str(err))
    np.savetxt(os.path.join(env("SIGNOFF_DIR"), "phase_error.csv"), np.column_stack([tr, e]),
               delimiter=",", header="t_ref_s,error_ps", fmt="%.6e")
    cost(n_inst, tstop, wall)
    print(f"tstep_ps = {tstep * 1e12:g}")
    print(f"first_phase_error_ps = {e[0]:.2f}")
    m = start.run(sim, fitted, band, v0, t_wake=T_SLEEP * 1e9,
                  t_step=(tshift * 1e9 if case == "step" else 0.0), t_end=tstop * 1e9, tcq_ps=TCQ_PS)
    print(f"model_wake_edge_ns = {m['wake_ns']:.3f}")
    print(f"model_first_phase_error_ps = {m['e'][m['t'] > m['wake_ns']][0]:.2f}")
    print(f"model_assert_failures = {m['assert_failures']}")
    if case == "step":
        spec = {"kind": "step", "t_step": tshift * 1e9, "step_ps": STEP_S * 1e12}
    else:
        spec = {"kind": "wake", "t_wake": t_wake * 1e9}
    cmp = start.compare((tr * 1e9, e), (m["t"], m["e"]), spec)
    return dict(band=band, v0=v0, t=t, c=c, tr=tr, e=e, t_wake=t_wake, tshift=tshift, tstop=tstop,
                model=m, cmp=cmp, e_static=e_static)


def mb_par3(x, y, v):
    """Lagrange's parabola through three points (as the models' fits)."""
    x0, x1, x2 = x
    y0, y1, y2 = y
    return (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)))


def print_compare(cmp):
    for k in sorted(cmp):
        v = cmp[k]
        if isinstance(v, (int, float, np.floating, np.integer)):
            print(f"{k} = {float(v):.3f}")
    return "model_error_pct" in cmp and np.isfinite(cmp["model_error_pct"])


def step_bench(vdd, out, tstep):
    r = wake_run(vdd, out, tstep, "step")
    if r is None:
        return True
    tr, e, tshift, m = r["tr"], r["e"], r["tshift"], r["model"]
    pre = e[(tr < tshift)][-16:]
    if len(pre) < 16:
        fail("fewer than 16 comparisons before the step")
    print(f"pre_step_mean_ps = {np.mean(pre):.3f}")
    print(f"pre_step_peak_ps = {np.max(np.abs(pre)):.3f}")
    print(f"pre_step_drift_ps = {np.polyfit(np.arange(16), pre, 1)[0]:.4f}")

    # The deck ends with the step's tail still a few ps off, so the transistors' settled error is
    # their last 16 comparisons less the model's tail there (its same mean less its static error).
    last = (m["t"] >= tr[-16] * 1e9 - 1.0) & (m["t"] <= tr[-1] * 1e9 + 1.0)
    tail = np.mean(m["e"][last]) - r["e_static"]
    settled = np.mean(e[-16:]) - tail
    offset = np.max(np.abs(pre - settled))
    print(f"model_end_tail_ps = {tail:.3f}")
    print(f"settled_error_ps = {settled:.3f}")
    print(f"pre_step_offset_ps = {offset:.3f}")
    print(f"pre_step_settled = {int(offset <= PRE_STEP_BAND_PS)}")
    cmp = dict(r["cmp"])
    if offset > PRE_STEP_BAND_PS:
        print(f"# model_error_pct not printed: a comparison before the step is {offset:.1f} ps from "
              f"the settled error, past {PRE_STEP_BAND_PS:g} ps (no step from a settled loop)")
        cmp.pop("model_error_pct")
    ok = print_compare(cmp)
    png = os.environ.get("LOOP_PLOT") or os.path.join(env("SIGNOFF_DIR"), "step.png")
    plot(png, r["t"], r["c"]["vctrl"], tr, e, r["t_wake"], None,
         "50 ps reference step from a charged filter (bench/pll.py step)", model=r["model"])
    return ok


def wake_bench(vdd, out, tstep):
    r = wake_run(vdd, out, tstep, "wake")
    if r is None:
        return True
    tr, e, t_wake = r["tr"], r["e"], r["t_wake"]
    if len(e) < 32:
        fail("fewer than 32 comparisons after the wake")
    fin = np.mean(e[-16:])
    out_of = np.nonzero(np.abs(e - fin) > LOCK_PS)[0]
    first_in = out_of[-1] + 1 if len(out_of) else 0
    print(f"final_phase_ps = {fin:.3f}")
    if first_in >= len(e) - 16:
        print("# not within 10 ps of the final phase before the last 16 comparisons: no wake_relock_ns")
        ok = False
    else:
        print(f"wake_relock_ns = {(tr[first_in] - t_wake) * 1e9:.1f}")
        ok = True
    ok = print_compare(r["cmp"]) and ok
    png = os.environ.get("LOOP_PLOT") or os.path.join(env("SIGNOFF_DIR"), "wake.png")
    plot(png, r["t"], r["c"]["vctrl"], tr, e, t_wake, first_in if ok else None,
         "wake from standby with the filter charged (bench/pll.py wake)", model=r["model"])
    return ok


def search_run(vdd, out, tstep):
    """make search: the logic's own band search on transistors, once at tt (not in CI)."""
    so = build_logic(out, "bosring_search")
    tstop = float(os.environ.get("SEARCH_TSTOP", str(T_SEARCH)))
    n_inst = count_instances()
    c, wall = run_cosim(os.path.join(out, "search"), "band search on transistors", so, 0, tstop,
                        tstep, sleep0=0)
    t = c["t"]
    cost(n_inst, tstop, wall)
    t_align = first_rise(t, c["div_rst"], vdd / 2)
    if t_align is None:
        print(f"# the search had not ended at {tstop * 1e9:.0f} ns (no ALIGN)")
        return False
    i = np.searchsorted(t, t_align)
    band = sum(int(c[f"b{k}"][i] > vdd / 2) << k for k in range(5))
    print(f"search_band = {band}")
    print(f"search_end_ns = {t_align * 1e9:.1f}")
    if c["fail"][-1] > vdd / 2:
        print("search_failed = 1")
    ups = rising_edges(t, c["lock"], vdd / 2)
    if len(ups) and c["lock"][-1] > vdd / 2:
        print(f"search_lock_ns = {ups[-1] * 1e9:.1f}")
    return True


def main():
    mode = sys.argv[1] if len(sys.argv) >= 2 else ""
    if mode == "loop" and os.environ.get("BOSRING_SEARCH") == "1":
        # make search, a design aid: under signoff (whose time-out is the loop bench's) only
        # write search.sh, which runs `pll.py search` with this run's environment, outside it
        d = env("SIGNOFF_DIR")
        keep = [k for k in sorted(os.environ) if k.startswith("SIGNOFF_") or k in ("SPICE_USERINIT_DIR", "PDK", "PDK_ROOT")]
        with open(os.path.join(d, "search.sh"), "w") as fh:
            fh.write("#!/bin/sh\n# written by bench/pll.py (make search): the search run outside signoff\nset -e\n")
            for k in keep:
                fh.write(f"export {k}='{os.environ[k]}'\n")
            fh.write(f"cd '{ROOT}'\nexec python3 bench/pll.py search\n")
        print(f"# make search: {d}/search.sh written")
        return
    if mode == "model":
        # the model bench: blocks measured at the corner, models fitted, RTL and models in
        # Verilator (bench/model/run.py)
        import importlib.util
        spec = importlib.util.spec_from_file_location(
            "model_bench", os.path.join(ROOT, "bench", "model", "run.py"))
        model_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(model_bench)
        return model_bench.main()
    benches = {"loop": loop_bench, "step": step_bench, "wake": wake_bench, "search": search_run}
    if mode not in benches:
        fail("usage: pll.py loop | step | wake | model | search")
    t_start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    out = os.path.join(env("SIGNOFF_DIR"), "runs")
    tstep = float(os.environ.get("LOOP_TSTEP", str(TSTEP)))
    ok = benches[mode](vdd, out, tstep)
    print(f"cpu_s = {cpu_s():.0f}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if not ok:
        sys.exit(1)


def plot(png, t, vctrl, tr, e, t_mark, start, what, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    step = max(1, len(t) // 20000)
    ax[0].plot(t[::step] * 1e9, vctrl[::step], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[0].axvline(t_mark * 1e9, color="grey", ls=":", lw=0.8)
    ax[1].plot(tr * 1e9, e, ".", ms=2, label="transistors")
    if model is not None:
        ax[1].plot(model["t"], model["e"], "-", lw=0.8, label="model")
        ax[1].legend(fontsize=8)
    ax[1].set_ylabel("ref-to-fb (ps)")
    lim = max(25.0, min(250.0, 1.2 * float(np.max(np.abs(e)))))
    ax[1].set_ylim(-lim, lim)
    ax[1].axhspan(-LOCK_PS, LOCK_PS, color="green", alpha=0.15)
    if start is not None:
        ax[1].axvline(tr[start] * 1e9, color="green", lw=0.8)
    ax[1].set_xlabel("time (ns)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ax[0].set_title(f"bosring transistor loop, {corner}, 250 MHz: {what}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
